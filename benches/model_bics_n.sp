* N-sensor model on the model benches' nodes; the fit gives every parameter but polarity
.model bics_n ebedge_bics polarity=1 code={code} c_well={c_well} i_sink={i_sink} n_sink={n_sink}
+ return_ratio={return_ratio} v_return={v_return} i_base={i_base} i_unit={i_unit}
+ n_comparator={n_comparator} i_load={i_load} c_decision={c_decision} tau_flag={tau_flag}
ndut bulk ibias flag vdd 0 bics_n
