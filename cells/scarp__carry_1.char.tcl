cell scarp__carry_1
library domino
nearest sky130_fd_sc_hd__maj3_1
ports A B CI0 CI1 CLK VGND VNB VPB VPWR CO0 CO1
power VPWR VPB
ground VGND VNB
clock CLK
inputs A B CI0 CI1
precharge {!CLK}

# dual-rail carry-in, never both high
legal {!(CI1 & CI0)}

output CO1 {CLK & ((A & B) | (CI1 & (A | B)))}
output CO0 {CLK & ((!A & !B) | (CI0 & (!A | !B)))}

# dynamic nodes of the schematic and the outputs they drive
dynamic D1 CO1
dynamic D0 CO0

# evaluation and precharge
arc CLK CO1
arc CLK CO0

# inputs while CLK is high; a falling operand raises CO0 through its inverter
arc A CO1
arc B CO1
arc CI1 CO1
arc A CO0
arc B CO0
arc CI0 CO0

# arcs set beside the nearest hd cell's, with both output edges
nearest_arc CLK CO1 rise A X rise
nearest_arc CLK CO1 fall A X fall
nearest_arc CI1 CO1 rise C X rise
nearest_arc A CO0 rise A X fall
