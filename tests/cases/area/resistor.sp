.subckt resistor A B
xr A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends resistor
