cell scarp__bypass4_1
library domino
# one a21o for each rail
nearest sky130_fd_sc_hd__a21o_1 2
ports CI0 CI1 CLK CR0 CR1 P VGND VNB VPB VPWR CO0 CO1
power VPWR VPB
ground VGND VNB
clock CLK
inputs CI0 CI1 CR0 CR1 P
precharge {!CLK}

# both carry pairs are dual-rail, never both high
legal {!(CI1 & CI0) & !(CR1 & CR0)}

output CO1 {CLK & (CR1 | (P & CI1))}
output CO0 {CLK & (CR0 | (P & CI0))}

# dynamic nodes of the schematic and the outputs they drive
dynamic D1 CO1
dynamic D0 CO0

# evaluation and precharge
arc CLK CO1
arc CLK CO0

# inputs while CLK is high
arc P CO1
arc CI1 CO1
arc CR1 CO1
arc P CO0
arc CI0 CO0
arc CR0 CO0

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc CLK CO1 rise A1 X rise
nearest_arc CLK CO1 fall A1 X fall
nearest_arc CI1 CO1 rise A1 X rise
nearest_arc CR1 CO1 rise B1 X rise
