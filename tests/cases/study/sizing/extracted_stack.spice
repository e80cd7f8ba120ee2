* scarp__stack_1, written for the tests in the form that signoff extract writes
.subckt scarp__stack_1 A B CLK VGND VNB VPB VPWR Y
X0 nb B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0693 ps=0.75 w=0.42 l=0.15
X1 nb B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1595 pd=1.68 as=0.09075 ps=0.88 w=0.55 l=0.15
X2 VGND CLK f VNB sky130_fd_pr__nfet_01v8 ad=0.1856 pd=1.86 as=0.1056 ps=0.97 w=0.64 l=0.15
X3 m nb f VNB sky130_fd_pr__nfet_01v8 ad=0.1056 pd=0.97 as=0.1056 ps=0.97 w=0.64 l=0.15
X4 d A m VNB sky130_fd_pr__nfet_01v8 ad=0.1056 pd=0.97 as=0.1056 ps=0.97 w=0.64 l=0.15
X5 VPWR CLK d VPB sky130_fd_pr__pfet_01v8 ad=0.2378 pd=2.22 as=0.2378 ps=2.22 w=0.82 l=0.15
X6 VPWR Y d VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X7 Y d VGND VNB sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=0.15
X8 Y d VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2378 pd=2.22 as=0.2378 ps=2.22 w=0.82 l=0.15
Cw0 A B 2.4439e-16
Cw1 d VGND 1.2e-16
Cw2 Y VGND 1.5603e-16
.ends scarp__stack_1
