cell scarp__done2_1
library domino
nearest sky130_fd_sc_hd__o22a_1
ports A0 A1 B0 B1 CLK VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
clock CLK
inputs A0 A1 B0 B1
precharge {!CLK}

# both pairs are dual-rail, never both high; the A pair arrives first, nearest the foot
legal {!(A1 & A0) & !(B1 & B0)}

output X {CLK & (A1 | A0) & (B1 | B0)}
dynamic DN X

# evaluation and precharge
arc CLK X

# inputs while CLK is high
arc A1 X
arc A0 X
arc B1 X
arc B0 X

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc CLK X rise A1 X rise
nearest_arc CLK X fall A1 X fall
nearest_arc B1 X rise B1 X rise
