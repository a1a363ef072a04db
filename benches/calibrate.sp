* calibration alone: reset released at 30 ns, then the logic searches both codes
.include dut.sp
.include rails.sp
.param tcal=2.62u

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
vrecal recal_src 0 0
vhost host_clear_src 0 0

.tran 100p {tcal} 0 100p
.save v(busy) v(fail) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(nbulk) v(pbulk)
.meas tran busy_end when v(busy)={vdd/2} fall=last
.meas tran fail_end find v(fail) at={tcal-1n}
.meas tran dn0_end find v(dn0) at={tcal-1n}
.meas tran dn1_end find v(dn1) at={tcal-1n}
.meas tran dn2_end find v(dn2) at={tcal-1n}
.meas tran dn3_end find v(dn3) at={tcal-1n}
.meas tran dn4_end find v(dn4) at={tcal-1n}
.meas tran dp0_end find v(dp0) at={tcal-1n}
.meas tran dp1_end find v(dp1) at={tcal-1n}
.meas tran dp2_end find v(dp2) at={tcal-1n}
.meas tran dp3_end find v(dp3) at={tcal-1n}
.meas tran dp4_end find v(dp4) at={tcal-1n}
