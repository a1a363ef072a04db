Model of the P-sensor's decision path
=====================================

With the return gate's state added to the model's bulk node (the third attempt in the design note
Attempts at model_agreement), the P model's free well followed the transistors' recorded
excursions within 4.2 % of their peaks at ss_hot, and the P side agreed within 3.6 % there. At tt it
went from 8.1 to 14.7 %, the model detecting above the transistors, and its own free well on
100 fF detected from 731 uA against 587.5 uA.

Cause: the fit's decision path, one integrator of the load less an exponential comparator current,
cannot meet the P-sensor's block runs together. At tt the fit left the comparator's slope factor
at 7.1 and its static threshold 2.2 mV above the idle excursion, where the transistors' ramp at the
calibrated code trips about 25 mV above it, and it missed the ramps' FLAG times by up to 27 % and the
steps' by up to 25 %. The free-well strike on 100 fF reached only 0.91 of the trip charge and the
one on 400 fF 1.08. With a correct bulk node the two free-well strikes are the constraint that
decides the held-register figure, and the fit cannot put both at the trip level. In the second
attempt the bulk node's slower recovery had made up for it at tt.

In development fits at tt the decision residuals were taken without the static I-V (whose
comparator term had fixed the slope). A trip-stage integrator then fitted ramps and steps within
6.5 % but put the short free-well strike at no trip at all; a replica-gate state in front of the
comparator brought the strikes within 0.5 % and 10.5 % of the trip level while the steps went 40 %
slow. The transistors raise FLAG 5.8 ns and 7.0 ns after a just detected free-well strike, against
about 2 ns for a step 160 mV above the trip level, so the trip is decided late in a slow second
stage.

Fix: the decision path is fitted to the forced runs alone, so the static I-V no longer fixes the
comparator's slope, and the model gains a replica-gate state in front of the comparator, a trip
stage whose drive grows exponentially with the decision node's swing, and the trip device's
current out of the well, which the free-well waves fit with the bulk node. In the development
replay the P side then agreed within 3.2 % at every corner.
