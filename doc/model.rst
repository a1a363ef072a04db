Sensor model
============

``model/ebedge_bics.va`` describes either sensor in continuous time, with ports
``bulk ibias flag vdd vss`` and the DAC code as a parameter. ``polarity`` selects the N-sensor (1)
or the P-sensor (-1). Every equation is written in the excursion v of the bulk node from the
sensor's own rail, BULK above VSS for the N-sensor and BULK below VDD for the P-sensor, so one
set of equations serves both. The model has no events. It compiles under OpenVAF into
``build/model/ebedge_bics.osdi`` (``make model``, part of ``make all``), and
``signoff/ebedge.toml`` loads it into every simulation.

Equations
---------

The bias current sets the scale s of every current in the model. IBIAS is loaded by a plain
resistor ``r_bias`` to the rail, and s is the current in it over ``ibias_nominal``.

The comparator's current falls exponentially with the excursion, as a common-gate device in weak
inversion with its source on the bulk node does, and its value at zero excursion grows linearly
with the code:

.. math::

   i_{cmp} = s\,(i_{base} + code \cdot i_{unit})\,e^{-v / (n_{cmp} V_T)}

The replica gate follows a fast excursion in part. It is the comparator's gate, held by a large
capacitor, and the excursion couples onto it through the comparator's own gate capacitance; its
diode pulls it back. The model takes it as a high pass r of the excursion, and the comparator
sees the excursion less ``k_replica`` of it:

.. math::

   \tau_{rep}\,\frac{dr}{dt} = \tau_{rep}\,\frac{dv}{dt} - r, \qquad
   i_{cmp} = s\,(i_{base} + code \cdot i_{unit})\,e^{-(v - k_{rep}\, r) / (n_{cmp} V_T)}

The return mirror's gate moves in the same way: the excursion pulls it through the drain-gate
capacitance of the return devices, and its diode pulls it back. The model takes it as a second
high pass g of the excursion, through ``tau_gate``, which multiplies the return current by
exp(g / ``v_gate``).

The bulk node balances the strike current that enters at the port against its capacitance, the
sink, the return, the comparator and the trip device, whose source also sits on the bulk node
in the P-sensor:

.. math::

   c_{well}\,\frac{dv}{dt} = i_{strike} - i_{sink}\left(e^{v/(n_{sink} V_T)} - 1\right)
   - r_{ret}\, s\,(i_{base} + code \cdot i_{unit})\left(1 - e^{-v/v_{ret}}\right) e^{g/v_{gate}}
   + i_{cmp} + i_{trip\_dev}

The return carries the comparator's idle current back out of the well. It shares the
comparator's gate in both sensors, so it scales with the same code current, and its small-signal
conductance at the rail is r_ret s (i_base + code i_unit) / v_ret.

The decision node integrates the difference between its fixed load and the comparator's current.
It is clamped softly at 0 and at ``v_top`` by a conductance ``g_clamp`` with a knee of
``w_clamp``:

.. math::

   c_{dec}\,\frac{dv_{dec}}{dt} = s\,i_{load} - i_{cmp} + i_{clamp}(v_{dec})

The trip stage u integrates a drive that grows by e for each ``w_trip`` that the decision node
has passed beyond ``v_trip`` and falls back at 1 / ``tau_trip`` below it. Its exponent x is held
softly below ``x_cap`` = 8, and u is clamped at 0 and, far above its set level, at ``u_top`` = 2:

.. math::

   x = \frac{v_{dec} - v_{trip}}{w_{trip}}, \qquad \tau_{trip}\,\frac{du}{dt} = e^{x} - 1

The trip device takes from the bulk node a current that grows with the same drive and saturates
at ``trip_ratio`` = 3 times ``i_trip``:

.. math::

   i_{trip\_dev} = s\, i_{trip}\, \frac{e^{x}}{1 + e^{x} / r_{trip}}

