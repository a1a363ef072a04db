* one strike on a held register: clock low so bit 3's slave latch holds; the NMOS-drain strike
* goes into a high slave node, the PMOS-drain strike into a low one (a is a_1059_315, b a_891_413)
.include register.sp
.include ports.sp
.include ../cells/ebedge_pair.sp
.param i0na=0 i0nb=0 i0pa=0 i0pb=0 q3=0 tf=15p tstrike=3n
.param bn0=0 bn1=0 bn2=0 bn3=0 bn4=0 bp0=0 bp1=0 bp2=0 bp3=0 bp4=0

vdd vdd 0 {vdd}
ibn ibias_n 0 1u
ibp vdd ibias_p 1u
vclk clk 0 0

xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nbulk pbulk ebedge_register
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd}
+ v(xreg.xq3.a_1059_315)={(1-q3)*vdd} v(xreg.xq3.a_891_413)={q3*vdd}

istna xreg.xq3.a_1059_315 nbulk exp(0 {i0na} {tstrike} 5p {tstrike} {tf})
istnb xreg.xq3.a_891_413 nbulk exp(0 {i0nb} {tstrike} 5p {tstrike} {tf})
istpa pbulk xreg.xq3.a_1059_315 exp(0 {i0pa} {tstrike} 5p {tstrike} {tf})
istpb pbulk xreg.xq3.a_891_413 exp(0 {i0pb} {tstrike} 5p {tstrike} {tf})

* calibrated codes through the kit buffers, latches cleared at 1 ns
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
vclr clr_in 0 pulse(0 {vdd} 1n 100p 100p 1n 1u)
xpn bn0 bn1 bn2 bn3 bn4 clr_in dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp bp0 bp1 bp2 bp3 bp4 clr_in dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

.tran 5p 8n 0 20p
.save v(flag_n) v(flag_p) v(q3) v(nbulk) v(pbulk) v(xreg.xq3.a_1059_315) v(xreg.xq3.a_891_413)
.meas tran flag_n_before max v(flag_n) from=2.5n to={tstrike}
.meas tran flag_p_before max v(flag_p) from=2.5n to={tstrike}
.meas tran flag_n_after max v(flag_n) from={tstrike} to=8n
.meas tran flag_p_after max v(flag_p) from={tstrike} to=8n
.meas tran node_a_end find v(xreg.xq3.a_1059_315) at=7.9n
.meas tran node_b_end find v(xreg.xq3.a_891_413) at=7.9n
.meas tran nbulk_peak max v(nbulk) from={tstrike} to=8n
.meas tran pbulk_dip min v(pbulk) from={tstrike} to=8n
