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

The bulk node balances the strike current that enters at the port against its capacitance, the
sink, the return and the comparator:

.. math::

   c_{well}\,\frac{dv}{dt} = i_{strike} - i_{sink}\left(e^{v/(n_{sink} V_T)} - 1\right)
   - r_{ret}\, s\,(i_{base} + code \cdot i_{unit})\left(1 - e^{-v/v_{ret}}\right) + i_{cmp}

The return carries the comparator's idle current back out of the well. It shares the
comparator's gate in both sensors, so it scales with the same code current, and its small-signal
conductance at the rail is r_ret s (i_base + code i_unit) / v_ret.

The decision node integrates the difference between its fixed load and the comparator's current.
It is clamped softly at 0 and at ``v_top`` by a conductance ``g_clamp`` with a knee of
``w_clamp``:

.. math::

   c_{dec}\,\frac{dv_{dec}}{dt} = s\,i_{load} - i_{cmp} + i_{clamp}(v_{dec})

The latch state u is a bistable with stable points at 0 (cleared) and 1 (set). Its set drive
rises as a tanh of width ``w_trip`` when the decision node passes ``v_trip``. FLAG follows the
latch through a first-order lag ``tau_flag``, which stands for the trip stage and the flag
driver of the transistors:

.. math::

   \tau_{latch}\,\frac{du}{dt} = \frac{1}{2}\left(\frac{\tanh(g(u - \tfrac12))}{\tanh(g/2)} + 1\right) - u
   + set\,(1 - u) - clear\,u

The model has no CLR pin. A clear term of 4 exp(-t / ``t_power_on``) makes the cleared latch the
only operating point and has faded within about 2 ns, before any bench moves the excursion.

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
c_well           F      bulk admittance at 100 MHz (``.ac``) at the idle excursion
i_sink, n_sink   A, -   static bulk I-V (``.dc`` of the excursion, -40 to 250 mV), up to the
                        calibrated code's trip level on the N side and over the whole sweep on
                        the P side
v_return         V      same I-V. The return ratio r_ret follows from it, so that the model's bulk
                        current is zero at the measured idle excursion
i_base, i_unit   A      slow ramps of the excursion (1 mV/ns) at codes 4, 8, 16, 24, 31 and the
                        calibrated code, with the I-V for the absolute scale
n_comparator     -      the same ramps, the steps and the free-well strikes
i_load           A      the same ramps with the I-V
c_decision       F      steps of the excursion (20 ps rise, 10 to 160 mV above the ramp's trip
                        level) and free-well strikes (BULK on 100 fF and on 400 fF, tr 5 ps and
                        tf 30 ps, each bisected for the least I0 that sets the latch)
tau_flag         s      the steps
ibias_nominal    A      1 uA, the bench bias of every block run, not fitted
r_bias           ohm    500 kohm, not fitted (only the current in it counts)
v_trip, v_top    V      0.5 and 1.0, fixed. Only c_decision x v_trip is fitted
w_trip, w_clamp  V      10 and 5 mV, fixed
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

``ebedge/fit.py`` evaluates the same equations with the decision node clamped hard at 0 and the
latch taken as a fixed delay after the trip, and fits the nine parameters with
``scipy.optimize.least_squares`` to three groups of residuals at once: the static bulk current
(2 % of each point's own current plus 20 nA, because the small currents near idle decide how the
well recovers), the FLAG times of the ramps and steps (5 % of the time from the start
of the movement, plus 20 ps), and for each free-well strike the largest charge on the decision
node over the charge that trips it, which must be 1 (within 1 %). Each free-well strike enters the
fit as the bulk excursion that the transistors recorded at the least detected I0, from 1 ns before
the strike, and the bench stops if the free well does not rest within 2 mV of the sweep's idle
excursion. The model's comparator must also exceed its load by 0.1 % at the idle excursion, as the
calibrated sensor is quiet there. Nothing is typed in or kept between runs. Every corner's bench
runs its own blocks and its own fit.

The free-well strikes carry the most weight on purpose. The calibrated code leaves the sensor only
about 1 mV below its static threshold at idle (N side, tt), so the least detected strike is decided
by the tail of the well's recovery, where the comparator is barely below its load for a
nanosecond or more. The steps alone fix the delay at large overdrive and miss that regime
(the failure note Model fitted to steps alone). Forced pulses of a chosen shape made the fit follow
a shape that the strike does not repeat (the failure note Model agreement and the shape of the
fitted pulses), and the recorded excursions of the free well remove that choice. The bench prints
the free-well thresholds (``free_i0_*``) and the worst relative error of the ramps' and steps' FLAG
times (``fit_error_pct``).

