* whole circuit: protected register, sensor pair and calibration logic, with the clock and host
* pins through their drivers' resistance; the bench adds the supply, bias, clock source and start state
.include register.sp
.include interface.sp
.include ../cells/ebedge_pair.sp

.param rbulk_n=1 rbulk_p=1

rclk clk_src clk 100

* bit 3 behind the bulk resistance
xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nlocal plocal ebedge_register
rwn nlocal nbulk {rbulk_n}
rwp plocal pbulk {rbulk_p}

xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd 0 ebedge_pair
xlogic clk rst_n recal host_clear flag_n flag_p dn0 dn1 dn2 dn3 dn4 clr_n dp0 dp1 dp2 dp3 dp4 clr_p alert_n alert_p busy fail vdd 0 ebedge_interface

rrst rst_src rst_n 1k
rrecal recal_src recal 1k
rhost host_clear_src host_clear 1k
