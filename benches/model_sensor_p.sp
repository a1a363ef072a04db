* P-sensor transistors on the model benches' nodes
xdut bulk ibias d0 d1 d2 d3 d4 clr flag vdd 0 ebedge_psensor