The P-sensor's fit takes the whole static sweep. Its well takes far more current at large
excursions than the sweep below the trip level extrapolates to, and with that part alone the model
detected the held-register strike 15.9 % below the transistors at ss_hot (the failure note P-sensor
fit on its I-V below the trip level). The N-sensor's fit keeps to the sweep below its trip level,
where the decision path leaves the bulk node alone, because the whole sweep moved its figure at tt
from 5.9 to 10.7 %.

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

The figures below come from ``signoff sim signoff/ebedge.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3`` on revision cce42e1, with the N-sensor from its extracted
layout and the P-sensor from its schematic. I0 is the least detected strike in uA. The model meets
the specification's 10 % at tt, ss_cold, ff_cold and ff_hot and misses it at ss_hot, by the P side.

========= ======== ============== ============== ====== ============== ============== ====== ===========
Corner    Codes    N model        N transistors  N (%)  P model        P transistors  P (%)  model_error
          N, P                                                                              _pct
========= ======== ============== ============== ====== ============== ============== ====== ===========
tt        9, 9     215.6          229.1          5.9    715.6          662.0          8.1    8.1
ss_hot    9, 7     350.0          371.9          5.9    746.9          836.3          10.7   10.7
ss_cold   16, 16   628.1          602.6          4.2    462.5          475.5          2.7    4.2
ff_cold   11, 10   198.4          190.4          4.2    434.4          456.5          4.9    4.9
ff_hot    16, 5    215.6          224.2          3.8    850.0          864.2          1.6    3.8
========= ======== ============== ============== ====== ============== ============== ====== ===========

At tt the idle excursions are 19.24 mV (N) and 24.19 mV (P), the ramps' trip levels at the
calibrated code 26.46 and 51.00 mV, and c_well 58.4 and 112.4 fF. The transistors detect the
free-well strikes from 212.5 uA (N, 100 fF), 271.9 uA (N, 400 fF), 587.5 uA (P, 100 fF) and
925.0 uA (P, 400 fF). A repeat of the tt run alone on revision a507b20, which changes only
comments, gave the same figures and took 5.8 CPU minutes (user and system time of ``signoff
sim``). A development copy of the bench that skips the calibration took 2.6 of them on revision
d85ee14, for the block runs, the fits and the strikes.

No parameter of the N fit ends on a bound at tt (n_comparator is 1.85), and the ramps' FLAG times
are matched within 7.9 %. The P fit matches them only within 26.9 % at tt, and n_sink and tau_flag
end on their bounds (3 and 16.7 ps). The P-sensor's well takes about twice its static current at
large excursions while it recovers from a strike and less than half of it near idle (the failure
note Bulk current from the free well's recovery), which the model's single sink and return cannot
follow, so the P figure rests on errors that partly cancel and is not yet robust. The state that
the bulk node lacks is the return mirror's gate, which the excursion pulls down through the return
devices. A third attempt added it and fitted it to the free well's recovery, which moved the P
side's error from ss_hot to tt, because the P-sensor's decision path then no longer fitted its
block runs (the failure note Model of the P-sensor's decision path). The three attempts at this
row are recorded in the note Attempts at model_agreement.

Planted fault
-------------

``tests/faults/psensor_replica_cap_on_bulk.patch`` ties the P-sensor's replica holding capacitor
to BULK in place of VDD, so the comparator's gate follows the bulk excursion. The fitted threshold
rises and the model no longer follows the transistors. On a patched copy of revision cce42e1 the
model bench at tt (``signoff sim signoff/ebedge.toml model --corner tt``) calibrated to codes 9 and
9 as before and gave 893.8 uA (model) against 1031.5 uA (transistors) on the P side, a
model_error_pct of 13.4 %. signoff can judge the fault only once model_agreement passes at every
corner.

Detection map
-------------

``make map`` runs the ``model_map`` bench at every corner. It calibrates and fits as the model
bench does, with the same code, and then strikes the model over the specification's grid, I0
from 150 to 650 uA and tf from 10 to 60 ps in 11 steps each, on both sides. It writes
``model_map.csv`` (``side,tf_ps,i0_ua,detected``) in its run folder, from which the datasheet's
detection map is drawn. A development run of model_map at tt, made before the fit took its
present form, took 8.6 CPU minutes.
