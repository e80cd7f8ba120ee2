* written for the tests in the form of the netlist that Magic writes from rows.ext

.subckt carry CO1 CI1 CO0 CI0 CLK VGND VPWR
X0 CO1 CI1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
C0 CO1 CI1 0.1f
.ends

.subckt rows CI0 CI1 CO0 CO1 CLK VGND VPWR
Xcarry_1_1 CO1 C1_1 CO0 C1_0 CLK VGND VPWR carry
Xcarry_1_0 C1_1 CI1 C1_0 CI0 CLK VGND
+ VPWR carry
C0 C1_1 VGND 0.5f
C1 C1_0 C1_1 0.25f
C2 CLK C1_1 1.5e-15
C3 C1_0 VGND 400a
C4 VPWR C1_0 0.002p
C5 C1_0 carry_1_0/a_41_342# -0.01f
C6 CLK VPWR 3f
.ends
