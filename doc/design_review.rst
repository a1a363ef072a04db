Design review
=============

The plan was reviewed twice before design work. The first review gave findings R1 to R10, the
second gave cases S1 to S6. The first landing's own runs and later ones gave V1 to V10, and the plan's two later
revisions were reviewed again, giving Q1 to Q5 and W1 to W5. Each row below states the failing case, its severity, the fix taken
(or the reason for none), the test or run that covers it and the status of that run. A status
names the run that produced it. Unless it says otherwise, that is the clean-clone sign-off run of
revision 06c059d, with the N-sensor from its extracted layout, the P-sensor from its netlist and
the kit cells from their extracted layouts.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The comparator's idle current (0.25 to 7.75 uA) could only leave the bulk node through
       the diode sink, which lifts the well by 0.3 to 0.45 V and speeds the protected logic by
       8 to 25 %.
     - high
     - A return device sized for 1.3 to 2 times the comparator's idle current pulls it back out
       of the bulk node, so the sink carries well leakage only.
     - path_delay row at every corner, judged at code 16 and at code 31, with
       ``bulk_offset_n_mv``, ``bulk_offset_p_mv``, their code-31 twins and the sinks' idle
       currents printed before the clock starts
     - idle offsets within 40 mV at every corner (at most 24 mV on nbulk, 26 mV on pbulk), sink idle currents at most 92 pA (N) and 4.5 nA (P), both at ff_hot; path_delay met at every corner (at most 1.18 %, ss_cold)
   * - R2
     - The decision node was slewed by the DAC current, giving 4 to 8 ns to the latch at
       ss_cold against the 1.5 ns latency limit.
     - high
     - The DAC sets the replica current only. A cascode keeps the comparator's drain off the
       decision node, which slews on a fixed load current of at least 4 uA.
     - latency_n and latency_p at every corner, each printed with the calibrated codes
     - latency_n met at ff_cold (0.97 ns) and ff_hot (1.20 ns), missed at tt (1.59 ns), ss_hot and ss_cold (no flag); latency_p missed at every corner (no flag)
   * - R3
     - Flags raised in the clear cycles or in the last two cycles of a trial were lost, so only
       14 of 16 register states were judged.
     - high
     - The code is applied with CLR low on a rising edge. CLR rises on the falling edge 2.5
       cycles later, and the synchronised flag is judged 18.5 cycles after that. A trial is 21
       cycles and judges exactly the 16 rising edges that follow the clear.
     - logic bench, one flagging transition at each of the 16 phases and every threshold, and
       a single flag on each edge of the first trial; cal_code_quiet and cal_code_below at every
       corner
     - logic bench passes; cal_code_quiet met at every corner, cal_code_below met at tt, ss_hot, ss_cold and ff_hot, missed at ff_cold
   * - R4
     - Code 0 was never tried, so a sensor quiet at code 0 got code 2.
     - medium
     - The sixth trial tries code 0 when the first five were quiet, and code 1 is applied if it
       stays quiet.
     - logic bench cases for no code flagging, only code 0 flagging and every code flagging
     - logic bench passes
   * - R5
     - D4 weighed 8 units, so code 16 gave less current than code 15.
     - high
     - D4 has 16 units, binary weighted down to D0 with 1 unit, each unit its own instance.
     - ``make dac-sweep`` (all 32 codes of both sensors at tt, worst DNL in LSB)
     - dac-sweep at tt: worst DNL -0.29 LSB (N) and -0.26 LSB (P), both monotonic
   * - R6
     - A flag left in the synchroniser at the end of calibration raised a false alert, a strike
       inside a 10 ns level clear was lost, recal erased a pending alert, and host_clear during a
       trial lowered the code.
     - medium
     - CLR rises 18.5 cycles after the final code and busy stays high until the synchronisers
       have flushed. The latch clears on a short pulse formed from CLR's rising edge and is set
       dominant. Alerts are sticky, survive recal and clear only on host_clear, which is ignored
       while busy.
     - function bench at every corner (P strike while CLR_P is high, recal with alert_p
       pending), logic bench cases for host_clear and recal in every state
     - function met at tt, ss_hot, ff_cold and ff_hot, missed at ss_cold (N strike not flagged); logic bench passes
   * - R7
     - Bridges at ngspice's defaults drove 1 V with 1 ns edges and put 0.5 V on every line
       while the logic was unknown, and FLAG had no load.
     - medium
     - Bridges at vdd with out_undef 0 and 100 ps edges, kit buffers driving D4..D0 and CLR, a
       dfxtp_1 D input loading each FLAG.
     - function bench at ff_cold and ss_cold, reset test in Icarus
     - function met at ff_cold, missed at ss_cold (N strike not flagged); reset test passes
   * - R8
     - The struck cell's body sat on the far side of the bulk resistance, so every bulk
       resistance behaved as 0 ohm.
     - medium
     - Bit 3's flip-flop has its own well nodes (nlocal, plocal) with its share of the well
       junctions, and the bulk resistance joins them to the rest of the well.
     - latency and bulk_200k print ``local_well_peak_v``
     - local_well_peak_v printed: 0.22 V at 2 kohm and 0.49 V at 200 kohm at tt
   * - R9
     - A 4-cycle path-delay run from an undefined state missed the longest path.
     - medium
     - Both registers start from one ``.ic`` state and run 17 cycles. The worst change over
       every transition of every Q and D node is reported.
     - path_delay at every corner
     - path_delay met at every corner
   * - R10
     - The CPU budget left out the planted faults and the time step.
     - medium
     - Every transient gives its step and maximum step. The CPU rate is measured on a 100-cycle
       run.
     - README, CPU rate and CI wall time of the landing run
     - 78 CPU s per simulated microsecond in the clean-clone .ci/run of a2c9e1d, which took 74 minutes on 8 cores and ended SIGNOFF OPEN; an earlier clean-clone run on this machine simulated at 258 and took 211 minutes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The register's own switching puts about as much charge into the p-well as the sensor
       must detect, so the calibrated threshold can sit above 80 % of the critical charge.
     - high
     - The return device keeps the bulk time constant short, which attenuates the slower
       switching current more than a strike. The switching charge was measured before the
       sensor was sized.
     - detect_ratio_n and detect_ratio_p at every corner, after calibration at that corner
     - detect_ratio_n 0.77, 1.76, 3.67, 0.59 and 0.67 at tt, ss_hot, ss_cold, ff_cold and ff_hot, met at tt, ff_cold and ff_hot; detect_ratio_p 3.32, 4.41, 1.80, 0.96 and 2.71, missed at every corner
   * - S2
     - A strike just before recal or host_clear was erased by the mask that follows.
     - medium
     - On recal the synchronised flags keep reaching the alerts for three cycles before the
       first code change. host_clear clears, and masks, only a sensor whose alert is high.
     - logic bench cases for a strike one cycle before recal and a new N strike during a clear
       of alert_p
     - logic bench passes
   * - S3
     - Switching current after the 200 ps clear pulse could set the latch at a code being
       replaced, and a recal during CLR high gave no clear at all.
     - medium
     - Every code, the final one too, is applied with CLR low. CLR rises on the falling clock
       edge 18.5 cycles later and the judging starts after that, so CLR always has a rising edge
       inside each trial.
     - logic bench invariant that no code changes while CLR is high, cases for recal during
       CLR high
     - logic bench passes
   * - S4
     - Striking one node at one clock level can pass the detection ratio while a weaker node
       flips unflagged.
     - medium
     - The sensitivity bench strikes bit 3's slave-latch nodes with the clock low, its
       master-latch nodes with the clock high and the output of its xor2_1 next-state gate, each
       with the NMOS drain on a high node and the PMOS drain on a low one. A latch node counts
       as upset when it ends flipped, the gate output when it crosses VDD/2. Two more cases
       start with the clock low and strike the master node a_466_413 100 ps after the clock
       starts to rise, while bit 0 switches and the master latch has just closed.
     - sensitivity bench, twelve cases, each side's ratio the worst of its six
     - edge cases run: at tt the N edge case is detected from 214 uA and flips from 1088 uA (0.20),
       the P edge case 1650 and 1775 uA (0.93), neither the worst of its side
       (signoff sim sensitivity at tt, N-sensor from its layout, P-sensor schematic)
   * - S5
     - A sensor whose mismatch makes code 0 quiet passes calibration with its offset still in
       the threshold.
     - medium
     - The code-0 threshold lies below the idle level of the bulk node, so the comparator sits
       tripped at code 0 with margin for mismatch at every corner.
     - calibration rows at every corner; a sensitivity run with the mismatch samples is not built
     - code 0 flags idle in the development runs of both sensors; open, listed
   * - S6
     - A strike during calibration leaves the code high and nothing tells the host.
     - medium
     - None in the logic. A repeat of the largest flagged code, with a restart when it was
       quiet, was built first and removed, because a marginal code restarted calibration past
       the benches' windows. A strike during calibration can only raise the code, and a
       periodic recal bounds how long a raised code stays.
     - logic bench cases with a strike in each trial, in the code-0 trial and in every trial
     - logic bench passes its checks that the code is never lowered and busy falls on time; the
       cases that expect the exact code or fail after a strike are known misses, listed

