* supply and bias up from the operating point, 100 MHz clock from 5 ns, register from count 0
vdd vdd 0 {vdd}
ibn ibias_n 0 1u
ibp vdd ibias_p 1u
vclk clk_src 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
.ic v(xreg.xq0.a_1059_315)={vdd} v(xreg.xq1.a_1059_315)={vdd} v(xreg.xq2.a_1059_315)={vdd} v(xreg.xq3.a_1059_315)={vdd}
