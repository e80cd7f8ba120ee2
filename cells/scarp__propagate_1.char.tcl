cell scarp__propagate_1
library domino
nearest sky130_fd_sc_hd__xor2_1
ports A B CLK VGND VNB VPB VPWR P
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B
precharge {!CLK}

output P {CLK & (A ^ B)}
dynamic D P

# evaluation and precharge
arc CLK P

# either operand edge while CLK is high
arc A P
arc B P