Review of the first landing
---------------------------

The first landing's own sign-off run, review runs of its decks and later runs gave the failing
cases V1 to V10.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Detection by amplitude alone has no window left. Switching moves nbulk by up to +17 mV
       and pbulk by up to -24 mV in spikes of 50 to 175 ps, against +46 mV and -38 mV held for
       nanoseconds by the latency strike, and the P-sensor's decision node moves by only 43 mV
       on that strike.
     - high
     - None adopted. A second N-sensor (a comparator bias that tracks over the corners, a trip
       device against a current source), a third N-sensor (a trip inverter tracked by its
       clamp and a code step of a quarter of the present one) and a third and a fourth P-sensor
       (the common-gate current folded into an NMOS decision stage) were built and measured.
       The third N-sensor meets latency_n at tt and at both ss corners and detect_ratio_n at tt,
       but misses detect_ratio_n at ss_hot and ss_cold and finds no quiet code at the ff
       corners. The fourth P-sensor meets latency_p and detect_ratio_p at tt without mismatch,
       but its fold mirror's mismatch spreads the calibrated code over the whole DAC range.
       Their figures and causes are in the design notes Attempts at detect_ratio_n and
       Attempts at latency_p.
     - detect_ratio_n and detect_ratio_p over twelve struck cases, latency_n and latency_p, at
       every corner
     - open: detect_ratio_n 0.77, 1.76, 3.67, 0.59, 0.67 and detect_ratio_p 3.32, 4.41, 1.80, 0.96, 2.71 at tt, ss_hot, ss_cold, ff_cold, ff_hot; latency_n 1.59 ns, no flag, no flag, 0.97 ns, 1.20 ns; latency_p no flag at every corner (clean-clone sign-off run of 06c059d, N-sensor from its layout); three attempts at the N side and four at the P side recorded
   * - V2
     - The P-sensor netlist was written by a script.
     - medium
     - The P-sensor is one hand-written subcircuit with the reason for each size beside its
       device, and the script is removed.
     - the repository holds no netlist writer
     - closed
   * - V3
     - The search did not see what monitoring sees: a stale P flag judged a trial flagged, a
       restart pushed the end of calibration past every bench's window, and the trials cleared
       just after a clock edge while the row benches cleared mid-cycle.
     - high
     - No repeat and no restart: six 37-cycle trial slots, each code applied with CLR low and
       CLR raised on the falling edge 18.5 cycles later, where the count bench also clears. The
       hold was 2.5 cycles at first, and a comparator leaving a code that flags at idle still
       held its set then (failure note on calibration judged on a stale flag). busy falls
       exactly 245 cycles after rst_n rises and 248 after recal rises, and every bench that
       calibrates fails with a message when busy has not fallen. The restart's waveform is in
       the failure note on calibration restarts.
     - logic bench, cal_code_quiet, cal_code_below and false_flags at every corner
     - cal_code_quiet met at every corner; cal_code_below met at tt, ss_hot, ss_cold and ff_hot, missed at ff_cold, where the N trial at code 9 flags on a switching edge after a clear that took; false_flags 1 in ss_cold samples 3 and 4, 0 in the other 23 samples (clean-clone sign-off run of 06c059d, N-sensor from its layout)
   * - V4
     - Start-up was not shown, and a sensor still settling at trial 0's clear would raise every
       code after it unseen.
     - medium
     - The function bench starts from a supply ramped from 0 V in 1 us with both bias currents
       following it, prints each bulk node's settling time beside trial 0's clear, and requires
       the first calibration's codes to equal the recalibration's. rst_n is held low for 600 ns
       after a ramp of 1 us or longer; the N cascode bias has not settled by then, and the rule
       rests on the codes. After a faster ramp the host pulses recal (datasheet, Reset). The
       logic does not wait, because a wait would lengthen every calibration after reset by about 60 cycles,
       and every bench's window with it.
     - function bench at every corner, reset released 630 ns after the ramp
     - first and last calibrations give the same codes at every corner; function bench met at tt, ss_hot, ff_cold and ff_hot, missed at ss_cold, where the N strike raises no alert at code 16 (clean-clone sign-off run of 06c059d, N-sensor from its layout)
   * - V5
     - path_delay was run at mid-code only, while the idle offset can grow with the code.
     - medium
     - path_delay runs at code 16 and code 31 in one deck, prints both codes' bulk offsets and
       sink currents, and its figure is the worse of the two delay changes.
     - path_delay at every corner
     - path_delay met at every corner, at most 1.18 % (ss_cold) (clean-clone sign-off run of 06c059d, N-sensor from its layout)
   * - V6
     - The function bench's P strikes were sized to the P-sensor's fault (650 uA, tf 60 ps).
     - low
     - None yet. The P strikes keep that size until the P-sensor detects the N strike's
       500 uA, tf 30 ps (V1 open).
     - function bench
     - open
   * - V7
     - Only bit 3's slave-latch nodes were struck, with the clock low.
     - high
     - The sensitivity bench strikes the slave-latch nodes with the clock low, the master-latch
       nodes (a_466_413, a_634_159) with the clock high and the xor2_1 output d3, each from the
       NMOS and the PMOS drain. A latch node counts as upset when it ends flipped, as the row
       says, and d3 when it crosses VDD/2. Each side's ratio is its worst case. Note that
       a_466_413 crosses VDD/2 from 450 to 500 uA at tt and restores, and flips only from
       797 uA.
     - detect_ratio_n and detect_ratio_p at every corner
     - twelve cases run at every corner in the clean-clone sign-off run of 06c059d, N-sensor from its layout; figures as under V1
   * - V8
     - CI took 34 minutes against an aim of 30, with more benches to come.
     - medium
     - One whole-circuit run was profiled with ngspice's own accounting and two simulator
       settings were compared, with the figures in the design note CPU time. Strike searches
       start from an octave grid, and each strike current is simulated once.
     - README, CI wall time of the landing run
     - the clean-clone .ci/run of a2c9e1d, N-sensor from its layout, took 74 minutes of wall time and 453 user CPU minutes on 8 cores, 3,078 s of it in the spec check, and ended SIGNOFF OPEN; the aim of 30 minutes and the bound of 60 are both missed since every calibrating bench grew by 1.12 us with the 18.5-cycle trial hold (listed as an open item)
   * - V9
     - A recovered latch node past VDD/2 counted as no upset, so at tt such strikes went
       unflagged while detect_ratio_n was met.
     - high
     - Half-swing rows added; sensor not mended.
     - half_swing_ratio_n and half_swing_ratio_p, every corner
     - open: N 1.13 at tt, met at ff_cold and ff_hot (clean-clone sign-off run of 66ee05f)
   * - V10
     - The documents overstated the reset rule, left the threshold figures' struck node unnamed
       and asked for no recalibration after temperature or supply moves.
     - medium
     - Datasheet and README corrected.
     - datasheet Operation, Detection, Threshold against temperature
     - done (documents only)

