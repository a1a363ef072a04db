Code step too coarse for one code of margin
===========================================

This was met while building the third attempt described in the design note Attempts at
detect_ratio_n, whose netlist was not adopted.

Calibration adds one code to the lowest quiet code. With the comparator at 1.5 times the
replica current, one code adds 0.375 uA to the comparator's idle surplus, and the decision node
loses that current for the whole strike. At tt the lowest quiet code detected a 322 uA,
tf 15 ps strike on a_466_413, and the code above it only 476 uA.

Fix
---

The comparator carries 0.75 of the replica current, and the DAC units are w=2 l=4, which carry
about half a w=2 l=2 unit at every corner. One code is then about 0.09 uA in the comparator,
and the code that calibration gives detects from 265 uA at tt. The base current was raised to
28 units to keep the threshold's zero crossing near code 9.
