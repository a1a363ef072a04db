ebedge latency
* calibrate, then an NMOS-drain and a PMOS-drain strike of 350 uA, tf 30 ps, on bit 3 behind 2 kohm
.include dut.sp
.include rails.sp
.param rbulk_n=2k rbulk_p=2k

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
vrecal recal_src 0 0
vhost host_clear_src 0 0

* both on bit 3's slave node a_1059_315, high at count 6 for the NMOS drain and low at count 14
* for the PMOS drain
.param tn=2.6202u tp=2.7002u
istn xreg.xq3.a_1059_315 nlocal exp(0 350u {tn} 5p {tn} 30p)
istp plocal xreg.xq3.a_1059_315 exp(0 350u {tp} 5p {tp} 30p)

* ngspice sets no breakpoint for an EXP source and steps over its 5 ps rise, so the corners of
* these markers put breakpoints along each strike, each followed by a short step
vmarkn markn 0 pwl(0 0 {tn} 0 {tn+2.5p} 1 {tn+5p} 0 {tn+10p} 1 {tn+20p} 0 {tn+35p} 1 {tn+60p} 0 {tn+90p} 1 {tn+120p} 0 {tn+180p} 1)
vmarkp markp 0 pwl(0 0 {tp} 0 {tp+2.5p} 1 {tp+5p} 0 {tp+10p} 1 {tp+20p} 0 {tp+35p} 1 {tp+60p} 0 {tp+90p} 1 {tp+120p} 0 {tp+180p} 1)

.tran 100p 2.74u 0 100p
.save v(busy) v(flag_n) v(flag_p) v(nlocal) v(plocal) v(nbulk) v(pbulk)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4)
+ v(xreg.xq3.a_1059_315)
.meas tran busy_fall when v(busy)={vdd/2} fall=last
.meas tran node_n_strike find v(xreg.xq3.a_1059_315) at=2.62u
.meas tran node_p_strike find v(xreg.xq3.a_1059_315) at=2.7u
.meas tran flag_n_before find v(flag_n) at=2.62u
.meas tran flag_p_before find v(flag_p) at=2.7u
.meas tran flag_n_rise when v(flag_n)={vdd/2} rise=1 from=2.6202u
.meas tran flag_p_rise when v(flag_p)={vdd/2} rise=1 from=2.7002u
.meas tran nlocal_peak max v(nlocal) from=2.62u to=2.64u
.meas tran plocal_dip min v(plocal) from=2.7u to=2.72u
.meas tran dn0_end find v(dn0) at=2.61u
.meas tran dn1_end find v(dn1) at=2.61u
.meas tran dn2_end find v(dn2) at=2.61u
.meas tran dn3_end find v(dn3) at=2.61u
.meas tran dn4_end find v(dn4) at=2.61u
.meas tran dp0_end find v(dp0) at=2.61u
.meas tran dp1_end find v(dp1) at=2.61u
.meas tran dp2_end find v(dp2) at=2.61u
.meas tran dp3_end find v(dp3) at=2.61u
.meas tran dp4_end find v(dp4) at=2.61u
.end
