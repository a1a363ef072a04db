ebedge function
* reset and calibrate, 32 quiet cycles, N strike and host clear, P strike, host clear with a
* second P strike while CLR_P is still high, recal with alert_p pending, 32 quiet cycles
* The P strikes use the largest pulse of the specification (650 uA, tf 60 ps), because the
* P-sensor's threshold at tt lies above the N strike's 500 uA, tf 30 ps (detect_ratio_p is open).
.include dut.sp

vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
vhost host_clear_src 0 pwl(0 0 1.85u 0 1.8501u {vdd} 1.87u {vdd} 1.8701u 0 2.13u 0 2.1301u {vdd} 2.15u {vdd} 2.1501u 0)
vrecal recal_src 0 pwl(0 0 2.25u 0 2.2501u {vdd} 2.27u {vdd} 2.2701u 0)

* strikes mid-cycle on bit 3's slave node a_1059_315: NMOS drain while it is high (count 4),
* PMOS drain while it is low (counts 8 and 8)
istn xreg.xq3.a_1059_315 nlocal exp(0 500u 1.8002u 5p 1.8002u 30p)
istp1 plocal xreg.xq3.a_1059_315 exp(0 650u 2.0002u 5p 2.0002u 60p)
istp2 plocal xreg.xq3.a_1059_315 exp(0 650u 2.1702u 5p 2.1702u 60p)

.tran 100p 4.05u 0 100p
.save v(busy) v(fail) v(alert_n) v(alert_p) v(flag_n) v(flag_p) v(clr_p) v(nbulk) v(pbulk)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4)
+ v(xreg.xq3.a_1059_315)

* first calibration and quiet monitoring
.meas tran busy_first_fall when v(busy)={vdd/2} fall=1
.meas tran alert_n_quiet max v(alert_n) from=1.45u to=1.79u
.meas tran alert_p_quiet max v(alert_p) from=1.45u to=1.79u
.meas tran dn0_first find v(dn0) at=1.45u
.meas tran dn1_first find v(dn1) at=1.45u
.meas tran dn2_first find v(dn2) at=1.45u
.meas tran dn3_first find v(dn3) at=1.45u
.meas tran dn4_first find v(dn4) at=1.45u
.meas tran dp0_first find v(dp0) at=1.45u
.meas tran dp1_first find v(dp1) at=1.45u
.meas tran dp2_first find v(dp2) at=1.45u
.meas tran dp3_first find v(dp3) at=1.45u
.meas tran dp4_first find v(dp4) at=1.45u

* N strike, then host clear
.meas tran node_n_strike find v(xreg.xq3.a_1059_315) at=1.8u
.meas tran alert_n_struck find v(alert_n) at=1.84u
.meas tran alert_p_at_n find v(alert_p) at=1.84u
.meas tran alert_n_cleared find v(alert_n) at=1.92u
.meas tran flag_n_cleared find v(flag_n) at=1.92u

* P strike, host clear, P strike while CLR_P is high
.meas tran node_p_strike1 find v(xreg.xq3.a_1059_315) at=2.0u
.meas tran alert_p_struck find v(alert_p) at=2.1u
.meas tran alert_n_at_p find v(alert_n) at=2.1u
.meas tran clr_p_rise when v(clr_p)={vdd/2} rise=1 from=2.13u
.meas tran clr_p_fall when v(clr_p)={vdd/2} fall=1 from=2.13u
.meas tran node_p_strike2 find v(xreg.xq3.a_1059_315) at=2.17u
.meas tran alert_p_restruck find v(alert_p) at=2.24u

* recal with alert_p pending, then quiet monitoring
.meas tran busy_recal max v(busy) from=2.28u to=2.4u
.meas tran busy_last_fall when v(busy)={vdd/2} fall=last
.meas tran alert_p_kept min v(alert_p) from=2.24u to=4.05u
.meas tran alert_n_late max v(alert_n) from=2.24u to=4.05u
.meas tran dn0_last find v(dn0) at=4.0u
.meas tran dn1_last find v(dn1) at=4.0u
.meas tran dn2_last find v(dn2) at=4.0u
.meas tran dn3_last find v(dn3) at=4.0u
.meas tran dn4_last find v(dn4) at=4.0u
.meas tran dp0_last find v(dp0) at=4.0u
.meas tran dp1_last find v(dp1) at=4.0u
.meas tran dp2_last find v(dp2) at=4.0u
.meas tran dp3_last find v(dp3) at=4.0u
.meas tran dp4_last find v(dp4) at=4.0u
.end
