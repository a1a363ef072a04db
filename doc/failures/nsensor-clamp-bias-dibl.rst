Clamp bias diode offset by drain voltage
========================================

This was met while building the third attempt described in the design note Attempts at
detect_ratio_n, whose netlist was not adopted.

The clamp level was to follow the trip device by standing the clamp bias diode on a copy of
it. With the clamps and the diode lvt of l=0.15 and the diode carrying twice the current
density of a clamp, the decision node still idled 29 mV above the copy's level at tt, because
each clamp has about 1.2 V across it and the diode about 0.64 V, and drain-induced barrier
lowering makes the clamps stronger. Making the diode narrower moved the node the wrong way,
since a weaker diode raises the clamp gate.

Fix
---

The clamps and the diode are lvt of l=0.5, and the diode is wider for its current (w=2 at
0.5 uA against two clamps of w=1), so that at the calibrated codes the decision node idles
30 to 60 mV below the trip point.
