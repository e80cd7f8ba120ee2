cell test_buffer
ports A CLK VGND VNB VPB VPWR X Y
power VPWR VPB
ground VGND VNB
clock CLK
inputs A
output X {CLK & A}
arc CLK X
