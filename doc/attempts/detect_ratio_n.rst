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
