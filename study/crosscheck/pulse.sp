* carry CLK high pulse of one width, in one side state
@MODELS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 {@A@*vdd}
vb b 0 {@B@*vdd}
vci0 ci0 0 {@CI0@*vdd}
vci1 ci1 0 {@CI1@*vdd}

* the width runs from the start of the rising edge to the start of the falling one
vclk clk 0 pulse(0 {vdd} @START@n @RAMP@n @RAMP@n @FLAT@n 1u)
cco0 co0 0 @LOAD@p
cco1 co1 0 @LOAD@p
xdut a b ci0 ci1 clk vgnd vnb vpb vpwr co0 co1 scarp__carry_1

.control
tran 5p @END@n
meas tran level max v(@OUTPUT@) from=@START@n to=@END@n
echo "figure level $&level"
quit
.endc
.end
