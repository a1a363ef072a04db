Reference inverter starved at ss_cold
=====================================

This was met while building the third attempt described in the design note Attempts at
detect_ratio_n, whose netlist was not adopted.

The clamp bias diode stood on a copy of the trip inverter with its input and output joined,
an lvt NMOS of w=0.84 against a pfet_01v8 of w=0.42 l=1. At ss_cold (1.62 V, -40 C) that PMOS
carries almost nothing near the switching point, so the reference node was set by the NMOS
sinking the 0.25 uA of the clamp bias and sat about 50 mV above the real switching point. The
trip node idled low, and the latch stayed set, from code 8 to code 16.

Fix
---

Both inverters have a pull-up of two mirror units (0.5 uA) beside the PMOS, which is shortened
to l=0.5, and the NMOS is w=1.68. The reference is then defined by the mirror current at ss and
by the inverter at ff, and the code at which the trip node crosses mid-supply at idle lies
between 8 and 10 at all five corners.
