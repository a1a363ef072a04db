* one strike on a held register, static clock or one rising edge just before the strike
* With the clock low bit 3's slave latch holds (a_1059_315, a_891_413) and its master follows d3.
* With the clock high the master latch holds (a_466_413, a_634_159) and the slave follows it.
* An NMOS-drain source pulls its node towards nbulk, a PMOS-drain source pulls it up from pbulk.
.include register.sp
.include ports.sp
.include ../cells/ebedge_pair.sp
.param i0n_a1059=0 i0n_a891=0 i0n_a466=0 i0n_a634=0 i0n_d3=0
.param i0p_a1059=0 i0p_a891=0 i0p_a466=0 i0p_a634=0 i0p_d3=0
.param q3=0 clock=0 edge=0 lead=0.1n tf=15p tclear=0.2n tstrike=10n tend=16n
.param bn0=0 bn1=0 bn2=0 bn3=0 bn4=0 bp0=0 bp1=0 bp2=0 bp3=0 bp4=0

vdd vdd 0 {vdd}
ibn ibias_n 0 1u
ibp vdd ibias_p 1u
* with edge=1 the clock rises lead before the strike
vclk clk 0 pwl(0 {clock*vdd} {tstrike-lead} {clock*vdd} {tstrike-lead+60p} {max(clock, edge)*vdd})

* count 0 or 8 on every latch; bit 0's master follows its d0 = 1 while the clock is low
xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nbulk pbulk ebedge_register
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq0.a_891_413)=0 v(xreg.xq0.a_466_413)={clock*vdd} v(xreg.xq0.a_634_159)={(1-clock)*vdd}
+ v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq1.a_891_413)=0 v(xreg.xq1.a_466_413)={vdd} v(xreg.xq1.a_634_159)=0
+ v(xreg.xq2.a_1059_315)={vdd} v(xreg.xq2.a_891_413)=0 v(xreg.xq2.a_466_413)={vdd} v(xreg.xq2.a_634_159)=0
+ v(xreg.xq3.a_1059_315)={(1-q3)*vdd} v(xreg.xq3.a_891_413)={q3*vdd}
+ v(xreg.xq3.a_466_413)={(1-q3)*vdd} v(xreg.xq3.a_634_159)={q3*vdd}

* strike sources, all but one at zero: each is a transconductance of I0 on one unit double-
* exponential, so that a loaded deck takes another I0 by a change of the gain alone
vshape shape 0 exp(0 1 {tstrike} 5p {tstrike} {tf})
gstn_a1059 xreg.xq3.a_1059_315 nbulk shape 0 {i0n_a1059}
gstn_a891 xreg.xq3.a_891_413 nbulk shape 0 {i0n_a891}
gstn_a466 xreg.xq3.a_466_413 nbulk shape 0 {i0n_a466}
gstn_a634 xreg.xq3.a_634_159 nbulk shape 0 {i0n_a634}
gstn_d3 xreg.d3 nbulk shape 0 {i0n_d3}
gstp_a1059 pbulk xreg.xq3.a_1059_315 shape 0 {i0p_a1059}
gstp_a891 pbulk xreg.xq3.a_891_413 shape 0 {i0p_a891}
gstp_a466 pbulk xreg.xq3.a_466_413 shape 0 {i0p_a466}
gstp_a634 pbulk xreg.xq3.a_634_159 shape 0 {i0p_a634}
gstp_d3 pbulk xreg.d3 shape 0 {i0p_d3}

* ngspice sets no breakpoint for an EXP source and steps over its 5 ps rise, so the corners of
* this marker put breakpoints along the strike, each followed by a short step
vmark mark 0 pwl(0 0 {tstrike} 0 {tstrike+2.5p} 1 {tstrike+5p} 0 {tstrike+10p} 1 {tstrike+tf/2+5p} 0
+ {tstrike+tf+5p} 1 {tstrike+2*tf} 0 {tstrike+3*tf} 1 {tstrike+4*tf} 0 {tstrike+6*tf} 1 {tstrike+8*tf} 0)

