cell test_buffer
ports A B CLK VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B
output X {CLK & A}
arc B X
