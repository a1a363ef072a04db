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
slot at the final code. busy fell exactly 133 cycles after rst_n rises and 136 cycles after a
recal pulse rises. CLR is launched from a falling-edge flop, then 2.5 cycles after the code change,
so the clear lands in the middle of the cycle. The hold has since grown to 18.5 cycles, the slot
to 37 cycles and busy to 245 and 248 cycles (failure note Calibration judged on a stale flag). The calibration bench raises CLR at the same point of
the cycle through the same kit buffer. A strike during calibration can now only raise the chosen
code, which fail does not report. The logic bench keeps its cases that expected the code to be
restored as known misses.

With this change every row is measured at every corner, and cal_code_quiet is met at all five.
cal_code_below is still missed at four corners, for two reasons seen in development runs
(schematic sensors, extracted kit cells) of the calibration deck with the flags saved. At ss_hot
the P-sensor flags at idle at code 4, and when the next trial raises the code to 6 its comparator
is still recovering when CLR rises 2.5 cycles later, so the set-dominant latch stays set and code
6 is judged flagged although it is quiet over 100 cycles. Step runs from an idle-flagging code to
a quiet one, with the clear repeated every cycle, show P-sensor recoveries of up to 4.5 cycles at
ss_hot (code 4 to 6) and 8.5 cycles at ff_cold (code 8 to 9), so the settle time before the clear
must grow or the P comparator must recover faster. At ss_cold, ff_cold and ff_hot the N-sensor's
switching peaks sit within a fraction of a code of its threshold, so a single trial of 16
transitions flags a code that then stays quiet over 100 cycles. That is a limit of discrimination
by amplitude and is listed with the detection rows.
