Attempts at detect_ratio_n
==========================

The detect_ratio_n row asks that an NMOS-drain strike at tf 15 ps is flagged from at most 0.8
times the smallest I0 that flips a protected storage node, at the code that calibration gives.
Bit 3's master-latch node with the clock high is the weakest node and crosses VDD/2 from about
420 uA at tt, so the N-sensor must flag from about 336 uA. Each attempt is recorded here with what
was measured.

First attempt: the first cut
----------------------------

The first cut is the N-sensor of the design. Its decision node idles on a four-device lvt clamp
just under the switching point of a skewed inverter (lvt NMOS of w=0.84 against a pfet_01v8 of
w=0.42 l=1, both gates on the node). At tt it calibrates to code 10 and its sign-off figure over
bit 3's slave-latch nodes is 0.59. The master-latch node was not struck in that run. Its weak
points, measured since in development decks at tt (schematic, extracted kit cells):

- The decision node carries about 12 fF, and its clamped level moves with the code (0.583 V at
  code 8, 0.562 V at code 10), while the inverter's switching point stays near 0.625 V. The swing
  to the trip point therefore grows from 42 to 63 mV between those codes.
- The load cascode has its gate on VSS, so it sits in its linear region and the 24 load drains
  load the decision node.
- The comparator drain sits about 0.1 V above the bulk node, in the knee of its output
  characteristic, so the comparator carries 0.6 times the current that the replica sets, and
  the ratio moves with the corner. The code at which the threshold crosses the idle level then
  moves with the corner too.
- At ss_cold the clamped level lies above the inverter's switching point at codes 8 to 12, so the
  latch is set at idle (operating points of the N-sensor alone, bulk held at its idle level).

Switching that trips this sensor is not the 17 mV spike at each clock edge but a slower
excursion of 4 to 9 mV lasting about 1 ns after some rising edges, which at code 8 raises the
flag once every four cycles.

Second attempt: tracked clamp and current-source trip stage
-----------------------------------------------------------

The second attempt kept the DAC, the latch and the clear-pulse former and rebuilt the
comparator's bias and the decision path:

- a cascode on the replica's drain, as wide as the comparator's own, so that the replica and the
  comparator see the same drain voltage and the comparator carries the DAC current exactly at
  every corner,
- a long-diode cascode bias that holds the comparator drain near 0.2 V,
- a load cascode biased from a weak PMOS diode,
- a single clamp device of l=0.5 whose bias stack and trip device are lvt of the same length, so
  the clamped level and the trip point track each other within a factor of two in idle current
  over the five corners,
- a trip device against a current-source pull-up in place of the skewed inverter.

With these the threshold's zero crossing falls at the same code (about 8) at all five corners,
and the trip device idles between 0.15 and 0.45 uA at every corner, where the first cut ranges
from flagging at idle to about 60 times below its pull-up.

Detection got worse. With the comparator as wide as the replica and a 6 uA load, a strike at
code 10 was flagged from 519 uA. With twice the comparator current and load, the code that stays
quiet against switching at tt is code 2, and there a strike is flagged from 630 uA, against about
336 uA needed. Two causes were found:

- The charge that a strike puts on the bulk node leaves it through the comparator and the
  return device in proportion to their conductances. With the return twice as wide as the
  comparator and in its linear region, only about a third of the charge reaches the decision
  node, and the clamp's idle current takes part of that. Doubling the comparator and load
  currents made the bulk node stiffer and the strike's excursion shorter (time constant 0.3 ns
  instead of 0.5 ns) without raising that share.
- A single trip device against a current source needs the decision node to rise 130 to 150 mV
  before the trip node has fallen far enough to set the latch, because the trip node must swing
  about 1 V. That is about 1 fC on the decision node, against the 0.5 fC that a 336 uA strike
  delivers there.

The netlist of this attempt was not adopted. A third attempt should keep the tracked comparator
bias and reach the latch with a small swing, for example a regenerative trip stage, and should
give the comparator a larger share of the strike charge than a return of twice its width allows.
The figures come from development decks at tt and the operating points from the N-sensor alone
at all five corners (schematic, extracted kit cells).

Third attempt: tracked trip inverter and a finer code step
----------------------------------------------------------

The third attempt keeps the sink, the load, the cascode and its bias, the clear-pulse former and
the latch of the present N-sensor, and changes the comparator, the DAC step and the decision
path.

::

    IBIAS units ──> base (28) + DAC (31, l=4) ──> vg ─┐ replica cascode (gate vc)
                                                      └ replica 4 lines over 4 lines
    vg ──> comparator, 3 lines: BULK ──> s ──> cascode ──> x <── load 6 uA
    vg ──> return, 4 lines: BULK ──> VSS
    reference inverter (input = output = va) <── 0.5 uA clamp bias diode ──> vcl
    vcl ──> two clamps onto x
    x ──> trip inverter with a 0.5 uA pull-up ──> y ──> set-dominant latch ──> FLAG

The changes and their reasons are these:

- A cascode with its gate on vc sits on the replica's drain, so the replica and the comparator
  see the same drain voltage. In a development netlist with three return lines the replica
  carried 2.25 uA a line and the comparator 2.21 uA a line at code 10 (tt), with the two drains
  within 1 mV.
- The return has four lines against three in the comparator, so the comparator takes a larger
  share of the strike charge than with six. Three lines gave a larger share but an idle offset of
  43.5 mV at ff_cold, code 0, and two lines gave 43 mV at tt.
