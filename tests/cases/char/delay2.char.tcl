cell test_delay
library test
nearest sky130_fd_sc_hd__dlygate4sd3_1
ports A S0 S1 VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
inputs A S0 S1
output X {A}
arc A X
nearest_arc A X rise A X rise
