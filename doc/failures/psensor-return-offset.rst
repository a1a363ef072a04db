Idle offset of a single return line
===================================

This was met while building the third attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

With one return line of the same size as the common-gate line the idle offset came out at 41 to
47 mV from code 0 to code 31 at tt, above the 40 mV budget, where weak-inversion reasoning gives
Vt ln 2, about 18 mV. The pfet_01v8 lines run near 60 mV per e-fold of gate voltage at these
currents, so they are in moderate inversion, and a line held at a few tens of millivolts of drain
voltage carries much less than the exponential law predicts.

Three return lines bring the offset to 16 to 19 mV over every code at tt, and the offset still
follows the code because the return lines share the replica gate. Figures from the operating-point
development deck at tt (schematic P-sensor).
