ebedge function
* supply ramped from 0 V over 1 us with both bias currents following it, reset held 630 ns past the
* ramp for the sensors' bias nodes, calibrate, 16 quiet cycles, N strike and host clear, P strike,
* host clear with a second P strike while CLR_P is still high, recal with alert_p pending,
* recalibrate, 16 quiet cycles
* The P strikes use the largest pulse of the specification (650 uA, tf 60 ps), because the
* P-sensor's threshold at tt lies above the N strike's 500 uA, tf 30 ps (detect_ratio_p is open).
.include dut.sp

* supply ramp, clock held low until it ends
* The ramp reaches the circuit through the supply's 1 ohm source resistance. Driven directly, the
* ramp stopped ngspice at ss_hot (time step too small on the source's branch at 0.41 us).
vdd vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 1.005u 60p 60p 4.94n 10n)

* Each bias current scales with the supply and leaves its generator through that generator's
* output resistance and pin capacitance.
gbn ibias_n 0 vdd 0 {1u/vdd}
rbn ibias_n 0 100meg
cbn ibias_n 0 100f
gbp vdd ibias_p vdd 0 {1u/vdd}
rbp vdd ibias_p 100meg
cbp ibias_p 0 100f

vrst rst_src 0 pwl(0 0 1.63u 0 1.6301u {vdd})
vhost host_clear_src 0 pwl(0 0 4.4u 0 4.4001u {vdd} 4.42u {vdd} 4.4201u 0 4.53u 0 4.5301u {vdd} 4.55u {vdd} 4.5501u 0)
vrecal recal_src 0 pwl(0 0 4.64u 0 4.6401u {vdd} 4.66u {vdd} 4.6601u 0)

* The register comes up from the ramp in a count that depends on the corner, so the strikes go into
* bit 3's own clock nodes, which the clock phase sets: 2.5 ns after a falling edge a_27_47 is high
* for the NMOS drain and a_193_47 is low for the PMOS drain.
.param tn=4.3525u tp1=4.4825u tp2=4.5625u
istn xreg.xq3.a_27_47 nlocal exp(0 500u {tn} 5p {tn} 30p)
istp1 plocal xreg.xq3.a_193_47 exp(0 650u {tp1} 5p {tp1} 60p)
istp2 plocal xreg.xq3.a_193_47 exp(0 650u {tp2} 5p {tp2} 60p)

* ngspice sets no breakpoint for an EXP source and steps over its 5 ps rise, so the corners of
* these markers put breakpoints along each strike, each followed by a short step
vmarkn markn 0 pwl(0 0 {tn} 0 {tn+2.5p} 1 {tn+5p} 0 {tn+10p} 1 {tn+20p} 0 {tn+35p} 1 {tn+60p} 0 {tn+90p} 1 {tn+120p} 0 {tn+180p} 1)
vmarkp1 markp1 0 pwl(0 0 {tp1} 0 {tp1+2.5p} 1 {tp1+5p} 0 {tp1+10p} 1 {tp1+35p} 0 {tp1+65p} 1 {tp1+120p} 0 {tp1+180p} 1 {tp1+240p} 0 {tp1+360p} 1)
vmarkp2 markp2 0 pwl(0 0 {tp2} 0 {tp2+2.5p} 1 {tp2+5p} 0 {tp2+10p} 1 {tp2+35p} 0 {tp2+65p} 1 {tp2+120p} 0 {tp2+180p} 1 {tp2+240p} 0 {tp2+360p} 1)

.tran 100p 7.32u 0 100p
.save v(busy) v(fail) v(alert_n) v(alert_p) v(flag_n) v(flag_p) v(clr_n) v(clr_p) v(nbulk) v(pbulk) v(clk)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4)
+ v(xreg.xq3.a_27_47) v(xreg.xq3.a_193_47)

* first calibration and quiet monitoring
.meas tran clr_n_first when v(clr_n)={vdd/2} rise=1 from=1.63u
.meas tran clr_p_first when v(clr_p)={vdd/2} rise=1 from=1.63u
.meas tran busy_first_fall when v(busy)={vdd/2} fall=1 from=1.63u
.meas tran alert_n_quiet max v(alert_n) from=4.17u to=4.34u
.meas tran alert_p_quiet max v(alert_p) from=4.17u to=4.34u
.meas tran dn0_first find v(dn0) at=4.17u
.meas tran dn1_first find v(dn1) at=4.17u
.meas tran dn2_first find v(dn2) at=4.17u
.meas tran dn3_first find v(dn3) at=4.17u
.meas tran dn4_first find v(dn4) at=4.17u
.meas tran dp0_first find v(dp0) at=4.17u
.meas tran dp1_first find v(dp1) at=4.17u
.meas tran dp2_first find v(dp2) at=4.17u
.meas tran dp3_first find v(dp3) at=4.17u
.meas tran dp4_first find v(dp4) at=4.17u

* N strike, then host clear
.meas tran node_n_strike find v(xreg.xq3.a_27_47) at={tn-1n}
.meas tran alert_n_struck find v(alert_n) at=4.39u
.meas tran alert_p_at_n find v(alert_p) at=4.39u
.meas tran alert_n_cleared find v(alert_n) at=4.47u
.meas tran flag_n_cleared find v(flag_n) at=4.47u

* P strike, host clear, P strike while CLR_P is high
.meas tran node_p_strike1 find v(xreg.xq3.a_193_47) at={tp1-1n}
.meas tran alert_p_struck find v(alert_p) at=4.52u
.meas tran alert_n_at_p find v(alert_n) at=4.52u
.meas tran clr_p_rise when v(clr_p)={vdd/2} rise=1 from=4.53u
.meas tran clr_p_fall when v(clr_p)={vdd/2} fall=1 from=4.53u
.meas tran node_p_strike2 find v(xreg.xq3.a_193_47) at={tp2-1n}
.meas tran alert_p_restruck find v(alert_p) at=4.63u

* recal with alert_p pending, then quiet monitoring
.meas tran busy_recal max v(busy) from=4.67u to=4.79u
.meas tran busy_last_fall when v(busy)={vdd/2} fall=last
.meas tran alert_p_kept min v(alert_p) from=4.63u to=7.31u
.meas tran alert_n_late max v(alert_n) from=4.63u to=7.31u
.meas tran dn0_last find v(dn0) at=7.3u
.meas tran dn1_last find v(dn1) at=7.3u
.meas tran dn2_last find v(dn2) at=7.3u
.meas tran dn3_last find v(dn3) at=7.3u
.meas tran dn4_last find v(dn4) at=7.3u
.meas tran dp0_last find v(dp0) at=7.3u
.meas tran dp1_last find v(dp1) at=7.3u
.meas tran dp2_last find v(dp2) at=7.3u
.meas tran dp3_last find v(dp3) at=7.3u
.meas tran dp4_last find v(dp4) at=7.3u

.control
run
wrdata function_bulk.txt v(clk) v(nbulk) v(pbulk)
quit
.endc
.end