The latch state l is a bistable with stable points at 0 (cleared) and 1 (set). Its set drive
rises as a tanh of width ``w_set`` when the trip stage passes ``trip_set`` = 0.5. FLAG follows the
latch through a first-order lag ``tau_flag``, which stands for the flag driver of the
transistors:

.. math::

   \tau_{latch}\,\frac{dl}{dt} = \frac{1}{2}\left(\frac{\tanh(g_l(l - \tfrac12))}{\tanh(g_l/2)} + 1\right) - l
   + set\,(1 - l) - clear\,l

The model has no CLR pin. A clear term of 4 exp(-t / ``t_power_on``) on the latch, the decision
node and the trip stage makes the cleared, idle state the only operating point and has faded
within about 2 ns, before any bench moves the excursion. Without it the trip device's current
could hold the model in a tripped state at the operating point.

Parameters
----------

The fitted parameters come from block runs of the sensor alone at the corner, with the code the
corner's calibration gave and the bias from the bench's ideal 1 uA source. The code and the clear
reach the sensor through kit buffers, and FLAG drives a dfxtp_1 D input, as in every other bench.
In most block runs a source holds BULK (``benches/model_block_n.sp``, ``benches/model_block_p.sp``).
In the free-well runs BULK sits on a plain capacitor and is struck by a current pulse, so the
sensor's own sink, return and comparator shape the excursion (``benches/model_free_n.sp``,
``benches/model_free_p.sp``).

================ ====== ========================================================================
Parameter        Unit   Block run that sets it
================ ====== ========================================================================
i_base, i_unit   A      slow ramps of the excursion (1 mV/ns) at codes 4, 8, 16, 24, 31 and the
                        calibrated code, with the steps and free-well strikes below; their scale
                        with i_load and c_decision from the static I-V and the free-well waves
n_comparator     -      the same ramps, the steps and the free-well strikes
k_replica,       -, s   the ramps against the steps and the free-well strikes, which move faster
tau_replica             than the replica gate recovers
i_load           A      the same ramps, steps and strikes
c_decision       F      steps of the excursion (20 ps rise, 10 to 160 mV above the ramp's trip
                        level) and free-well strikes (BULK on 100 fF and on 400 fF, tr 5 ps and
                        tf 30 ps, each bisected for the least I0 that sets the latch)
w_trip, tau_trip V, s   the steps and the free-well strikes, with their FLAG times
tau_flag         s      the steps
c_well           F      the free-well waves, starting from the bulk admittance at 100 MHz
                        (``.ac``) at the idle excursion
i_sink, n_sink   A, -   static bulk I-V (``.dc`` of the excursion, -40 to 250 mV) up to the
                        calibrated code's trip level, and the free-well waves
v_return         V      the same. The return ratio r_ret follows from it, so that the model's bulk
                        current is zero at the measured idle excursion
tau_gate, v_gate s, V   the free-well waves
i_trip           A      the free-well waves, whose tail the trip device's current holds up
ibias_nominal    A      1 uA, the bench bias of every block run, not fitted
r_bias           ohm    500 kohm, not fitted (only the current in it counts)
v_trip, v_top    V      0.5 and 5, fixed. v_top lies beyond what a run reaches before the latch
                        sets, so the fit's decision node has no upper clamp
trip_set, u_top  -      0.5 and 2, fixed
x_cap            -      8, fixed
trip_ratio       -      3, fixed
w_set            -      0.01, fixed
w_clamp          V      5 mV, fixed
g_clamp          S      10 mS, fixed, so the clamped node sits within 1 mV of 0 at idle
latch_gain       -      4, fixed
tau_latch        s      20 ps, fixed, well under tau_flag
t_power_on       s      0.2 ns, fixed
r_flag           ohm    1 kohm, fixed
================ ====== ========================================================================

A code whose ramp finds FLAG already high at idle is left out of the fit. The code law is linear,
so a DAC whose units are not binary weighted is represented only on average.

