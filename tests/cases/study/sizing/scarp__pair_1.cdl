* two footed domino rails with split keepers, Y1 = A and Y0 = B while CLK is high

.SUBCKT scarp__pair_1 A B CLK VGND VNB VPB VPWR Y0 Y1
* rail 1, short keeper device at the supply
XFOOT1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA D1 A F1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE1 D1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XKEEPS1 K1 Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XKEEPL1 D1 VGND K1 VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.47 L=1.80
XOUT1_N Y1 D1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT1_P Y1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
* rail 0, short keeper device at the node
XFOOT0 F0 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XB D0 B F0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE0 D0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XOUT0_N Y0 D0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XKEEPL0 K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.80
XKEEPS0 D0 Y0 K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XOUT0_P Y0 D0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__pair_1
