ebedge block latency
* N-sensor alone on the protected p-well: NMOS-drain strike of 350 uA, tf 30 ps, behind 2 kohm,
* DAC at mid-code 16, latch cleared at 2 ns and struck at 8 ns
.include register.sp
.include ports.sp
.param tstrike=8n

vdd vdd 0 {vdd}
ibn ibias 0 1u

* held register as the well load, its n-well and deep n-well on the supply as the P-sensor keeps them
vclk clk 0 0
xreg clk q0 q1 q2 q3 vdd 0 nbulk vdd nlocal vdd ebedge_register
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd}
+ v(xreg.xq3.a_1059_315)={vdd} v(xreg.xq3.a_891_413)=0
rwn nlocal nbulk 2k
istn xreg.xq3.a_1059_315 nlocal exp(0 350u {tstrike} 5p {tstrike} 30p)

* code 16 and the clear through kit buffers, FLAG into a dfxtp_1 D input
xdut nbulk ibias d0 d1 d2 d3 d4 clr flag vdd 0 ebedge_nsensor
vmid mid 0 {vdd}
vclr clr_in 0 pulse(0 {vdd} 2n 100p 100p 2n 1u)
xports 0 0 0 0 mid clr_in d0 d1 d2 d3 d4 clr flag clk vdd 0 ebedge_ports

.tran 1p 14n 0 5p
.save v(flag) v(nbulk) v(nlocal) v(clr)
.meas tran flag_before max v(flag) from=5n to={tstrike}
.meas tran nbulk_idle find v(nbulk) at={tstrike}
.meas tran nbulk_peak max v(nbulk) from={tstrike} to=14n
.meas tran nlocal_peak max v(nlocal) from={tstrike} to=14n
.meas tran flag_rise when v(flag)={vdd/2} rise=1 from={tstrike}
.meas tran latency_n_ns param='(flag_rise - tstrike) * 1e9'
.end
