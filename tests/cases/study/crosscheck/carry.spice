* scarp__carry_1, ports as extracted
.subckt scarp__carry_1 A B CI0 CI1 CLK VGND VNB VPB VPWR CO0 CO1
X8 d1 CO1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.52 as=0.1363 ps=1.52 w=0.47 l=2.1
X12 VPWR CO0 d0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.52 as=0.1363 ps=1.52 w=0.47 l=2.1
X20 CO1 d1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=0.15
Cw0 A B 4.3276e-16
.ends
