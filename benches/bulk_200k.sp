ebedge bulk_200k
* calibrate, then an NMOS-drain strike of 350 uA, tf 30 ps, on bit 3 behind 200 kohm of p-well
.include dut.sp
.include rails.sp
.param rbulk_n=200k

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
vrecal recal_src 0 0
vhost host_clear_src 0 0

.param tn=2.6202u
istn xreg.xq3.a_1059_315 nlocal exp(0 350u {tn} 5p {tn} 30p)

* ngspice sets no breakpoint for an EXP source and steps over its 5 ps rise, so the corners of
* this marker put breakpoints along the strike, each followed by a short step
vmarkn markn 0 pwl(0 0 {tn} 0 {tn+2.5p} 1 {tn+5p} 0 {tn+10p} 1 {tn+20p} 0 {tn+35p} 1 {tn+60p} 0 {tn+90p} 1 {tn+120p} 0 {tn+180p} 1)

.tran 100p 2.64u 0 100p
.save v(busy) v(flag_n) v(nlocal) v(nbulk) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(xreg.xq3.a_1059_315)
.meas tran busy_fall when v(busy)={vdd/2} fall=last
.meas tran node_n_strike find v(xreg.xq3.a_1059_315) at=2.62u
.meas tran flag_n_before find v(flag_n) at=2.62u
.meas tran flag_n_after max v(flag_n) from=2.6202u to=2.64u
.meas tran nlocal_peak max v(nlocal) from=2.62u to=2.64u
.meas tran nbulk_peak max v(nbulk) from=2.62u to=2.64u
.meas tran dn0_end find v(dn0) at=2.61u
.meas tran dn1_end find v(dn1) at=2.61u
.meas tran dn2_end find v(dn2) at=2.61u
.meas tran dn3_end find v(dn3) at=2.61u
.meas tran dn4_end find v(dn4) at=2.61u
.end
