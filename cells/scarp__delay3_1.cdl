* scarp__delay3_1: X = A after four inverters, with a delay set by the code S2 S1 S0
* the loads on N1 and N2 are pfet varactors whose source and drain are the code inputs: an input
* at VPWR lets the channel form below VPWR less the threshold, an input at VGND leaves it depleted

.SUBCKT scarp__delay3_1 A S0 S1 S2 VGND VNB VPB VPWR X
* input and middle inverters, long and weak so that the loads set the step
XIN_N N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XIN_P N1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.35
XMID_N N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XMID_P N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.35
* binary-weighted loads on N1
XC0 S0 N1 S0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.50
XC1 S1 N1 S1 VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.51
XC2A S2 N1 S2 VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.51
XC2B S2 N1 S2 VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.51
* the same on N2, so that both edges of A see one rising node under load
XD0 S0 N2 S0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.50
XD1 S1 N2 S1 VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.51
XD2A S2 N2 S2 VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.51
XD2B S2 N2 S2 VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.51
* output buffer
XBUF_N N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XBUF_P N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
XOUT_N X N3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XOUT_P X N3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.82 L=0.15
.ENDS scarp__delay3_1
