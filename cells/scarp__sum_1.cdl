* scarp__sum_1: footed domino sum, S = CI0 (A ^ B) + CI1 !(A ^ B) while CLK is high
* the carry-in rails are last to arrive and sit nearest the dynamic node

.SUBCKT scarp__sum_1 A B CI0 CI1 CLK VGND VNB VPB VPWR S
* operand inverters
XNA_N NA A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNA_P NA A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XNB_N NB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB_P NB B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
* evaluate network: B and NB over the foot are shared by the xor and xnor branches
XFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XB YB B F VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XNB YN NB F VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA0 X0 A YN VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XNA0 X0 NA YB VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA1 X1 A YB VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XNA1 X1 NA YN VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCI0 D CI0 X0 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XCI1 D CI1 X1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
* precharge of the dynamic node and of the two carry-in sources
XPRE D CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XPRE0 X0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPRE1 X1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* keeper: a long always-on device from VPWR, then a short device on S to the node
XKEEPL K VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.30
XKEEPS D S K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
* output inverter in two p fingers for the port load, skewed for a fast rise
XOUT_N S D VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT_PA S D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XOUT_PB S D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__sum_1
