Calibration judged on a stale flag
==================================

A trial applied its code on a rising clock edge and raised CLR 2.5 cycles later. Each sensor's
latch is set dominant, so the short clear pulse formed from CLR's rising edge leaves it set
while the comparator still asserts the set input. A comparator leaving a code that flags at idle
can take longer than 2.5 cycles to release that input, and the trial then judged its own code on
the flag of the code before it. In the clean-clone sign-off run of 33a2061 (N-sensor from its
layout) the trials found codes flagged that the calibration bench's 100-cycle count at a settled
code found quiet: N at ss_cold (calibrated 18, code 16 quiet), N at ff_cold (11, code 9 quiet)
and P at ss_hot (8, code 6 quiet). The first and the last were stale flags. The N-sensor at
ff_cold has another cause, given at the end.

Waveform of the first trial
---------------------------

The calibration deck was run with CLR, FLAG and the N-sensor's decision node (x) and trip node
(y) saved (development deck of the whole circuit, ``signoff sim`` at ss_cold, N-sensor from its
layout, P-sensor schematic). The deck starts from its operating point, where the logic's outputs
are still 0, so both sensors start at code 0 and flag. The reset code 31 arrives within 1 ns,
and x falls from 1.54 V to 0.52 V within 5 ns. y, which holds the latch set while it is low,
rises through its weak long pull-up at about 13 mV/ns at first and ever more slowly after. Trial
0 applies code 16 at 57 ns with y at 0.79 V. CLR_N rises at 80 ns with y at 0.91 V, FLAG_N stays
high, and code 16 is judged flagged. y is still only 1.10 V at 250 ns. Trial 1 applies code 24,
y rises to 1.32 V, and the clear at 290 ns takes. The search then ended at 18, two codes above
the code of a settled search.

Settle times
------------

Development step decks hold the protected register counting at 100 MHz and clear both latches
every cycle at the trials' point of the cycle, through the same kit buffers. The codes change on
the rising edge. The settle time below is the time from the code change to the first clear that
takes, so it is resolved to one cycle and ends in a half cycle. The N-sensor is simulated from
its layout and the P-sensor from its netlist (``signoff sim`` of a copy of the configuration with
the step decks added, mismatch sample 1). Q is the lowest code that stays quiet for the whole
step.

========  =========  ==============================  ===================
Sensor    Corner     Step                            Settle (cycles)
========  =========  ==============================  ===================
N         tt         7 to 8 (Q), 4 to 8, 0 to 8      0.5, 0.5, 4.5
N         ss_hot     7 to 8 (Q), 4 to 8, 0 to 8      1.5, 2.5, 5.5
N         ss_cold    14 to 15 (Q), 11 to 15          0.5 to 1.5, 13.5
N         ss_cold    7 to 15, 3 to 15, 0 to 15       22.5, 26.5, 27.5
N         ff_cold    8 to 9 (Q), 5 to 9, 0 to 9      0.5, 0.5, 2.5
N         ff_hot     14 to 15 (Q), 11 to 15, 0 to 15 0.5, 0.5, 3.5
P         tt         7 to 8 (Q), 4 to 8, 0 to 8      0.5, 2.5, 3.5
P         ss_hot     5 to 6 (Q), 2 to 6, 0 to 6      2.5, 5.5, 5.5
P         ss_cold    14 to 15 (Q), 11 to 15, 0 to 15 2.5, 3.5, 4.5
P         ff_cold    8 to 9 (Q), 5 to 9, 0 to 9      6.5 to 10.5, 4.5, 4.5
P         ff_hot     3 to 4 (Q), 0 to 4              3.5, 7.5
========  =========  ==============================  ===================

The step from 31 to 16 with the sensor settled at 31 took 0.5 cycles at every corner, and 1.5
cycles for the N-sensor at ss_cold after 24 cycles at code 0 and 6 at code 31. The ranges come
from two decks with a different history before the step. The folded P-sensor under development
(its development netlist in the same decks) settles from 31 to 16 in 3.5 cycles at ss_cold and
ff_cold, because it flags for the first cycles after the step down. From four codes below its
lowest quiet code it needs up to 6.5 cycles, and from code 0 up to 17.5 cycles (ss_cold). At
ss_hot its code 9 still flags on switching, so its lowest quiet code lies higher. At ff_hot it
flags at every code tried, 31 included. It was not run at tt.

Both sensors recover slowly for the same reason. Near its threshold the comparator's net current
is small, and the node that carries the decision slews on that current. In the N-sensor that is
y, which rose from 0 V (code 0) to about 0.88 V, where a clear takes, in 27.5 cycles at ss_cold,
and from 0.51 V (code 11) in 13.5 cycles. In the P-sensor it is the decision node, which rose
from 0.22 V to 1.0 V in 10 cycles when code 8 gave way to code 9 at ff_cold. The deeper the flagged
code lay below the threshold, the longer the recovery.

Fix
---

The trial now holds its code 18.5 cycles before CLR rises. The slot is 37 cycles, the final code
gets the same hold before the clear that arms the alerts, and busy falls exactly 245 cycles after
rst_n rises and 248 after recal rises (2.45 us and 2.48 us at 100 MHz). The search steps up into a
quiet code by 1, 2, 4 or 8 codes, so the flagged code before it lies at most that far below the
lowest quiet code. The longest recovery measured over four codes is 13.5 cycles (N, ss_cold),
which leaves 5 cycles of margin. Over eight codes the N-sensor needs 22.5 cycles at ss_cold, more
than the hold. Steps of more than four codes into the lowest quiet code only arise when trial 0
at code 16 flags and the lowest quiet code lies between 21 and 24, and no corner has one above 16
today. The steps from code 0 are longer still, but the
search never makes them, since the code-0 trial is followed only by code 1 or 2.

With the new hold the calibration bench gives these codes (``signoff sim signoff/ebedge.toml
calibration`` on db52dd1, N-sensor from its layout, P-sensor schematic):

=========  ======  ======  =========================  ==================
Corner     Code N  Code P  flags_at_code_less_margin  code_below_flagged
=========  ======  ======  =========================  ==================
tt         9       9       0                          1
ss_hot     9       7       0                          1
ss_cold    16      16      0                          1
ff_cold    11      10      0                          0
=========  ======  ======  =========================  ==================

At ff_cold the N-sensor still calibrates to 11. Its trial at code 9 follows a quiet trial at code
10 and its clear takes, but 4.6 cycles later a rising clock edge lifts nbulk to about 37 mV, y
falls to 0.80 V and the latch sets (development copy of the calibration deck with the flags
saved, ff_cold). The count bench at code 9 pulls y down to only 0.87 V on the same edges and
counts no flag over 100 cycles, with the P-sensor at code 8 or at code 9. The difference between
the two decks is not yet explained.
