Slow fold node and trip stage
=============================

This was met while building the third attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

The folded P-sensor first carried a 35 fF MOS capacitor on its fold node to filter switching
spikes, and a catch diode on the decision node that stopped it near 0.75 V so that a code that
flags at idle would recover quickly. The trip device was an lvt NMOS of w=0.42 against a 1 uA load.
The fold node then needed about 2 ns to follow a strike, and a 556 uA, tf 15 ps strike was
flagged only after 5 to 9 ns. With a 4 fF capacitor the decision node rose in about 1 ns, but the
catch diode held it where the trip device carried only about 2 uA, and the trip node took another
1.5 ns to fall. The latency bench measured 3.88 ns at tt and code 7.

The catch diode and the fold capacitor were removed. The decision node now stops near 1.1 V on
the load cascode, and a code that flags at idle still recovers within a few nanoseconds on the
clamp. The trip device is w=1.26 against 0.5 uA, and the load was raised to 5 uA with a mirror
gain of 7. The strike of the latency row (350 uA, tf 30 ps, 2 kohm) is then flagged after 1.09 ns
at code 7 and 1.51 ns at code 9 in the development deck at tt (schematic P-sensor, extracted kit
cells).
