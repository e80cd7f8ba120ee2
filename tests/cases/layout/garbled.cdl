* schematic whose subcircuit is never ended
.SUBCKT garbled A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
