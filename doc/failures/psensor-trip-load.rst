Stronger trip load
==================

This was met while building the fourth attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

The trip node of the folded P-sensor falls on the trip device against a 0.5 uA load, which takes
most of a nanosecond near the trip point. Doubling the load to 1 uA, to slew the trip node
faster, made the strike latency longer, 2.28 ns against 1.99 ns at code 12, because the trip
device then needs a higher decision level and the decision node rises slowly near it. A set-side
PMOS of w=1.26 in the latch on top of that gave 2.19 ns. Both were dropped, and the load stays at
0.5 uA. Figures from a development strike deck at tt (350 uA, tf 30 ps, 2 kohm, schematic P-sensor
with the steered DAC, extracted kit cells).
