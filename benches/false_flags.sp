ebedge false_flags
* calibrate, then 100 cycles of counting with the alerts watched
.include dut.sp
.include rails.sp

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
vrecal recal_src 0 0
vhost host_clear_src 0 0

.tran 100p 3.57u 0 100p
.save v(busy) v(alert_n) v(alert_p) v(flag_n) v(flag_p) v(nbulk) v(pbulk)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4)
.meas tran busy_fall when v(busy)={vdd/2} fall=last
.meas tran alert_n_end find v(alert_n) at=3.569u
.meas tran alert_p_end find v(alert_p) at=3.569u
.meas tran nbulk_peak max v(nbulk) from=2.57u to=3.57u
.meas tran nbulk_idle min v(nbulk) from=2.57u to=3.57u
.meas tran pbulk_dip min v(pbulk) from=2.57u to=3.57u
.meas tran pbulk_idle max v(pbulk) from=2.57u to=3.57u
.meas tran dn0_end find v(dn0) at=3.52u
.meas tran dn1_end find v(dn1) at=3.52u
.meas tran dn2_end find v(dn2) at=3.52u
.meas tran dn3_end find v(dn3) at=3.52u
.meas tran dn4_end find v(dn4) at=3.52u
.meas tran dp0_end find v(dp0) at=3.52u
.meas tran dp1_end find v(dp1) at=3.52u
.meas tran dp2_end find v(dp2) at=3.52u
.meas tran dp3_end find v(dp3) at=3.52u
.meas tran dp4_end find v(dp4) at=3.52u
.end
