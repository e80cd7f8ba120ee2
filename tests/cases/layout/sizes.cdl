* schematic for the size reader's tests, with a continued line
.SUBCKT sizes A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XK Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.47 L=2.10
.ENDS sizes