Review of the revision after the first circuit
----------------------------------------------

The revision after the first circuit was read once more against the figures measured on the
first circuit and gave the cases Q1 to Q5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Q1
     - Striking bit 3's master-latch node, which crosses VDD/2 from about 420 uA, with the first
       N-sensor, which flags from 396 uA, gives a detection ratio of 0.94. An amplitude
       threshold leaves about 1 mV of window on nbulk and none on pbulk.
     - high
     - Both sensors were to discriminate by duration, with the decision node brought down to its
       5 fF budget. Three N-sensor and four P-sensor attempts were built (V1).
     - detect_ratio_n and detect_ratio_p over the master-latch, slave-latch and xor2_1 output
       nodes at every corner
     - open: detect_ratio_n 0.77, 1.76, 3.67, 0.59 and 0.67, detect_ratio_p 3.32, 4.41, 1.80, 0.96 and 2.71 at tt, ss_hot, ss_cold, ff_cold and ff_hot, as under V1
   * - Q2
     - A search that keeps a marginal code still returns a code whose lower neighbour is quiet
       over 100 cycles, because the trial cleared about 0.5 ns after a clock edge while the row
       bench cleared 7 ns after it.
     - high
     - Trials and row benches clear at the same point of the cycle, at a settled code, through
       the same synchroniser path, with no repeat and no restart and a fixed cycle count (V3).
     - cal_code_quiet and cal_code_below at every corner, false_flags with its five samples
     - cal_code_quiet met at every corner; cal_code_below missed at ff_cold only; false_flags 1 in ss_cold samples 3 and 4, 0 in the other 23
   * - Q3
     - A saturated common-gate path raised the idle offset to 54 mV at code 31, because the
       comparator's idle current grows with the code.
     - high
     - The idle offset is held within 40 mV at the codes judged, and path_delay is judged at
       code 31 as well as at code 16 (V5). Code 0 is not judged by any row.
     - path_delay at code 16 and code 31, offsets printed at both
     - path_delay met at every corner, at most 1.18 % (ss_cold); the offsets at code 31 are printed, code 0 is not judged (open)
   * - Q4
     - At the measured rate the benches and the work still to come cannot fit 30 minutes of CI.
     - high
     - The budget is taken from the measured rate, the function bench carries start-up, and the
       run is profiled before a simulator setting changes (design note CPU time). 30 minutes
       stays the aim, recorded against the measured time.
     - README, wall and CPU time of the landing run
     - .ci/run on a clean clone of a2c9e1d took 74 minutes of wall time and 453 user CPU minutes on 8 cores (3,078 s in the spec check of signoff/ebedge.toml, 1,321 s in its faults) and ended SIGNOFF OPEN; the aim of 30 minutes is missed, listed as ci-time
   * - Q5
     - A start-up bench judged only by ``fail`` and quiet alerts cannot see a code raised because
       a sensor was still settling at trial 0's clear.
     - medium
     - The first calibration after the 0 V supply ramp must give the codes of the recalibration
       later in the same run, with the settling times printed beside trial 0's clear (V4).
     - function bench at every corner
     - first calibration and recalibration give the same codes at every corner; function_corners missed at ss_cold for another cause (V4)

