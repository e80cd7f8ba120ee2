cell scarp__sum_1
library domino
nearest sky130_fd_sc_hd__xor3_1
ports A B CI0 CI1 CLK VGND VNB VPB VPWR S
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B CI0 CI1
precharge {!CLK}

# dual-rail carry-in, never both high
legal {!(CI1 & CI0)}

output S {CLK & ((CI0 & (A ^ B)) | (CI1 & !(A ^ B)))}
dynamic D S

# evaluation and precharge
arc CLK S

# either operand edge and the carry-in while CLK is high
arc A S
arc B S
arc CI0 S
arc CI1 S

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc CLK S rise A X rise
nearest_arc CLK S fall A X fall
nearest_arc CI1 S rise C X rise
