Detection of the third N-sensor at the ss corners
=================================================

This is the third attempt described in the design note Attempts at detect_ratio_n, whose
netlist was not adopted.

With the tracked trip inverter and the finer code step, the code that calibration gives
detects an NMOS-drain strike at tf 15 ps from 265 uA at tt, but only from 508 uA at ss_hot and
508 to 524 uA at ss_cold, while the xor2_1 output d3 crosses VDD/2 from 566 and 476 uA there.
The worst ratios are 0.90 and 1.07 against the 0.8 allowed. The quiet code is 12 or 13 at all
three corners, so the loss does not come from the code range. Its cause was not traced in the
time given to the attempt: the detected I0 at the quiet code and the decision node's response
to switching were not measured at ss.

Not fixed. The record names a decision path that weighs the excursion's duration rather than
its charge as the next step.