* calibrated codes through the kit buffers, latches cleared early so that the decision path has
* recovered from the clear when the strike comes
xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd 0 ebedge_pair
vbn0 bn0 0 {bn0*vdd}
vbn1 bn1 0 {bn1*vdd}
vbn2 bn2 0 {bn2*vdd}
vbn3 bn3 0 {bn3*vdd}
vbn4 bn4 0 {bn4*vdd}
vbp0 bp0 0 {bp0*vdd}
vbp1 bp1 0 {bp1*vdd}
vbp2 bp2 0 {bp2*vdd}
vbp3 bp3 0 {bp3*vdd}
vbp4 bp4 0 {bp4*vdd}
vclr clr_in 0 pulse(0 {vdd} {tclear} 100p 100p 0.5n 1u)
xpn bn0 bn1 bn2 bn3 bn4 clr_in dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp bp0 bp1 bp2 bp3 bp4 clr_in dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

* Under the trapezoidal rule the N-sensor's idle decision node settles to a level that depends on
* the time step, which moved the detected I0 by up to 14 %; gear keeps it within the bisection's
* resolution from a 5 ps to a 100 ps maximum step.
.options method=gear
.tran 5p {tend} 0 100p
.save v(flag_n) v(flag_p) v(nbulk) v(pbulk) v(xreg.d3)
+ v(xreg.xq3.a_1059_315) v(xreg.xq3.a_891_413) v(xreg.xq3.a_466_413) v(xreg.xq3.a_634_159)

* flags
.meas tran flag_n_before max v(flag_n) from={tstrike-0.5n} to={tstrike}
.meas tran flag_p_before max v(flag_p) from={tstrike-0.5n} to={tstrike}
.meas tran flag_n_after max v(flag_n) from={tstrike} to={tend}
.meas tran flag_p_after max v(flag_p) from={tstrike} to={tend}

* struck nodes: state before, extremes after, end state
.meas tran a1059_start find v(xreg.xq3.a_1059_315) at={tstrike-10p}
.meas tran a891_start find v(xreg.xq3.a_891_413) at={tstrike-10p}
.meas tran a466_start find v(xreg.xq3.a_466_413) at={tstrike-10p}
.meas tran a634_start find v(xreg.xq3.a_634_159) at={tstrike-10p}
.meas tran d3_start find v(xreg.d3) at={tstrike-10p}
.meas tran a1059_low min v(xreg.xq3.a_1059_315) from={tstrike} to={tend}
.meas tran a891_low min v(xreg.xq3.a_891_413) from={tstrike} to={tend}
.meas tran a466_low min v(xreg.xq3.a_466_413) from={tstrike} to={tend}
.meas tran a634_low min v(xreg.xq3.a_634_159) from={tstrike} to={tend}
.meas tran d3_low min v(xreg.d3) from={tstrike} to={tend}
.meas tran a1059_high max v(xreg.xq3.a_1059_315) from={tstrike} to={tend}
.meas tran a891_high max v(xreg.xq3.a_891_413) from={tstrike} to={tend}
.meas tran a466_high max v(xreg.xq3.a_466_413) from={tstrike} to={tend}
.meas tran a634_high max v(xreg.xq3.a_634_159) from={tstrike} to={tend}
.meas tran d3_high max v(xreg.d3) from={tstrike} to={tend}
.meas tran a1059_end find v(xreg.xq3.a_1059_315) at={tend-10p}
.meas tran a891_end find v(xreg.xq3.a_891_413) at={tend-10p}
.meas tran a466_end find v(xreg.xq3.a_466_413) at={tend-10p}
.meas tran a634_end find v(xreg.xq3.a_634_159) at={tend-10p}
.meas tran d3_end find v(xreg.d3) at={tend-10p}

* wells
.meas tran nbulk_peak max v(nbulk) from={tstrike} to={tend}
.meas tran pbulk_dip min v(pbulk) from={tstrike} to={tend}
