cell scarp__done4_1
library domino
nearest sky130_fd_sc_hd__and4_1
ports A B C D CLK VGND VNB VPB VPWR X
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B C D
precharge {!CLK}

# inputs by expected arrival: A first, nearest the foot, D last, nearest the dynamic node
output X {CLK & A & B & C & D}
dynamic DN X

# evaluation and precharge
arc CLK X

# inputs while CLK is high
arc A X
arc B X
arc C X
arc D X

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc CLK X rise A X rise
nearest_arc CLK X fall A X fall
nearest_arc D X rise D X rise
