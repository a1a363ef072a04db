* logic interface: calibration logic in Icarus with its bridges, code and clear drivers and flag loads

.subckt ebedge_interface clk rst_n recal host_clear flag_n flag_p dn0 dn1 dn2 dn3 dn4 clr_n
+ dp0 dp1 dp2 dp3 dp4 clr_p alert_n alert_p busy fail vdd vss

* input bridges
ain [clk rst_n recal host_clear flag_n flag_p]
+ [clk_d rst_n_d recal_d host_clear_d flag_n_d flag_p_d] logic_input
.model logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)

* calibration logic
* ngspice lowers the case of this path, so signoff links the image and replaces $ROOT
acal [clk_d rst_n_d recal_d host_clear_d flag_n_d flag_p_d]
+ [code_n4 code_n3 code_n2 code_n1 code_n0 code_p4 code_p3 code_p2 code_p1 code_p0
+ clr_n_d clr_p_d alert_n_d alert_p_d busy_d fail_d] ebedge_cal
.model ebedge_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/ebedge_cal.vvp"] delay=300p

* output bridges
aout [code_n4 code_n3 code_n2 code_n1 code_n0 code_p4 code_p3 code_p2 code_p1 code_p0
+ clr_n_d clr_p_d alert_n_d alert_p_d busy_d fail_d]
+ [dn4_a dn3_a dn2_a dn1_a dn0_a dp4_a dp3_a dp2_a dp1_a dp0_a clr_n_a clr_p_a
+ alert_n alert_p busy fail] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)

* code and clear drivers
xbn0 dn0_a vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbn1 dn1_a vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbn2 dn2_a vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbn3 dn3_a vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbn4 dn4_a vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbnc clr_n_a vss vss vdd vdd clr_n sky130_fd_sc_hd__buf_2
xbp0 dp0_a vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbp1 dp1_a vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbp2 dp2_a vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbp3 dp3_a vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_2
xbp4 dp4_a vss vss vdd vdd dp4 sky130_fd_sc_hd__buf_2
xbpc clr_p_a vss vss vdd vdd clr_p sky130_fd_sc_hd__buf_2

* flag loads
xfn clk flag_n vss vss vdd vdd flag_n_q sky130_fd_sc_hd__dfxtp_1
xfp clk flag_p vss vss vdd vdd flag_p_q sky130_fd_sc_hd__dfxtp_1

.ends ebedge_interface
