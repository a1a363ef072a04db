ebedge noise
.include register.sp
.include ports.sp
.include ../cells/ebedge_pair.sp

* noise: the pair at mid-code 16 on the idle register, clock low, clear released
vdd vdd 0 {vdd}
ibn ibias_n 0 dc 1u ac 1
ibp vdd ibias_p dc 1u ac 1
vclk clk 0 0
xreg clk q0 q1 q2 q3 vdd 0 nbulk pbulk nbulk pbulk ebedge_register
xpair nbulk pbulk ibias_n ibias_p dn0 dn1 dn2 dn3 dn4 clr_n flag_n dp0 dp1 dp2 dp3 dp4 clr_p flag_p vdd 0 ebedge_pair
xpn 0 0 0 0 vdd 0 dn0 dn1 dn2 dn3 dn4 clr_n flag_n clk vdd 0 ebedge_ports
xpp 0 0 0 0 vdd 0 dp0 dp1 dp2 dp3 dp4 clr_p flag_p clk vdd 0 ebedge_ports

* threshold per code: separate sensors at codes 15, 16 and 17 with their bulk nodes forced, the
* N bulk by vforce_n above ground and the P bulk by vforce_p below VDD
vforce_n fnbulk 0 0
vforce_p vdd fpbulk 0
ifn15 fibn15 0 1u
ifn16 fibn16 0 1u
ifn17 fibn17 0 1u
ifp15 vdd fibp15 1u
ifp16 vdd fibp16 1u
ifp17 vdd fibp17 1u
xfn15 fnbulk fibn15 fn15_0 fn15_1 fn15_2 fn15_3 fn15_4 fn15_clr fn15_flag vdd 0 ebedge_nsensor
xfn16 fnbulk fibn16 fn16_0 fn16_1 fn16_2 fn16_3 fn16_4 fn16_clr fn16_flag vdd 0 ebedge_nsensor
xfn17 fnbulk fibn17 fn17_0 fn17_1 fn17_2 fn17_3 fn17_4 fn17_clr fn17_flag vdd 0 ebedge_nsensor
xfp15 fpbulk fibp15 fp15_0 fp15_1 fp15_2 fp15_3 fp15_4 fp15_clr fp15_flag vdd 0 ebedge_psensor
xfp16 fpbulk fibp16 fp16_0 fp16_1 fp16_2 fp16_3 fp16_4 fp16_clr fp16_flag vdd 0 ebedge_psensor
xfp17 fpbulk fibp17 fp17_0 fp17_1 fp17_2 fp17_3 fp17_4 fp17_clr fp17_flag vdd 0 ebedge_psensor
xpfn15 vdd vdd vdd vdd 0 0 fn15_0 fn15_1 fn15_2 fn15_3 fn15_4 fn15_clr fn15_flag clk vdd 0 ebedge_ports
xpfn16 0 0 0 0 vdd 0 fn16_0 fn16_1 fn16_2 fn16_3 fn16_4 fn16_clr fn16_flag clk vdd 0 ebedge_ports
xpfn17 vdd 0 0 0 vdd 0 fn17_0 fn17_1 fn17_2 fn17_3 fn17_4 fn17_clr fn17_flag clk vdd 0 ebedge_ports
xpfp15 vdd vdd vdd vdd 0 0 fp15_0 fp15_1 fp15_2 fp15_3 fp15_4 fp15_clr fp15_flag clk vdd 0 ebedge_ports
xpfp16 0 0 0 0 vdd 0 fp16_0 fp16_1 fp16_2 fp16_3 fp16_4 fp16_clr fp16_flag clk vdd 0 ebedge_ports
xpfp17 vdd 0 0 0 vdd 0 fp17_0 fp17_1 fp17_2 fp17_3 fp17_4 fp17_clr fp17_flag clk vdd 0 ebedge_ports

* KLU gives wrong .noise results, so this deck runs on the sparse solver
.options sparse
.control
op
let idle_n = v(xpair.nbulk_s)
let idle_p = v(vdd) - v(xpair.pbulk_s)
print idle_n idle_p

* spectra from 1 Hz to 100 GHz, with ngspice's own totals to check their integration
noise v(xpair.nbulk_s) ibn dec 20 1 100g
setplot noise1
wrdata noise_n.txt onoise_spectrum
setplot noise2
let noise_total_n = onoise_total
print noise_total_n
noise v(xpair.pbulk_s) ibp dec 20 1 100g
setplot noise3
wrdata noise_p.txt onoise_spectrum
setplot noise4
let noise_total_p = onoise_total
print noise_total_p

* forced-bulk sweeps for the trip point of each code
save v(xfn15.y) v(xfn16.y) v(xfn17.y) v(xfp15.trip) v(xfp16.trip) v(xfp17.trip)
dc vforce_n 0 0.12 0.5m
wrdata trip_n.txt v(xfn15.y) v(xfn16.y) v(xfn17.y)
dc vforce_p 0 0.2 0.5m
wrdata trip_p.txt v(xfp15.trip) v(xfp16.trip) v(xfp17.trip)
quit
.endc
.end
