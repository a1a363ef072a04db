Clamped level too near the trip point
=====================================

This was met while building the fourth attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

A wider clamp follower raises the decision node's resting level towards the trip point, so a
strike needs less swing. With the clamp at w=1.26 and the lower clamp bias diode narrowed from
w=3 to w=1, the resting level reached 0.525 V, the trip node rested at 0.70 V and every cycle
flagged at codes 13 to 16. With the clamp at w=1.26 and the bias diode kept, the two-line sensor
gave 1.20 ns at code 12 and 1.32 ns at code 13 (lowest quiet code 12), but the trip node rested
near 1.2 V at code 12. A step from code 0 to code 12 then kept tripping for 131 ns, and for 46 ns
with the lvt catch. The clamp is now w=0.84, which leaves the trip node at rest higher and gives
1.37 ns at code 12. Figures from development decks at tt (schematic P-sensor, extracted kit
cells).
