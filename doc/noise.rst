Bulk node noise
===============

The figures on this page are estimates. ngspice has no periodic noise analysis and its devices
make no noise in a transient, so the noise of the clocked circuit cannot be simulated. It is
estimated instead from a ``.noise`` analysis at the operating point of the idle circuit and
compared with the bulk excursion that one DAC code moves the threshold by.

Method
------

The noise bench (``make noise``, deck ``benches/noise.sp``) holds both sensors at mid-code 16 on
their well load, the protected register idle with its clock low and the clear released. The
output is each sensor's own BULK pin, behind the body-tie strap. The analysis runs from 1 Hz to
100 GHz at 20 points a decade on the sparse solver, because KLU gives wrong ``.noise`` results.

The post script integrates the output spectrum from 1 kHz to 1 GHz. The upper edge lies above
the comparator's response to a strike, whose latency is about 1 ns. Noise below 1 kHz adds less
than 1 % at tt, so the lower edge hardly matters. The integral over the whole
analysis range is given as an upper bound. The post script checks that its own integration over
that range agrees with ngspice's total within 3 %.

The kit's devices do make noise in this analysis. At tt both spectra fall as flicker noise from
3 to 5 uV/sqrt(Hz) at 1 Hz to a floor of 6 nV/sqrt(Hz) (nbulk) and 9 nV/sqrt(Hz) (pbulk) near
100 MHz, and have rolled off to 2.7 and 1.2 nV/sqrt(Hz) at 1 GHz.

One code of threshold is found from the static trip point. The deck holds three further copies
of each sensor at codes 15, 16 and 17 with their bulk nodes forced by a swept source, the N
bulk upwards from ground and the P bulk downwards from VDD, in 0.5 mV steps. The trip point of
a code is the forced excursion at which its trip node (``y`` of the N-sensor, ``trip`` of the
P-sensor) crosses VDD/2. The excursion per code is the mean of the two steps between the three
trip points. This is a static figure. A strike is a transient, but the static step still
compares the size of one code with the noise that the bulk node carries.

Results
-------

The N-sensor is simulated from its extracted layout (capacitance only), the P-sensor from its
netlist and the kit cells from their extracted layouts. The runs are
``signoff sim signoff/ebedge.toml noise --corner CORNER`` on revision 5adee4a.

=====================================  ==========  ==========  ==========  ==========
Figure                                 N, tt       P, tt       N, ss_cold  P, ss_cold
=====================================  ==========  ==========  ==========  ==========
idle bulk offset (mV)                  19.3        22.7        17.6        26.3
trip point at code 16 (mV)             31.2        83.1        20.6        33.7
excursion per code (uV)                1,202       4,959       1,037       3,694
rms noise, 1 kHz to 1 GHz (uV)         146         194         123         235
rms noise, 1 Hz to 100 GHz (uV)        202         219         174         253
rms noise per code                     0.12        0.039       0.12        0.064
=====================================  ==========  ==========  ==========  ==========

The offsets and trip points are those of the N bulk above ground and of the P bulk below VDD.
The bulk noise in the band is an eighth of a code on the N side at both corners and a
sixteenth or less on the P side. One code of calibration margin is therefore about 8 standard
deviations of the N bulk's noise, if the noise of the clocked circuit is close to that of the
idle one. The ss_cold run takes about 28 minutes, most of it in the P-sensor's forced sweep.

Limits of the estimate
----------------------

The estimate holds the operating point of the idle circuit. The clock, the logic's switching
and the latch's clear move that point and so modulate the noise, which a ``.noise`` analysis
cannot follow. The switching currents themselves are not noise in this sense, because the
calibration already sets each threshold above them. The trip points are static, and a strike's
detection depends on the comparator's transient response as well.
