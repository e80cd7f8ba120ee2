* schematic for the size reader's tests, with a continued line and a capacitor
.SUBCKT sizes A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XK Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.47 L=2.10
C1 Y VGND 1f
.ENDS sizes

.SUBCKT empty A VGND
C1 A VGND 1f
.ENDS empty