Fit
---

``ebedge/fit.py`` evaluates the same equations and fits them with
``scipy.optimize.least_squares`` in two stages.

The first stage fits the decision path (i_base, i_unit, n_comparator, k_replica, tau_replica,
i_load, c_decision, w_trip, tau_trip, tau_flag) to forced excursions, on which the bulk node's
own parameters have no effect. The decision node and the trip stage are integrated with hard
clamps at 0 on a grid of 2000 points, and the latch is taken as a fixed delay after the trip
stage reaches its set level. The residuals are the FLAG times of the ramps, the steps and the
free-well strikes (5 % of the time from the start of the movement, plus 20 ps), and for each
free-well strike how near it comes to setting the latch, which must be 1 (within 1 %): half the
decision node's peak over v_trip, up to one, plus half the trip stage's peak over its set level.
Each free-well strike enters as the bulk excursion that the transistors recorded at the least
detected I0, from 1 ns before the strike, with the time FLAG rose, and the bench stops if the free
well does not rest within 2 mV of the sweep's idle excursion. The model's comparator must also
exceed its load by 0.1 % at the idle excursion, as the calibrated sensor is quiet there.

The forced runs fix the decision path's currents and capacitance only in their ratios. The second
stage fits that one scale together with the bulk node (i_sink, n_sink, v_return, i_trip, tau_gate,
v_gate, c_well) to the static bulk current below the trip level (2 % of each point's own current
plus 20 nA, because the small currents near idle decide how the well recovers) and to the
free-well waves: the excursions recorded in the strikes just above and just below the least
detected I0 on both capacitors, compared at 40 times from 10 ps to 10 ns after the strike within
3 % of each wave's peak with the model's free well, integrated by backward Euler under the same
strike. Nothing is typed in or kept between runs. Every corner's bench runs its own blocks and its
own fit.

