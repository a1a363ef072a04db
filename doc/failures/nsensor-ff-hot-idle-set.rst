Trip inverter gain at ff_hot
============================

This was met while building the third attempt described in the design note Attempts at
detect_ratio_n, whose netlist was not adopted.

The trip inverter of the third attempt (lvt NMOS w=1.68 l=0.15, pfet_01v8 w=0.42 l=0.5 and a
0.5 uA pull-up) has a gain of only about ten at ff_hot. With the decision node idling 51 mV
under the reference level at code 20, the trip node sat at 1.13 V of 1.98 V, and the latch's set
PMOS, widened to w=1.68 for the ss_hot latency, held the flag set at idle up to about code 30.
With that PMOS back at w=0.42 the latch stays clear at codes 20 and above, but the latency strike
at ss_hot (code 13, development deck) is flagged after 1.75 ns instead of 1.44 ns.

Not fixed. A trip stage with more gain, or a second stage between the trip node and the latch,
is needed to serve ss_hot latency and ff_hot idle together.