- The DAC units are w=2 l=4, which carry 0.46 to 0.50 of a w=2 l=2 unit at tt, ss_cold and
  ff_hot, and the comparator carries 0.75 of the replica current. One code step is then about
  0.09 uA in the comparator, a quarter of the present step. The base current is 28 units so that
  the threshold crosses the idle level near code 9.
- The clamps are two lvt devices of w=1 l=0.5, biased from an lvt diode of w=2 l=0.5 at 0.5 uA.
  That diode stands on a reference copy of the trip inverter whose input and output are joined,
  so the clamped level follows the inverter's switching point at every corner. Both inverters
  have an lvt NMOS of w=1.68 l=0.15, a pfet_01v8 of w=0.42 l=0.5 and a pull-up of two mirror
  units (0.5 uA). The pull-up keeps the reference defined at ss_cold, where the PMOS alone
  carries less than the clamp bias.
- The latch's set PMOS is w=1.68, so the latch is set before the trip node has fallen to half
  the supply.

The design was judged on the schematic with the drawn wiring of the present layout added as
capacitors (x 4.3 fF, s 6.4 fF, f 4.6 fF, BULK 9.7 fF), kit cells extracted. The code that
calibration will give is taken as the lowest code with no flag over 100 cycles of
``benches/count.sp`` (ten settling clears first), plus one. Detection and flips were found by
bisection with ``benches/strike.sp`` at that code, and latency with the same deck with bit 3
behind 2 kohm and a 350 uA, tf 30 ps strike on a_1059_315, clock held low. A flip is counted as
the sensitivity bench counts it (latch node ended flipped, d3 crossed VDD/2).

======================================  ==========  ==========  ==========
Figure (development decks, schematic)   tt          ss_hot      ss_cold
======================================  ==========  ==========  ==========
lowest quiet code (100 cycles)          13          12          12
code judged (quiet code plus one)       14          13          13
detected I0, every struck case (uA)     265         508         508 to 524
flip I0, a_891_413 (uA)                 734         644         644
flip I0, a_466_413 (uA)                 766         673         644
flip I0, d3 (uA)                        644         566         476
worst detect ratio (d3)                 0.41        0.90        1.07
latency, static clock (ns)              0.84        1.44        1.32
======================================  ==========  ==========  ==========

The slave-latch nodes a_1059_315 and a_634_159 did not flip up to 1.6 mA at these corners. The
detected I0 is the same for every struck node within the bisection's step of 3.3 %, because the
sensor sees only the charge that reaches the bulk node. Against the 420 uA at which a_466_413
crosses VDD/2 at tt, the tt detection is 0.63.

The development configuration (the project's configuration with the N-sensor from its netlist)
gave these whole-circuit figures with ``signoff sim`` at tt:

===================================  ===============================
Figure at tt                         Value
===================================  ===============================
latency bench: code_n, latency_n     15, 0.89 ns
path_delay: delay change             0.70 % (0.69 % at code 31)
path_delay: idle nbulk offset        26.0 mV (code 16), 26.0 mV (code 31)
supply: pair supply current          37.9 uA (31.1 uA with the present netlist)
===================================  ===============================

The idle nbulk offset at codes 0 and 31 (development deck, N-sensor and held register) is 27.0
and 26.4 mV at tt, 25.5 and 25.2 mV at ss_hot, 24.3 and 24.2 mV at ss_cold, 33.5 and 32.2 mV
at ff_cold, and 28.1 and 25.7 mV at ff_hot. After a code step the decision node is within
3 mV of its final level 7.6 ns after a step from 12 to 13 and 13.1 ns after a step from 0 to 13
(tt), and 6.0 ns after 12 to 13 at ss_cold. A step from 31 down to 12 takes 44.1 ns at tt and
39.8 ns at ss_cold, against 28.8 ns for the present netlist at tt, because the replica gate
discharges slowly on its large capacitor. That misses the two-cycle settling aim for large
downward steps.

At the ff corners no quiet code was found. Over 100 cycles at ff_cold the count is 100 at codes
10 to 12, then 93, 51, 44, 32, 31, 25 at codes 13 to 18 and 21 at code 20. At ff_hot it is 100 at
every code tried (10 to 14, 17 and 20), because the trip inverter's gain is low there and the
widened set PMOS of the latch holds the flag set at idle up to about code 30 (see the failure
note Trip inverter gain at ff_hot). Detection and latency were not measured at ff_cold and
ff_hot.

The attempt meets latency_n at tt, ss_hot and ss_cold in the development deck and
detect_ratio_n at tt, but misses detect_ratio_n at ss_hot (0.90) and ss_cold (1.07) and finds no
quiet code at ff_cold and ff_hot, so its netlist was not adopted and the present N-sensor and
its layout stay. At the ss corners the d3 case flips from 476 to 566 uA, against 644 uA at tt, while detection needs about twice the
tt current. The finer code step was the largest single gain. Going through the development
netlists at tt, one code of margin raised the detected I0 (a_466_413) from 322 to 476 uA with a
step of 0.375 uA in the comparator, from 218 to 302 uA with 0.19 uA, and from 192 to 257 uA
with 0.09 uA (three returns in the first two, four in the last). A further step would be to
make the discrimination itself depend on duration, since the switching that sets the quiet code at tt is not the clock-edge
spike but a slower excursion of 5 to 12 mV lasting about 1 ns after every fourth rising edge,
which the decision node integrates like a strike.
