ebedge supply
.include register.sp
.include ports.sp
.include ../cells/ebedge_pair.sp

* the pair on its own supply, which carries both bias currents
vdd vdd 0 {vdd}
vsen vsen 0 {vdd}
ibn ibias_n 0 1u
ibp vsen ibias_p 1u

* register idle as the well load, clock low
vclk clk 0 0
xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nbulk pbulk ebedge_register

* mid-code 16, latches cleared at 20 ns
xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vsen 0 ebedge_pair
vmid mid 0 {vdd}
vclr clr_in 0 pulse(0 {vdd} 20n 100p 100p 10n 1u)
xpn 0 0 0 0 mid clr_in dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp 0 0 0 0 mid clr_in dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

.tran 100p 300n 0 1n
.save v(nbulk) v(pbulk) i(vsen)
.meas tran sensor_supply avg i(vsen) from=100n to=300n
.meas tran supply_current_ua param='-sensor_supply*1e6'
.end
