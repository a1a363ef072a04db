Attempts at model_agreement
===========================

The model_agreement row (``model.model_error_pct``, at most 10 % at every corner) compares the
least detected strike I0 at tf 30 ps of the sensor model with that of the transistors, on the held
register behind 2 kohm of well, and takes the worse of the N and P sides. Each attempt is recorded
here with what was measured. Every figure comes from ``signoff sim signoff/ebedge.toml model
--corner CORNER`` unless said otherwise, with the N-sensor from its extracted layout and the
P-sensor from its schematic. I0 is in uA, model against transistors.

First attempt: forced pulses of the excursion
---------------------------------------------

The first model fits one integrator on the decision node and a latch delay to block runs in which
a source holds BULK: the static I-V below the trip level, slow ramps at six codes, steps above the
trip level, and linear and exponential pulses of the excursion, each bisected on the transistors
for the least height that sets the latch. The figures come from revision 85db780 (tt, ss_cold,
ff_hot) and from revision 27db6bd, which changes only comments of the model (ss_hot, ff_cold).

========= ======== ================ ================ ===========
Corner    Codes    N                P                Error (%)
          N, P
========= ======== ================ ================ ===========
tt        9, 9     242.2 / 229.6    596.9 / 661.5    9.8 met
ss_hot    9, 7     382.8 / 371.6    762.5 / 836.4    8.8 met
ss_cold   16, 16   671.9 / 598.4    440.6 / 478.3    12.3 missed
ff_cold   11, 10   221.9 / 190.0    403.1 / 456.0    16.8 missed
ff_hot    16, 5    234.4 / 224.9    765.6 / 857.3    10.7 missed
========= ======== ================ ================ ===========

The N model detected above the transistors and the P model 7 to 11 % below them at every corner.
n_comparator ended on its upper bound on the N side, and i_base and n_sink on their lower bounds on
the P side. The agreement moved with the chosen pulse shapes by more than the margin left at tt
(the failure note Model agreement and the shape of the fitted pulses).

Second attempt: strikes of a free well
--------------------------------------

The second attempt keeps the model's equations and changes what the fit sees. The forced pulses
are replaced by strikes of a free well: in a block run BULK sits on a plain capacitor of 100 fF or
400 fF and a current pulse (tr 5 ps, tf 30 ps) strikes it, so the sensor's own sink, return and
comparator, with any feedback of the comparator into the well, shape the excursion. Each
capacitance is bisected for the least I0 that sets the latch, and the bulk excursion that the
transistors recorded in that run enters the fit as a forced excursion that must just trip the
decision node. The P-sensor's fit takes its whole static sweep (-40 to 250 mV), and the fitted
comparator must exceed its load by 0.1 % at idle. The figures come from revision cce42e1.

========= ======== ================ ================ ===========
Corner    Codes    N                P                Error (%)
          N, P
========= ======== ================ ================ ===========
tt        9, 9     215.6 / 229.1    715.6 / 662.0    8.1 met
ss_hot    9, 7     350.0 / 371.9    746.9 / 836.3    10.7 missed
ss_cold   16, 16   628.1 / 602.6    462.5 / 475.5    4.2 met
ff_cold   11, 10   198.4 / 190.4    434.4 / 456.5    4.9 met
ff_hot    16, 5    215.6 / 224.2    850.0 / 864.2    3.8 met
========= ======== ================ ================ ===========

The N side now agrees within 5.9 % at every corner, against 3.0 to 16.8 % in the first attempt. Its
n_comparator left its bound (1.85 at tt) and the ramps' FLAG times are matched within 7.9 % at tt,
where the first attempt matched them within 23 %. The P side agrees within 10.7 % at ss_hot and
within 8.1 % elsewhere, but its fit is poor. The ramps' FLAG times are matched only within 26.9 % at
tt and 44 % at ss_cold, n_sink ends on its upper bound at tt, and tau_flag on its lower bound at tt
and ss_cold. On a patched copy of revision cce42e1 with the planted fault (the P-sensor's replica
capacitor on BULK) the model bench at tt calibrated to codes 9 and 9 and gave 893.8 uA (model)
against 1031.5 uA (transistors) on the P side, a model_error_pct of 13.4 %, so the fault still fails
the row, with less margin than the 24.0 % of the first attempt.

What was learnt
---------------

