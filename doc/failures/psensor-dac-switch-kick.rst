DAC switches that kick the bias line
====================================

This was met in the third attempt described in the design note Attempts at latency_p and fixed
in the fourth. Neither netlist was adopted. "Now" below refers to the fourth attempt's final
netlist.

The third attempt described in the design note Attempts at latency_p switched each DAC unit off
by opening its NMOS switch. The unit's drain then fell to VSS and the unit devices (w=1 l=2) went
into their linear region, which took gate charge from the IBIAS line. A step from code 31 to
code 16 pulled IBIAS down by 20 mV within 10 ns, every mirror on it carried less current, and the
replica gate rose 22 mV past its settled level before the line recovered over about 100 ns. The
common-gate current fell with it and tripped the comparator 8 ns after the step, so the first
calibration trial (code 16, with CLR 25 ns after the step) was judged flagged and calibration
ended at code 18, where the latency strike is not flagged.

Each unit is now steered: a second switch on the inverted bit takes the unit's current into VDD,
so the unit drain stays near 1 V and the unit devices stay in saturation. IBIAS no longer moves at
a code step, and the 31 to 16 step leaves the trip node high throughout. The DAC's current now
flows at every code, which adds 3.75 uA to the P-sensor at code 16. Figures from development
decks at tt (schematic P-sensor, extracted kit cells) with the register counting.
