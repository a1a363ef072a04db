* N-sensor block runs with the well free: BULK on a plain capacitor, struck by a current pulse
* the sensor or its model is added from its own file
.include ports.sp
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 i0=100u tf=30p tstrike=6n cfree=100f

vdd vdd 0 {vdd}
vclk clk 0 0
ibn ibias 0 1u
cwell bulk 0 {cfree}
istrike 0 bulk exp(0 {i0} {tstrike} 5p {tstrike} {tf})

* breakpoints along the strike, which ngspice does not set for an EXP source
vmark mark 0 pwl(0 0 {tstrike} 0 {tstrike+2.5p} 1 {tstrike+5p} 0 {tstrike+10p} 1 {tstrike+tf/2+5p} 0
+ {tstrike+tf+5p} 1 {tstrike+2*tf} 0 {tstrike+3*tf} 1 {tstrike+4*tf} 0 {tstrike+6*tf} 1 {tstrike+8*tf} 0)

* code bits, and a clear at 0.2 ns, from which the trip node has recovered when the strike comes
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}
vclr clr_in 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xports b0 b1 b2 b3 b4 clr_in d0 d1 d2 d3 d4 clr flag clk vdd 0 ebedge_ports
.options method=gear
