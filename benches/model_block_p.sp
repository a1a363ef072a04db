* P-sensor block runs: BULK held by a source, code and clear through kit buffers, FLAG into a dfxtp_1
* the sensor or its model is added from its own file
* vexc is the excursion of BULK below VDD: vidle, a rise of trise to vend from tstart, a fall of tfall back
.include ports.sp
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 vidle=0 vend=0 tstart=5n trise=10n tfall=1

vdd vdd 0 {vdd}
vclk clk 0 0
ibp vdd ibias 1u
vexc vdd bulk dc {vidle} ac 1 pwl(0 {vidle} {tstart} {vidle} {tstart+trise} {vend} {tstart+trise+tfall} {vidle})

* code bits, and a clear at 0.2 ns, from which the trip node has recovered when the excursion moves
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}
vclr clr_in 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)
xports b0 b1 b2 b3 b4 clr_in d0 d1 d2 d3 d4 clr flag clk vdd 0 ebedge_ports
