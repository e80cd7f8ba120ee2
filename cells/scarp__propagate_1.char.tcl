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

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc CLK P rise A X rise
nearest_arc CLK P fall A X fall
nearest_arc A P rise A X rise
