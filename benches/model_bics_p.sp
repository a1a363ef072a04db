* P-sensor model on the model benches' nodes; the fit gives every parameter but polarity
.model bics_p ebedge_bics polarity=-1 code={code} c_well={c_well} i_sink={i_sink} n_sink={n_sink}
+ return_ratio={return_ratio} v_return={v_return} tau_gate={tau_gate} v_gate={v_gate} i_base={i_base} i_unit={i_unit}
+ n_comparator={n_comparator} k_replica={k_replica} tau_replica={tau_replica} i_load={i_load}
+ c_decision={c_decision} w_trip={w_trip} tau_trip={tau_trip} i_trip={i_trip} tau_flag={tau_flag}
ndut bulk ibias flag vdd 0 bics_p
