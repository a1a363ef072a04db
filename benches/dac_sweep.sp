ebedge dac_sweep
.include ports.sp

* each sensor on its own supply; the DAC current is read as the step in its replica's current,
* which carries the base current and the DAC current and nothing else
vdd vdd 0 {vdd}
vsn vsn 0 {vdd}
vsp vsp 0 {vdd}
ibn ibias_n 0 1u
ibp vsp ibias_p 1u
vclk clk 0 0
vnb nbulk 0 0
vpb pbulk vsp 0

xsn nbulk ibias_n dn0 dn1 dn2 dn3 dn4 clr_n flag_n vsn 0 ebedge_nsensor
xsp pbulk ibias_p dp0 dp1 dp2 dp3 dp4 clr_p flag_p vsp 0 ebedge_psensor

* code k is held from 40 ns + k * 40 ns for 40 ns
vb0 b0 0 pulse(0 {vdd} 80n 100p 100p 39.9n 80n)
vb1 b1 0 pulse(0 {vdd} 120n 100p 100p 79.9n 160n)
vb2 b2 0 pulse(0 {vdd} 200n 100p 100p 159.9n 320n)
vb3 b3 0 pulse(0 {vdd} 360n 100p 100p 319.9n 640n)
vb4 b4 0 pulse(0 {vdd} 680n 100p 100p 639.9n 1280n)
vclr clr_in 0 pulse(0 {vdd} 20n 100p 100p 10n 2u)
xpn b0 b1 b2 b3 b4 clr_in dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp b0 b1 b2 b3 b4 clr_in dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

.tran 200p 1320n 0 1n
.save @m.xsn.xrep0.msky130_fd_pr__nfet_01v8[id] @m.xsn.xrep1.msky130_fd_pr__nfet_01v8[id] @m.xsp.xreplica.msky130_fd_pr__pfet_01v8[id]
.control
run
let replica_n = @m.xsn.xrep0.msky130_fd_pr__nfet_01v8[id] + @m.xsn.xrep1.msky130_fd_pr__nfet_01v8[id]
let replica_p = @m.xsp.xreplica.msky130_fd_pr__pfet_01v8[id]
wrdata dac_sweep.txt replica_n replica_p
quit
.endc
.end
