* test netlist
.subckt test_buffer A X VGND VNB
x1 X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15
.ends
