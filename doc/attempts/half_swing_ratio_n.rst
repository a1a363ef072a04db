Attempts at half_swing_ratio_n
==============================

The half_swing_ratio_n row asks that every NMOS-drain strike at tf 15 ps that takes a latch node
of bit 3 past VDD/2, even one from which the latch recovers, is flagged at the code that
calibration gives. The sensitivity bench prints the worst detected I0 over the least I0 that
takes the node past VDD/2, at most 1. The drawn N-sensor misses it at tt only among the corners
where detect_ratio_n is met:

=======  ====  ================  ===============  ===========
Corner   Code  Detected I0 (uA)  Half swing (uA)  Worst ratio
=======  ====  ================  ===============  ===========
tt       9     516               456 (a_466_413)  1.13
ff_cold  11    441               575 (a_466_413)  0.77
ff_hot   16    544               619 (a_466_413)  0.88
=======  ====  ================  ===============  ===========

The rows come from the clean-clone sign-off run of revision 66ee05f (N-sensor from its extracted
layout, kit cells extracted).

Where the margin goes
---------------------

Calibration returns the lowest code that stays quiet against the register's switching plus one
code, so the strike is flagged only if the calibrated code lies below the highest code at which
that strike still trips. Both limits were measured as continuous codes at tt: the code is set on
D0 to D4 and a fraction of a code is added as a current of that fraction of 0.25 uA into the
replica gate. The switching limit is the highest such code that raises a flag in 16 cycles of
``benches/count.sp`` after three settling clears, the strike limit the highest at which
``benches/strike.sp`` flags 456 uA at tf 15 ps on a_466_413, its half-swing I0, each found by
bisection to about 1/16 of a code. The switching limit predicted the calibrated code of every
netlist below.

With a gap g between the two limits, the calibrated code clears the strike only when the
switching limit lies within g - 1 below the next whole code, so only a gap of two codes meets the
row wherever the switching limit falls. One code moves the detected I0 by about 40 % at tt
(schematic N-sensor at codes 9 and 10: 303 and 444 uA on a_891_413).

=======================================  ===========  ===========  =====  ====  ===========  ==============
N-sensor at tt                           Switching    Strike       Gap    Code  Worst ratio  detect_ratio_n
=======================================  ===========  ===========  =====  ====  ===========  ==============
drawn layout (present design)            7.72         8.77         1.05   9     1.13         0.77
schematic, no wiring                     8.47         10.08        1.61   10    0.97         0.67
first attempt: a third of the wiring     8.09         9.42         1.33   10    1.18         0.81
second attempt: finer code step          7.52         9.52         2.00   9     0.84         0.58
third attempt: lighter decision path     8.78         10.64        1.86   10    0.84         0.58
=======================================  ===========  ===========  =====  ====  ===========  ==============

The code and the ratios come from the bench's N cases with calibration, outside signoff. The
schematic N-sensor bounds every drawing of today's devices, since a layout only adds wiring, and
it meets the row at tt by less than a tenth of a code.

First attempt: decision path wiring cut to a third
--------------------------------------------------

The drawn wiring on the decision path (x 4.34 fF, s 6.36 fF, y 2.50 fF, f 4.59 fF, h 4.42 fF,
BULK 9.74 fF) was replaced on the schematic N-sensor by what a redraw with the decision path and
latch in compact facing rows could reach: x 1.5 fF, s 2 fF and 1 fF to BULK, y 0.6 fF, f and h
1.5 fF each, fb 1 fF, BULK 6 fF, with 0.1 fF from x to y and 0.2 fF from f to h. Added one at a
time at code 9, the drawn wiring of y raised the detected I0 from 303 to 384 uA, that of x to
347 uA, that of f to 322 uA and that of s to 315 uA.

The faster path also trips on switching at one code more, so calibration gives code 10, where a
strike on a_466_413 is flagged from 541 uA. The worst ratio becomes 1.18, and detect_ratio_n
rises to 0.81 on d3, which breaks a row met today. Not drawn.

Second attempt: a finer code step
---------------------------------

The replica was doubled to four upper and eight lower lines against the comparator's three and
the return's six, and the base current raised to 40 units (10 uA). The comparator's idle current
and the decision path are unchanged at a given threshold, while one code moves the threshold
half as far. It was simulated as the drawn N-sensor's extracted netlist with the added replica
lines and base units. It meets the row at tt (code 9, 0.84), ff_cold (code 12, 0.58 on the
static cases) and ff_hot (code 23, 0.73), and gives 2.47 at ss_hot (code 9).

It was not adopted. At ss_cold calibration gives code 19, and with the register held there the
latch set at the operating point stays set through the clear at every code up to 21, because the
trip node idles half way (0.83 V of 1.62 V) and the set-dominant latch keeps the set. The
present netlist holds a set latch only up to code 14 and calibrates to 16 there. At ff_cold, the
clock edge of the a_466_413 edge case raises the flag at code 12 with no strike at all. Both
come from the margin of one code, now half as large. A finer step needs a trip stage that
resolves the idle decision node to one side.

Third attempt: a lighter decision path
--------------------------------------

The schematic N-sensor with 2 fF less on x and 0.6 fF less on y, as negative capacitors, stands
for a decision path whose own devices load it less than today's, for example without the trip
load's gate on x. It calibrates to code 10 and meets the row at tt with 0.84. With the drawn
wiring added, its devices would need about 6 fF less on x and 3 fF less on y than today's,
which takes a new trip stage and a new drawing, and it was not built.

Outcome
-------

The present N-sensor and its layout stay, and half_swing_ratio_n stays open at tt with 1.13.
A drawing of today's devices cannot meet it with margin. A mend needs a gap of two codes, from a
finer code step with a trip stage of more gain at idle, a much lighter decision path, or the
cancellation of the switching that moves both wells together.
