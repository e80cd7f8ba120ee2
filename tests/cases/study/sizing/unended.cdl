* footed domino and, Y = A !B while CLK is high

.SUBCKT scarp__stack_1 A B CLK VGND VNB VPB VPWR Y
XNB_N NB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB_P NB B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XB M NB F VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA D A M VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE D CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XKEEP D Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.00
XOUT_N Y D VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT_P Y D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
