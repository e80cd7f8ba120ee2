cell scarp__delay3_1
library delayline
summary {X = A after a delay set by S2 S1 S0}
nearest sky130_fd_sc_hd__dlygate4sd3_1
ports A S0 S1 S2 VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
inputs A S0 S1 S2

# static: X follows A after the delay of code 4 S2 + 2 S1 + S0
output X {A}

# one table for each code, selected by when
arc A X

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc A X rise A X rise
nearest_arc A X fall A X fall
