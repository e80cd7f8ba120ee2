cell test_buffer
library test
nearest sky130_fd_sc_hd__and2_1
ports A CLK VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
clock CLK
inputs A
precharge {!CLK}
output X {CLK & A}
arc CLK X
arc A X
