* flags counted cycle by cycle at fixed codes while the register counts at 100 MHz
* CLR rises where the logic raises it: the falling clock edge, then the input bridge (50 ps),
* d_cosim (300 ps) and the output bridge's 100 ps edge into the same kit buffer
.include register.sp
.include ports.sp
.include ../cells/ebedge_pair.sp
.param bn0=0 bn1=0 bn2=0 bn3=0 bn4=0 bp0=0 bp1=0 bp2=0 bp3=0 bp4=0 cycles=100 settle=10

vdd vdd 0 {vdd}
ibn ibias_n 0 1u
ibp vdd ibias_p 1u
vclk clk_src 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
rclk clk_src clk 100

xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nbulk pbulk ebedge_register
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd} v(xreg.xq3.a_1059_315)={vdd}

xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd 0 ebedge_pair
vbn0 bn0 0 {bn0*vdd}
vbn1 bn1 0 {bn1*vdd}
vbn2 bn2 0 {bn2*vdd}
vbn3 bn3 0 {bn3*vdd}
vbn4 bn4 0 {bn4*vdd}
vbp0 bp0 0 {bp0*vdd}
vbp1 bp1 0 {bp1*vdd}
vbp2 bp2 0 {bp2*vdd}
vbp3 bp3 0 {bp3*vdd}
vbp4 bp4 0 {bp4*vdd}
vclr clr_in 0 pulse(0 {vdd} 10.38n 100p 100p 2n 10n)
xpn bn0 bn1 bn2 bn3 bn4 clr_in dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp bp0 bp1 bp2 bp3 bp4 clr_in dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

.tran 100p {(settle+cycles+2)*10n + 2n} 0 100p
.save v(clr_in) v(flag_n) v(flag_p) v(nbulk) v(pbulk)