One integrator on the decision node follows the N-sensor once the fit sees the excursions of a
free well in place of pulses of a chosen shape. A second integrator for the trip stage was not
needed on the N side. On the P side the remaining error lies in the bulk node and not in the
decision path. A development fit with a leaky decision node matched both free-well strikes within
0.2 % and the ramps within 3.6 % at ff_hot, and the model still detected the held-register strike
14.5 % below the transistors, because the model's own free well detected 13 to 15 % below theirs
(the failure note Model with a leaky decision node). The P-sensor's well takes about twice the
static current at 115 mV while it recovers from a strike and less than half of it near idle
(the failure note Bulk current from the free well's recovery), which a single sink and return
cannot follow. Fitting the whole static sweep in place of the part below the trip level brought the
P side from 15.9 to 10.7 % at ss_hot and from 9.8 to 1.6 % at ff_hot, but from 4.9 to 8.1 % at tt
(the failure note P-sensor fit on its I-V below the trip level), so it trades these errors against
each other rather than removing them. A bulk node with a second state on
the P side, fitted to the free well's recovery, is the next step.

The second attempt meets the row at four of the five corners, against two in the first attempt, and
its worst corner is 10.7 % (ss_hot, P side), against 16.8 %. Its code stands (the design note Sensor
model).

Third attempt: the P-sensor's own states
----------------------------------------

Probes of the P-sensor's internal nodes found the states that the model lacked. In a free-well
strike at ss_hot (100 fF, 706 uA, code 7) the return mirror's gate ``retbias`` falls by 22 mV while
BULK falls by 85 mV, coupled through the drain-gate capacitance of the eight return devices, and
its diode pulls it back within a few nanoseconds; while it is low the return carries more than its
static current, and when it overshoots in the tail it carries less, which is the recovery current
of the failure note Bulk current from the free well's recovery. The replica gate follows about
10 % of the excursion and recovers far more slowly than the strike. In a forced replay of the
recorded excursion of the least detected free-well strike at tt (100 fF, 587.5 uA) the decision
node falls only about 115 mV below BULK over 3 ns, the trip node rises slowly to the set
inverter's level, and FLAG rises 5.7 ns after the strike; the same excursion scaled by 0.97 raises
no FLAG. At ff_cold the trip device, whose source is on BULK, takes 1.8 uA from the well while its
stage holds, against 0.24 uA at idle, and holds the well's tail up near 34 mV for several
nanoseconds.

A first step added only the return gate (a high pass of the excursion that multiplies the return
current) and fitted it to the free-well excursions. In a development replay (the fit read the
block runs of the clean-clone sign-off run of 958485b at each corner, and the model's strikes on
the held register were simulated again with the changed model) it met ss_hot, ss_cold, ff_cold and
ff_hot, and missed tt with 14.7 % on the P side, because the P-sensor's decision path no longer fitted
its block runs once the bulk node recovered as the transistors' does (the failure note Model of the
P-sensor's decision path).

========= ======== ================ ================ ===========
Corner    Codes    N                P                Error (%)
          N, P
========= ======== ================ ================ ===========
tt        9, 9     214.1 / 229.1    759.4 / 662.0    14.7 missed
ss_hot    9, 7     350.0 / 371.9    806.3 / 836.3    5.9 met
ss_cold   16, 16   606.2 / 602.6    493.8 / 475.5    3.8 met
ff_cold   11, 10   189.1 / 190.4    478.1 / 456.5    4.7 met
ff_hot    16, 5    214.1 / 224.2    912.5 / 864.2    5.6 met
========= ======== ================ ================ ===========

The third attempt's model (the design note Sensor model) has, in one set of equations for both
sensors:

* the return gate, a high pass of the excursion through ``tau_gate`` that multiplies the return
  current by exp(g / ``v_gate``);
* the replica gate, a high pass of the excursion through ``tau_replica`` of which ``k_replica`` is
  taken off the comparator's input;
* a trip stage after the decision node, which integrates exp((v_dec - v_trip) / ``w_trip``) - 1
  over ``tau_trip`` and sets the latch at half way;
* the trip device's current ``i_trip`` out of the bulk node, growing with the same drive and
  saturating at three times ``i_trip``;
* a fading clear on the decision node and the trip stage as well as the latch, so that the idle
  state is the only operating point (the failure note Model that flags at its operating point).

Its fit has two stages. The decision path is fitted to the forced runs alone (ramps, steps, and
the recorded free-well excursions with their FLAG times and their margin to the latch), which no
longer share the comparator's parameters with the static I-V. The bulk node, with the one scale of
the decision path's currents that the forced runs leave open, is then fitted to the static I-V
below the trip level on both sides and to the free-well waves.

In the development replay of the block runs of the clean-clone sign-off run of 958485b:

========= ======== ================ ================ ===========
Corner    Codes    N                P                Error (%)
          N, P
========= ======== ================ ================ ===========
tt        9, 9     225.0 / 229.1    643.8 / 662.0    2.7 met
ss_hot    9, 7     362.5 / 371.9    812.5 / 836.3    2.9 met
ss_cold   16, 16   621.9 / 602.6    465.6 / 475.5    3.2 met
ff_cold   11, 10   191.4 / 190.4    450.0 / 456.5    1.4 met
ff_hot    16, 5    217.2 / 224.2    837.5 / 864.2    3.1 met
========= ======== ================ ================ ===========

In the clean-clone sign-off run of revision 06c059d, with the same codes:

========= ======== ================ ================ ===========
Corner    Codes    N                P                Error (%)
          N, P
========= ======== ================ ================ ===========
tt        9, 9     225.0 / 228.8    643.8 / 661.9    2.7 met
ss_hot    9, 7     362.5 / 372.7    812.5 / 835.4    2.7 met
ss_cold   16, 16   621.9 / 603.7    465.6 / 478.7    3.0 met
ff_cold   11, 10   191.4 / 190.2    450.0 / 457.5    1.6 met
ff_hot    16, 5    217.2 / 223.3    837.5 / 861.1    2.7 met
========= ======== ================ ================ ===========

The third attempt meets the row at every corner and stands.

What was learnt
---------------

The P-sensor decides late, in a slow second stage whose device also loads the well, and its
comparator's gate and its return's gate both move with a fast excursion. A model of one integrator
on an exponential comparator could match the P-sensor's detection only where errors in the bulk
node and in the decision path cancelled. Fitting the decision path to forced runs alone, and the
bulk node to the recorded recovery of the free well, separates the two: each stage is checked on
the runs that isolate it. On the N side the fit switches the return gate off at tt, ff_cold and
ff_hot, and the N figures moved by less than 4 points.

The more faithful model also follows the planted fault on the P-sensor's replica capacitor, which
the second attempt's model failed (see the design note Sensor model, Planted fault).
