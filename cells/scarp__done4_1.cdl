* scarp__done4_1: footed domino 4-input and, X = A B C D while CLK is high
* inputs by expected arrival: A first, nearest the foot, D last, nearest the dynamic node

.SUBCKT scarp__done4_1 A B C D CLK VGND VNB VPB VPWR X
* evaluate stack, foot nearest ground
XFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XA N1 A F VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XB N2 B N1 VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XC N3 C N2 VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XD DN D N3 VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
* precharge of the dynamic node and of the two stack nodes under it
XPRE DN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XPRE3 N3 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPRE2 N2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* keeper: a long always-on device from VPWR, then a short device on X to the node
XKEEPLN KN VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=4.40
XKEEPSN DN X KN VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
* output inverter, skewed for a fast rise
XOUT_N X DN VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT_P X DN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__done4_1
