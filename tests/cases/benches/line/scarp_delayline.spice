* stand-in for the extracted delay line: two copies of the draft delay cell, whose sizes are made up
.SUBCKT scarp__delay3_1 A S0 S1 S2 VGND VNB VPB VPWR X
XIN_N N1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.50
XIN_P N1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.50
XS0 C0 S0 N1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS1 C1 S1 N1 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XS2 C2 S2 N1 VNB sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XC0 VPWR C0 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=1.00
XC1 VPWR C1 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.00 L=1.00
XC2 VPWR C2 VPWR VPB sky130_fd_pr__pfet_01v8 W=4.00 L=1.00
XOUT_N X N1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XOUT_P X N1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS scarp__delay3_1
.SUBCKT scarp_delayline A S0 S1 S2 VGND VPWR X
x0 A S0 S1 S2 VGND VGND VPWR VPWR n1 scarp__delay3_1
x1 n1 S0 S1 S2 VGND VGND VPWR VPWR X scarp__delay3_1
.ENDS scarp_delayline
