* scarp__bypass4_1: dual-rail footed domino 4-bit carry bypass switch
* CO1 = CR1 + P CI1, CO0 = CR0 + P CI0 while CLK is high

.SUBCKT scarp__bypass4_1 CI0 CI1 CLK CR0 CR1 P VGND VNB VPB VPWR CO0 CO1
* rail 1: group propagate nearest the foot, group carry-in nearest the dynamic node, ripple carry beside them
XFOOT1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XP1 X1 P F1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCI1 D1 CI1 X1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCR1 F1 CR1 D1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE1 D1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
* keeper: a long always-on device from VPWR, then a short device on CO1 to the node
XKEEPL1 K1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.95
XKEEPS1 D1 CO1 K1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XOUT1_N CO1 D1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT1_P CO1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
* rail 0
XFOOT0 F0 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XP0 X0 P F0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCI0 D0 CI0 X0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCR0 F0 CR0 D0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XPRE0 D0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XKEEPL0 K0 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.95
XKEEPS0 D0 CO0 K0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
XOUT0_N CO0 D0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT0_P CO0 D0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__bypass4_1
