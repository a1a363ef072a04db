Fold gain against fold speed
============================

This was met while building the fourth attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

Two ways of raising the current that slews the decision node were tried on the folded P-sensor.
Doubling the load to 10 uA and the mirror gain to 14 on one common-gate line added seven mirror
gates to the fold node, which then fell more slowly. The lowest quiet code over 30 cycles was 14
and the strike latency 1.99 ns at code 14 and 2.17 ns at code 15. A second common-gate line with
its three return lines and a second fold diode (gain 3.5 on twice the current, 5 uA load) made the
fold node faster, but the doubled bulk conductance also shortened the strike's dip, and the
latency at code 12 was 2.27 ns.

The netlist keeps the second common-gate line and the six return lines, keeps one fold diode and
gain 7, and doubles the load to 10 uA, so the fold node's transconductance and the decision
node's slewing current both double while the fold capacitance stays. Figures from development
decks at tt (350 uA, tf 30 ps, 2 kohm strike; schematic P-sensor, extracted kit cells).
