* scarp__propagate_1: footed domino xor, P = A ^ B while CLK is high

.SUBCKT scarp__propagate_1 A B CLK VGND VNB VPB VPWR P
* operand inverters
XNA_N NA A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNA_P NA A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
XNB_N NB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB_P NB B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
* evaluate network, foot nearest ground
XFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XNB F NB X VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XA X A D VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XNA D NA Y VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XB Y B F VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
* precharge, and a keeper of a long always-on device from VPWR, then a short device on P to the node
XPRE D CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XKEEPL K VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=2.15
XKEEPS D P K VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=0.15
* output inverter, skewed for a fast rise
XOUT_N P D VGND VNB sky130_fd_pr__nfet_01v8 W=0.70 L=0.15
XOUT_P P D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__propagate_1
