* NMOS-drain strike on the held protected register, behind 2 kohm of p-well, on the N-sensor
* or its model (added from its own file); code and clear through kit buffers, FLAG into a dfxtp_1
.include register.sp
.include ports.sp
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 i0=350u tf=30p tstrike=6n tend=16n

vdd vdd 0 {vdd}
ibn ibias 0 1u

* register held with the clock low, its n-well and deep n-well on the supply
vclk clk 0 0
xreg clk q0 q1 q2 q3 vdd 0 bulk vdd nlocal vdd ebedge_register
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd}
+ v(xreg.xq3.a_1059_315)={vdd} v(xreg.xq3.a_891_413)=0
rwn nlocal bulk 2k
istn xreg.xq3.a_1059_315 nlocal exp(0 {i0} {tstrike} 5p {tstrike} {tf})

* breakpoints along the strike, which ngspice does not set for an EXP source
vmark mark 0 pwl(0 0 {tstrike} 0 {tstrike+2.5p} 1 {tstrike+5p} 0 {tstrike+10p} 1 {tstrike+tf/2+5p} 0
+ {tstrike+tf+5p} 1 {tstrike+2*tf} 0 {tstrike+3*tf} 1 {tstrike+4*tf} 0 {tstrike+6*tf} 1 {tstrike+8*tf} 0)

* code bits, and a clear at 0.2 ns, from which the trip node has recovered when the excursion moves
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}
vclr clr_in 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xports b0 b1 b2 b3 b4 clr_in d0 d1 d2 d3 d4 clr flag clk vdd 0 ebedge_ports

.options method=gear
.tran 5p {tend} 0 100p
.save v(flag) v(bulk)
.meas tran flag_before max v(flag) from={tstrike-1n} to={tstrike}
.meas tran flag_after max v(flag) from={tstrike} to={tend}
.meas tran bulk_peak max v(bulk) from={tstrike} to={tend}
