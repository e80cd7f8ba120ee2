cell scarp__stack_1
library stack
nearest sky130_fd_sc_hd__and2b_1
ports A B CLK VGND VNB VPB VPWR Y
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B
precharge {!CLK}

output Y {CLK & A & }
dynamic D Y

arc CLK Y
