* carry keeper: level of D1 held by the keeper, by operating point
@MODELS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* evaluation, rail 1 held off with A and CI1 at 0.3 VDD
vclk clk 0 {vdd}
va a 0 {0.3*vdd}
vb b 0 {vdd}
vci1 ci1 0 {0.3*vdd}
vci0 ci0 0 0
xdut a b ci0 ci1 clk vgnd vnb vpb vpwr co0 co1 scarp__carry_1

* the latch formed by keeper and inverter has a second, discharged solution
.nodeset v(xdut.d1)=@VDD@ v(co1)=0

.control
op
let d1 = v(xdut.d1) / v(vpwr)
let co1 = v(co1) / v(vpwr)
echo "figure d1 $&d1"
echo "figure co1 $&co1"
quit
.endc
.end
