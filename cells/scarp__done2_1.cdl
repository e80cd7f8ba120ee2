* scarp__done2_1: footed domino completion of two dual-rail pairs, X = (A1 + A0)(B1 + B0) while CLK is high
* the A pair arrives first and sits nearest the foot

.SUBCKT scarp__done2_1 A0 A1 B0 B1 CLK VGND VNB VPB VPWR X
* evaluate stack, foot nearest ground
XFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA1 N A1 F VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA0 N A0 F VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XB1 DN B1 N VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XB0 DN B0 N VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
* precharge of the dynamic node and of the stack node under it
XPRE DN CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XPREN N CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* keeper: a long always-on device from VPWR, then a short device on X to the node
XKEEPLN KN VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=2.10
XKEEPSN DN X KN VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
* output inverter, skewed for a fast rise
XOUT_N X DN VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT_P X DN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__done2_1