The free-well strikes carry the most weight on purpose. The calibrated code leaves the sensor only
about 1 mV below its static threshold at idle (N side, tt), so the least detected strike is decided
by the tail of the well's recovery, where the comparator is barely below its load for a
nanosecond or more. The steps alone fix the delay at large overdrive and miss that regime
(the failure note Model fitted to steps alone). Forced pulses of a chosen shape made the fit follow
a shape that the strike does not repeat (the failure note Model agreement and the shape of the
fitted pulses), and the recorded excursions of the free well remove that choice. The P-sensor
decides late in a slow second stage: it raises FLAG 5.8 ns after a just detected strike on 100 fF
at tt, and its trip device holds the well's tail up while it does, which is why the model has a
trip stage and a trip device current (the failure note Model of the P-sensor's decision path).
The bench prints the free-well thresholds (``free_i0_*``), the worst relative error of the ramps'
and steps' FLAG times (``fit_error_pct``) and the worst error of the free-well waves over their
peaks (``wave_error_pct``).

Comparison with the transistors
-------------------------------

The model bench (``signoff sim signoff/ebedge.toml model``) calibrates the whole circuit with its
logic, runs the block runs of both sensors at the calibrated codes, fits, and then strikes the
protected register held with its clock low. Bit 3's slave node a_1059_315 is struck behind 2 kohm
of well, as in the block latency bench, with tr 5 ps and tf 30 ps, 5.8 ns after a clear
(``benches/model_strike_n.sp`` and ``benches/model_strike_p.sp``). The transistor sensor and the
model sit in the same place on the same register, so both see the same strike, the same well
junctions and the same FLAG load. The other well is held at its rail. The model's least detected
I0 is found on an octave grid from 12.5 uA to 3.2 mA and seven bisections. The transistors are
bracketed by 1/1.2 and 1.2 times the model's answer, widened where that does not hold, and bisected
five times. Each side reports the upper end of its bracket.

The figures below come from the clean-clone sign-off run of revision 06c059d, with the N-sensor
from its extracted layout and the P-sensor from its schematic. I0 is the least detected strike in
uA. The model meets the specification's 10 % at every corner, within 3.0 %.

========= ======== ============== ============== ====== ============== ============== ====== ===========
Corner    Codes    N model        N transistors  N (%)  P model        P transistors  P (%)  model_error
          N, P                                                                              _pct
========= ======== ============== ============== ====== ============== ============== ====== ===========
tt        9, 9     225.0          228.8          1.6    643.8          661.9          2.7    2.7
ss_hot    9, 7     362.5          372.7          2.7    812.5          835.4          2.7    2.7
ss_cold   16, 16   621.9          603.7          3.0    465.6          478.7          2.7    3.0
ff_cold   11, 10   191.4          190.2          0.6    450.0          457.5          1.6    1.6
ff_hot    16, 5    217.2          223.3          2.7    837.5          861.1          2.7    2.7
========= ======== ============== ============== ====== ============== ============== ====== ===========

At tt the idle excursions are 19.24 mV (N) and 24.19 mV (P), the ramps' trip levels at the
calibrated code 26.46 and 51.00 mV. The transistors detect the free-well strikes from 212.5 uA
(N, 100 fF), 271.9 uA (N, 400 fF), 587.5 uA (P, 100 fF) and 925.0 uA (P, 400 fF).

A development run of the model bench at tt on revision cce42e1 took 5.8 CPU minutes (user and
system time of ``signoff sim``), 5 of them in its calibration; the two-stage fit adds 10 to 60 s a
side.

The fitted parameters show what each sensor needs (same run). On the N side the fit switches the
return gate off at tt, ff_cold and ff_hot (``v_gate`` on its upper bound of 9 V), and the trip
device's current ``i_trip`` comes to 0.03 to 0.43 uA. On the P side ``i_trip`` comes to 1.4 to
1.9 uA at four corners and 0.23 uA at ss_cold, the replica gate follows 5 to 31 % of a fast
excursion (``k_replica``), and the return gate's time constant ends on its upper bound of 60 ns at
tt, ss_hot and ff_hot and at 2.4 and 3.0 ns at ss_cold and ff_cold. The free-well waves are matched
within 2.3 to 3.4 % of their peaks on the N side and 2.7 to 8.3 % on the P side
(``wave_error_pct``). The ramps' and steps' FLAG times are matched only within 4.6 to 43.5 %
(``fit_error_pct``, worst at ss_cold on both sides); which runs set that worst figure was not
looked into. The fit weighs these runs together with the free-well strikes, which decide the
least detected strike.

Planted fault
-------------

``tests/faults/psensor_replica_cap_on_bulk.patch`` ties the P-sensor's replica holding capacitor
to BULK in place of VDD, so the comparator's gate follows the bulk excursion. The P-sensor's least
detected strike rises by about half. With the second attempt's model (revision cce42e1) the model
no longer followed the transistors: at tt it gave 893.8 uA against 1031.5 uA on the P side, a
model_error_pct of 13.4 %. The present model has a replica-gate state of its own and follows the
fault within 5 % at tt, ss_cold, ff_cold and ff_hot, but at ss_hot its fitted P model detects
nothing up to 3.2 mA, so model_agreement has no figure there and the row fails. In the clean-clone sign-off run of revision 06c059d signoff applied the
patch to a copy, ran the model bench at every corner, and found the row failed (the fault caught).

Detection map
-------------

``make map`` runs the ``model_map`` bench at every corner. It calibrates and fits as the model
bench does, with the same code, and then strikes the model over the specification's grid, I0
from 150 to 650 uA and tf from 10 to 60 ps in 11 steps each, on both sides. It writes
``model_map.csv`` (``side,tf_ps,i0_ua,detected``) in its run folder, from which the datasheet's
detection map is drawn. A development run of model_map at tt, made before the fit took its
present form, took 8.6 CPU minutes.
