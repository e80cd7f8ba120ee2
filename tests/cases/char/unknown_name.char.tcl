cell test_buffer
ports A CLK VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
clock CLK
inputs A
output X {CLK & D}
arc CLK X
