* schematic with a device that has no width, for the size reader's tests
.SUBCKT broken A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15
.ENDS broken
