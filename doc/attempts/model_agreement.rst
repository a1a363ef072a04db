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

Third attempt: the free well's recovery with a return-gate state
----------------------------------------------------------------

A probe of the P-sensor's internal nodes in a free-well strike at ss_hot (100 fF, 706 uA, code 7)
found the state that the bulk node lacked. The return mirror's gate ``retbias`` falls by 22 mV
while BULK falls by 85 mV, coupled through the drain-gate capacitance of the eight return devices,
and its diode pulls it back within a few nanoseconds. While it is low the return carries more than
its static current, and when it overshoots in the tail it carries less, which is the recovery
current recorded in the failure note Bulk current from the free well's recovery. The replica gate
moves by 9 mV in the same strike.

The third attempt added that state to the model and fitted it to the recorded excursions:

* in the model, a node ``gate`` that follows the excursion v through a high pass of time constant
  ``tau_gate``, and a return current multiplied by exp(gate / ``v_gate``); at rest gate is 0, so
  the static I-V and the idle point are unchanged;
* in the fit, the excursions of the free-well strikes just above and just below the least detected
  I0 on both capacitors (four waves a side), compared at 40 times from 10 ps to 10 ns after the
  strike within 3 % of each wave's peak, against the model's bulk node integrated by backward
  Euler under the same strike;
* the fit in two stages: the decision path with the static I-V as before, then ``tau_gate``,
  ``v_gate`` and ``c_well`` (starting from the bulk admittance) with the static I-V and the waves.

The figures come from a development replay: the fit read the block runs of the clean-clone sign-off
run of 958485b at each corner, the model's strikes on the held register were simulated again with
the changed model, and the transistor figures are those of that run (N-sensor from its layout,
P-sensor schematic, same codes).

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

On the N side the fit switched the new state off (``v_gate`` on its upper bound at every corner)
and the figures stay within 1 % of the second attempt's. On the P side ``tau_gate`` came to 1.0 to
2.6 ns and ``v_gate`` to 80 to 183 mV, and the fitted well capacitance to 90 to 105 fF against 111
to 147 fF from the admittance at 100 MHz. The waves matched within 4.2 % of their peaks at ss_hot
and 3.6 % at ss_cold, but only within 10.9 % at tt, 8.6 % at ff_hot and 26.4 % at ff_cold, where
the transistors' tail recovers more slowly than the model's. The P side at ss_hot went from 10.7 to
3.6 %, and the P side at tt from 8.1 to 14.7 %: the model now detects above the transistors there.
The attempt was not adopted, since its worst corner (14.7 %) is worse than the second attempt's
(10.7 %); the model and the fit of the second attempt stand.

The cause lies in the P-sensor's decision path (the failure note Model of the P-sensor's decision
path). In the second attempt the decision path's fit made up for the bulk node's error, and once
the bulk node recovers as the transistors' does, the single integrator cannot meet the forced runs
and the free-well strikes at once. At tt the P model's free well on 100 fF detects from 731 uA,
against 587.5 uA on the transistors.

What was learnt
---------------

The P-sensor's bulk node needs the return gate's state, and its decision path needs more than one
integrator on an exponential comparator. In development fits of the P-sensor's decision path at tt
(block runs of the same replay), a second integrator for the trip stage fitted the ramps and steps
within 6.5 %, but not both free-well strikes, and a replica-gate state (a high pass of the excursion
subtracted from the comparator's input) added to it brought the strikes within 0.5 % and 10.5 % of
their trip margins while the steps went 40 % slow. The transistors raise FLAG 5.8 ns (100 fF) and
7.0 ns (400 fF) after a just detected free-well strike, so the trip is decided late in a slow
integration. A model of the P-sensor's decision path with its own trip stage and replica gate, each
fitted to block runs that isolate it (the trip stage driven from a forced decision node, the
replica gate from the AC of its coupling to BULK), is the next step, on the sensors that the
cross-well cancellation brings.

Of the three attempts the second has the best worst corner, 10.7 % at ss_hot, and is the figure
that stands in the open item of the row.
