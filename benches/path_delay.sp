ebedge path_delay
.include register.sp
.include ports.sp
.include ../cells/ebedge_pair.sp

vdd vdd 0 {vdd}
ibn ibias_n 0 1u
ibp vdd ibias_p 1u

* clock starts at 60 ns, after the idle bulk figures are taken
vclk clk_src 0 pulse(0 {vdd} 60n 60p 60p 4.94n 10n)
rclk clk_src clk 100
rclkd clk_src clkd 100

* sensor-tied and direct-tied registers, same start state
xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nbulk pbulk ebedge_register
xdir clkd r0 r1 r2 r3 vdd 0 0 vdd 0 vdd ebedge_register
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd} v(xreg.xq3.a_1059_315)={vdd}
+ v(xdir.xq0.a_1059_315)={vdd} v(xdir.xq1.a_1059_315)={vdd} v(xdir.xq2.a_1059_315)={vdd} v(xdir.xq3.a_1059_315)={vdd}

* sensors at code 16, then at code 31 in the second run, latches cleared at 20 ns
xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd 0 ebedge_pair
.param code0=0 code1=0 code2=0 code3=0 code4=1
vb0 b0 0 {code0*vdd}
vb1 b1 0 {code1*vdd}
vb2 b2 0 {code2*vdd}
vb3 b3 0 {code3*vdd}
vb4 b4 0 {code4*vdd}
vclr clr_in 0 pulse(0 {vdd} 20n 100p 100p 10n 1u)
xpn b0 b1 b2 b3 b4 clr_in dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp b0 b1 b2 b3 b4 clr_in dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

* The drawn N-sensor's devices are renumbered by extraction, so its sink's idle current is read
* from a copy of the sink device held at the sensor's bulk pin voltage.
bsinkn sinkn_drive 0 v=v(xpair.nbulk_s)
vsinkn sinkn_drive sinkn 0
xsinkn sinkn sinkn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 10p 235n 0 10p
.save v(clk) v(clkd) v(q0) v(q1) v(q2) v(q3) v(r0) v(r1) v(r2) v(r3) v(nbulk) v(pbulk) v(vdd)
+ i(vsinkn) @m.xpair.xsp.xsink.msky130_fd_pr__pfet_01v8[id]
+ v(xreg.d0) v(xreg.d1) v(xreg.d2) v(xreg.d3) v(xdir.d0) v(xdir.d1) v(xdir.d2) v(xdir.d3)

.control
run
wrdata path_delay_16.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xreg.d0) v(xreg.d1) v(xreg.d2) v(xreg.d3) v(r0) v(r1) v(r2) v(r3) v(xdir.d0) v(xdir.d1) v(xdir.d2) v(xdir.d3) v(nbulk) v(pbulk) v(vdd) i(vsinkn) @m.xpair.xsp.xsink.msky130_fd_pr__pfet_01v8[id]
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
reset
run
wrdata path_delay_31.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xreg.d0) v(xreg.d1) v(xreg.d2) v(xreg.d3) v(r0) v(r1) v(r2) v(r3) v(xdir.d0) v(xdir.d1) v(xdir.d2) v(xdir.d3) v(nbulk) v(pbulk) v(vdd) i(vsinkn) @m.xpair.xsp.xsink.msky130_fd_pr__pfet_01v8[id]
quit
.endc
.end
