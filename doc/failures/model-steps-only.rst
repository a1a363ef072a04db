Model fitted to steps alone
===========================

The first fit of the sensor model used the static bulk I-V, the slow ramps at five codes and
the steps of the excursion at the calibrated code, and matched their FLAG times within 3 % on
both sides. On the held register at tf 30 ps the model then detected from 295 uA where the
extracted N-sensor detects from 225 uA (31 % apart), and from 553 uA where the P-sensor detects
from 664 uA (17 % apart), at code 9 at tt. The bulk waveforms of model and transistors agreed
within about 1 mV over the strike, so the well was not the cause.

The calibrated code leaves the N-sensor only about 1 mV below its static threshold at idle, and
the transistors flagged about 2 ns after the strike, when the well had almost recovered. The
N-sensor's decision node rises by only about 70 mV and its trip node integrates for another
nanosecond, so a short excursion that hardly moves the decision node still trips. A single
integrator fitted to steps puts all of the large-overdrive delay into the charge to trip and
misses that regime. A slower latch in the model did not help (model 295 uA), because its set had
to stay on for the whole regeneration.

The fit now adds pulses of the excursion, bisected on the transistors for the least height that
sets the latch, and weights them most. The latch is fast and FLAG follows it through a lag. The
model then detects within 3.0 % (N) and 2.7 % (P) of the transistors at tt, and the ramps' FLAG
times are matched within 30 % (N) and 14 % (P).
