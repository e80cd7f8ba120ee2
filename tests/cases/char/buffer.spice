* test netlist of the buffer, with a dynamic node and a stack node
.subckt test_buffer A CLK VGND VNB VPB VPWR X
x1 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x2 D A F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x3 D CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
x4 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x5 X D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
