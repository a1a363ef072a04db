P-sensor fit on its I-V below the trip level
============================================

The first fit with free-well strikes took the static I-V of both sensors only up to the calibrated
code's trip level, as the fits to forced pulses had done. The figures below come from a
development copy of the model bench that takes the codes of the first attempt's runs in place of
calibrating, on revision d85ee14, with the N-sensor from its extracted layout and the P-sensor from
its schematic. I0 is the least detected strike in uA, model against transistors.

========= ======== ===================== =====================
Corner    Codes    N                     P
          N, P
========= ======== ===================== =====================
tt        9, 9     215.6 / 229.1 (5.9 %) 631.3 / 663.5 (4.9 %)
ss_hot    9, 7     350.0 / 371.9 (5.9 %) 706.3 / 839.4 (15.9 %)
ss_cold   16, 16   628.1 / 602.6 (4.2 %) no model
ff_cold   11, 10   199.2 / 188.8 (5.5 %) 446.9 / 454.3 (1.6 %)
ff_hot    16, 5    215.6 / 224.2 (3.8 %) 775.0 / 859.0 (9.8 %)
========= ======== ===================== =====================

At ss_cold the P fit ended with its threshold 1 uV below the idle excursion, so the fitted model
flagged at idle and the bench stopped. The fit now asks for 0.1 % of margin at idle. The N side met
10 % at every corner, and the P side missed it at ss_hot. Development fits on the same block runs
with the P-sensor's whole sweep gave 7.9 % (tt), 11.0 % (ss_hot), 3.2 % (ss_cold), 4.4 % (ff_cold)
and 1.0 % (ff_hot). At ss_cold c_well was set to 0.11 pF, because the failed run had not printed it,
and the transistors' figure is the first attempt's 478.3 uA, and at ff_hot the model's own free well
then detected from 800 and 1100 uA where the transistors detect from 794 and 1188 uA. The N-sensor's
whole sweep moved its tt figure from 5.9 to 10.7 %. The P fit now takes the whole sweep and the N
fit keeps to the sweep below its trip level.
