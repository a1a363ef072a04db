* code and clear drivers with a flag load, for benches that run without the logic

.subckt ebedge_ports b0 b1 b2 b3 b4 clr_in d0 d1 d2 d3 d4 clr flag clk vdd vss
xb0 b0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xb1 b1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xb2 b2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xb3 b3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xb4 b4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbc clr_in vss vss vdd vdd clr sky130_fd_sc_hd__buf_2
xload clk flag vss vss vdd vdd flag_q sky130_fd_sc_hd__dfxtp_1
.ends ebedge_ports