Review of the revision after the corners
----------------------------------------

The revision after the corners, which adds cross-well cancellation to both sensors and brings
calibration back to 131 cycles, was read against the landed netlists and benches and gave the
cases W1 to W5. None of its circuits is built yet, so every row below is open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - A cross signal taken from the P comparator carries nothing, because that comparator idles
       in its linear region clipped at its 4 uA load. The N-sensor then decides on its own well
       alone, 0.89 at ss_cold before margin.
     - high
     - The cross signal comes from a separate small common-gate device in saturation on each
       well, linear for both signs over about plus and minus 40 mV.
     - detect_ratio_n and detect_ratio_p at every corner, and a residual bench that prints the
       switching residual at each decision node with the cross path working and cut
     - open: the cross path and the residual bench are not built
   * - W2
     - The cross path lags the own path. A 5 fF mirror node at 3 uA has a 75 ps time constant at
       ss_hot, which leaves 0.81 of a 50 ps spike instead of 0.30.
     - high
     - Both paths see the same pole, through matched mirrors or the same filter.
     - false_flags and the detection rows at every corner, the residual bench at ss_hot
     - open: not built
   * - W3
     - A cross weight taken from the DAC-biased comparator follows the other sensor's code by a
       factor of 2.9 from code 0 to 31, so trials and monitoring see different weights.
     - high
     - The cross devices are biased from a fixed current that follows neither code.
     - cal_code_quiet, cal_code_below and false_flags at every corner
     - open: not built
   * - W4
     - An unlimited cross path makes a strike on one well raise the other sensor's alert.
     - medium
     - The cross signal is limited to about the largest switching excursion.
     - function_tt and function_corners
     - open: not built
   * - W5
     - With calibration at 131 cycles the row benches still take about 276 CPU minutes, against
       the 240 that 30 minutes on 8 cores or 120 minutes on 2 cores allow.
     - medium
     - The CPU rate comes down as well (fewer BSIM4 instances, fewer rejected steps at the
       bridges, benches no longer than their rows), each change compared on its figures.
     - wall and CPU time of the landing run and each bench's CPU minutes in the README
     - open: 453 user CPU minutes in the clean-clone run of a2c9e1d, where the command benches of a corner shared one calibration run, against the 240 aimed at
