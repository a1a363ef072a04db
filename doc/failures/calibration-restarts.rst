Calibration restarts at a marginal code
=======================================

The search repeats the trial at the largest flagged code and restarts when the repeat is
quiet, so that a strike during calibration cannot leave the code high. In the landing's sign-off
run a code near the threshold flagged in one trial and stayed quiet in its repeat. This happened
in four of five mismatch samples at ss_cold and ss_hot, in one at tt, ff_cold and ff_hot, and in
the function bench at ss_cold and ss_hot. Each restart adds 126 cycles, so busy fell only after
2.6 to 3.9 us, and the benches, which expect the end of calibration by 1.45 us, found no
monitoring window.

The cause is that a trial judges a code by one observation of 16 register transitions, and a
code within a fraction of an LSB of the switching excursion flags on some observations and not on
others. The repeat was meant to catch a strike, and cannot tell a strike from a marginal code.

No fix has been made yet. Candidate fixes are to restart only when the repeat is quiet at a
code more than one LSB below the final code, or to judge the repeat at the final code instead
(which must be quiet in any case). The affected rows stand open in the list of open items.
