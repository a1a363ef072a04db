* protected register: 4-bit binary counter in sky130_fd_sc_hd cells
* every VNB is on the p-well node and every VPB on the n-well/deep n-well node; bit 3 is the strike
* victim and keeps its own well pieces (nlocal, plocal) so a bench can put the bulk resistance behind it

.subckt ebedge_register clk q0 q1 q2 q3 vpwr vgnd nbulk pbulk nlocal plocal

* clock buffer
xclk clk vgnd nbulk pbulk vpwr clkb sky130_fd_sc_hd__clkbuf_1

* next state
xd0 q0 vpwr vgnd nbulk pbulk vpwr d0 sky130_fd_sc_hd__xor2_1
xd1 q1 q0 vgnd nbulk pbulk vpwr d1 sky130_fd_sc_hd__xor2_1
xc1 q0 q1 vgnd nbulk pbulk vpwr c1 sky130_fd_sc_hd__and2_1
xd2 q2 c1 vgnd nbulk pbulk vpwr d2 sky130_fd_sc_hd__xor2_1
xc2 q0 q1 q2 vgnd nbulk pbulk vpwr c2 sky130_fd_sc_hd__and3_1
xd3 q3 c2 vgnd nbulk pbulk vpwr d3 sky130_fd_sc_hd__xor2_1

* state
xq0 clkb d0 vgnd nbulk pbulk vpwr q0 sky130_fd_sc_hd__dfxtp_1
xq1 clkb d1 vgnd nbulk pbulk vpwr q1 sky130_fd_sc_hd__dfxtp_1
xq2 clkb d2 vgnd nbulk pbulk vpwr q2 sky130_fd_sc_hd__dfxtp_1
xq3 clkb d3 vgnd nlocal plocal vpwr q3 sky130_fd_sc_hd__dfxtp_1

* well junctions: protected p-well 60 um2 in deep n-well 150 um2, victim share first
xjpl nlocal plocal sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=17
xjpw nbulk pbulk sky130_fd_pr__model__parasitic__diode_pw2dn area=50 perim=60
xjsl vgnd plocal sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
xjsd vgnd pbulk sky130_fd_pr__model__parasitic__diode_ps2dn area=130 perim=46

.ends ebedge_register
