Return narrower than the comparator
===================================

This was met while building the third attempt described in the design note Attempts at
detect_ratio_n, whose netlist was not adopted.

To give the comparator a larger share of the strike charge, the return was cut from six lines
(twice the comparator) to two and then three lines of w=4 l=0.15 against three comparator
lines. The return then carries the comparator current at a larger drain voltage, and the idle
nbulk offset rose to 43 mV at tt with two lines, and to 43.5 mV at ff_cold, code 0, with three,
over the 40 mV allowed. At code 0 the decision node rises to the supply, the cascode lifts the
comparator drain, and drain-induced barrier lowering adds comparator current that the return
must carry.

Fix
---

Four return lines against three comparator lines. The offset is then 24 to 34 mV at codes 0
and 31 at every corner (development deck, schematic N-sensor, held register).
