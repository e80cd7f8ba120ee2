* scarp__carry_1: dual-rail footed domino carry
* CO1 = A B + CI1 (A + B), CO0 = !A !B + CI0 (!A + !B) while CLK is high

.SUBCKT scarp__carry_1 A B CI0 CI1 CLK VGND VNB VPB VPWR CO0 CO1
* operand inverters
XNA_N NA A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNA_P NA A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XNB_N NB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB_P NB B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
* rail 1: carry-in nearest the dynamic node
XFOOT1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XBS1 F1 B Y1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XAS1 Y1 A D1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCI1 D1 CI1 X1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XAP1 X1 A F1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XBP1 F1 B X1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE1 D1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
* keeper: a long always-on device from VPWR, then a short device on CO1 to the node
XKEEPL1 K1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=2.00
XKEEPS1 D1 CO1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XOUT1_N CO1 D1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT1_P CO1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
* rail 0
XFOOT0 F0 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XBS0 F0 NB Y0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XAS0 Y0 NA D0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCI0 D0 CI0 X0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XAP0 X0 NA F0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XBP0 F0 NB X0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE0 D0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XKEEPL0 K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=2.00
XKEEPS0 D0 CO0 K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XOUT0_N CO0 D0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT0_P CO0 D0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__carry_1
