Latch nodes past VDD/2 without a flag at tt
===========================================

The sensitivity bench counted a latch node as upset only when it ended flipped. At tt the drawn
N-sensor, calibrated to code 9, met detect_ratio_n (0.77), yet a strike on bit 3's slave node
a_891_413 that pulls it below VDD/2 and lets it recover raised no flag. ``benches/strike.sp``
with the N-sensor from its extracted layout, register held with its clock low, NMOS-drain strike
at tf 15 ps:

======  =====================  ======
I0      a_891_413 lowest (V)   flag_n
======  =====================  ======
450 uA  0.94                   low
500 uA  0.84                   low
550 uA  0.76                   high
600 uA  0.69                   high
======  =====================  ======

The schematic N-sensor at the same code flags from 303 uA, which pointed to the drawn wiring on
the decision path. That wiring narrows the margin but does not decide it. Calibration adds one
code to the lowest quiet code, and at tt one code moves the detected I0 by about 40 %, while the
code that still flags the half-swing strike lies only 1.05 codes above the one that switching
trips on the drawn N-sensor and 1.61 codes above it on the schematic (design note Attempts at
half_swing_ratio_n).

Fix
---

The sensitivity bench now also finds, on every latch-node case, the least I0 that takes the
struck node past VDD/2 at any time after the strike (``half_swing_i0_*``), and each side's worst
ratio of the detected I0 to it (``half_swing_ratio_n``, ``half_swing_ratio_p``). Rows of the
same names hold the ratios to at most 1 at every corner. At tt the N row gives 1.13, on
a_466_413.

The sensor is not mended. Three attempts (a wiring cut, a finer code step and a lighter decision
path) are in the design note Attempts at half_swing_ratio_n, and the row stays open.
