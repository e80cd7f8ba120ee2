cell scarp__propagate_1
ports A B CLK VGND VNB VPB VPWR P
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B
precharge {!CLK}

output P {CLK & (A ^ B)}

# evaluation and precharge
arc CLK P

# either operand edge while CLK is high
arc A P
arc B P
