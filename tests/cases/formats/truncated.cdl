* test netlist
.subckt test_buffer A CLK VGND
+ VNB VPB VPWR X
x1 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
