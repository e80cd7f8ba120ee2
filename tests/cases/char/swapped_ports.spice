* test netlist with the clock first
.subckt test_buffer CLK A VGND VNB VPB VPWR X
x1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
