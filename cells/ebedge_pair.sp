* sensor pair wiring with estimated wire loads

.subckt ebedge_pair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd vss

xsn nbulk_s ibias_n dn0 dn1 dn2 dn3 dn4 clr_n flag_n vdd vss ebedge_nsensor
xsp pbulk_s ibias_p dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd vss ebedge_psensor

* body-tie straps, about 150 um of met1 each with their contacts
rtn nbulk nbulk_s 15
rtp pbulk pbulk_s 15
cwn nbulk_s vss 12f
cwp pbulk_s vss 12f

* code, clear and flag lines, about 40 um each
cfn flag_n vss 4f
cfp flag_p vss 4f
ccn clr_n vss 4f
ccp clr_p vss 4f

.ends ebedge_pair
