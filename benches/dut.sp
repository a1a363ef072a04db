* whole circuit: supplies, bias, clock, protected register, sensor pair and calibration logic
.include register.sp
.include interface.sp
.include ../cells/ebedge_pair.sp

.param rbulk_n=1 rbulk_p=1

vdd vdd 0 {vdd}
ibn ibias_n 0 1u
ibp vdd ibias_p 1u

* 100 MHz clock through its driver's resistance, first edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
rclk clk_src clk 100

* register from state 0, bit 3 behind the bulk resistance
xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nlocal plocal ebedge_register
rwn nlocal nbulk {rbulk_n}
rwp plocal pbulk {rbulk_p}
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd} v(xreg.xq3.a_1059_315)={vdd}

xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd 0 ebedge_pair
xlogic clk rst_n recal host_clear flag_n flag_p dn0 dn1 dn2 dn3 dn4 clr_n dp0 dp1 dp2 dp3 dp4 clr_p alert_n alert_p busy fail vdd 0 ebedge_interface

* host pins through the host's output resistance
rrst rst_src rst_n 1k
rrecal recal_src recal 1k
rhost host_clear_src host_clear 1k
