Calibration restarts at a marginal code
=======================================

The first search repeated the trial at the largest flagged code and restarted when the repeat
was quiet, so that a strike during calibration could not leave the code high. In the first
whole sign-off run a code near the threshold flagged in one trial and stayed quiet in its
repeat. This happened in four of five mismatch samples at ss_cold and ss_hot, in one at tt,
ff_cold and ff_hot, and in the function bench at ss_cold and ss_hot. Each restart added 126
cycles, so busy fell only after 2.6 to 3.9 us, and the benches, which expect the end of
calibration by 1.45 us, found no monitoring window.

Two things made a trial and the 100-cycle row benches disagree. A trial judges a code by one
observation of 16 register transitions, and the repeat cannot tell a strike from a code within
a fraction of an LSB of the switching excursion. The trial also cleared the latch about 0.4 ns
after a rising clock edge, inside the register's own switching, while the calibration bench
cleared 7 ns after the edge.

The repeat and the restart were removed. Every calibration now runs six trial slots of 21
cycles, the sixth being the code-0 trial when the first five were quiet and otherwise a settling
slot at the final code. busy falls exactly 133 cycles after rst_n rises and 136 cycles after a
recal pulse rises. CLR is launched from a falling-edge flop, 2.5 cycles after the code change, so
the clear lands in the middle of the cycle. The calibration bench raises CLR at the same point of
the cycle through the same kit buffer. A strike during calibration can now only raise the chosen
code, which fail does not report. The logic bench keeps its cases that expected the code to be
restored as known misses.
