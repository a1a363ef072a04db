CPU time
========

The whole-circuit benches (function, false_flags, latency, bulk_200k and the calibration runs
of the command benches) spend most of the sign-off CPU time, and false_flags alone runs 25 times
in CI. This note profiles one false_flags run, measures what the calibration logic and its
d_cosim bridges cost, and compares simulator settings against the figures they must not move.
Every run here is at tt on the schematic sensors with extracted kit cells, with mismatch sample 1,
on a machine shared with other simulations. CPU seconds therefore vary by about 20 % between
repeats of one deck, while the counts of time points and iterations repeat exactly, so the
comparisons rest on the counts and on the phase times of runs made side by side.

Profile of a whole-circuit run
------------------------------

The run was made with ngspice's own accounting (``.options acct``), through a copy of the
configuration that differs from ``signoff/ebedge.toml`` only in its options line
(``options = "num_threads=1 acct"``)::

    signoff sim build/hb/profile.toml false_flags --corner tt --out build/hb/prof

The same deck was then run again in its own folder with the run's ``.spiceinit``, alone beside
one other simulation (``ngspice -b run.sp``). It gave the same counts and figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
   * - Simulated time
     - 2.45 us (reset, calibration, 100 cycles)
   * - Circuit equations
     - 2783
   * - Time points (accepted, rejected)
     - 36,025 (32,882, 3,143)
   * - Newton iterations
     - 132,254, 4.0 a time point
   * - Total analysis time
     - 192.9 s, 79 s per simulated microsecond
   * - Device load
     - 132.4 s (69 %)
   * - Matrix factor
     - 30.6 s (16 %)
   * - Matrix solve
     - 12.3 s (6 %)
   * - Truncation error
     - 6.0 s (3 %)
   * - Netlist reading and expansion
     - 1.8 s

Loading the BSIM4 devices dominates. The mean step is 68 ps against the 100 ps maximum, so a
larger maximum step would save little, and the step is set by the register's edges. The same
deck gave 268 s of analysis time with six simulations running at once, for the same counts.

The profile was taken with a 2.5-cycle trial hold, when busy fell 133 cycles after reset. The
hold is now 18.5 cycles and busy falls after 245 cycles, so every deck that calibrates simulates
1.12 us more before its own window (false_flags 3.57 us, latency 2.74 us, bulk_200k 2.64 us) and
the function bench, which calibrates twice, 2.24 us more (7.32 us). At the profiled rate of 79 s
per simulated microsecond that adds about 88 s to each false_flags run. No run of the longer decks
was profiled.

Cost of the logic and its bridges
---------------------------------

In a copy of the deck the d_cosim instance and its bridges were replaced by sources that hold
the codes at the calibrated values (12 and 9) and pulse each CLR once every 21 cycles, with the
kit buffers and flag loads kept. busy and the alerts were held low, so that run has no figures.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points (rejected)
     - Iterations
     - Analysis time
   * - With the logic
     - 36,025 (3,143)
     - 132,254
     - 192.9 s
   * - Outputs held by sources
     - 28,590 (44)
     - 103,765
     - 143.1 s

The logic and its bridges add 7,400 time points (26 %) and 28,500 iterations (27 %), and
nearly every rejected step (3,143 against 44). The held run saves about 50 s of the 193 s. It
does not change the codes during calibration, which accounts for a few of the saved points at
most.

The rejected steps do not come from the timing of the input bridges' events. The present
false_flags deck (3.57 us, tt, sample 1, run with ``acct`` and the run's ``.spiceinit`` as
``ngspice -b run.sp`` in a copy of its folder from ``signoff sim`` on revision ca715e8) was run
as it is and with the input bridge's delays raised from 50 to 200 ps and the d_cosim delay
lowered from 300 to 150 ps, which keeps the outputs' timing and puts every input event at least
two maximum steps after the crossing that causes it:

.. list-table::
   :header-rows: 1

   * - Input bridge delay
     - Time points (rejected)
     - Iterations
     - Analysis time
   * - 50 ps (as configured)
     - 51,917 (4,178)
     - 189,691
     - 453.6 s
   * - 200 ps
     - 51,930 (4,185)
     - 189,736
     - 480.5 s

Both gave the same codes (10 and 9) and every measure of the deck within 0.1 uV, with two other
simulations running beside them. The delays stay as configured, and the cause of the rejected
steps is not found.

Start-up in the function bench
------------------------------

The function bench starts from a 1 us supply ramp and simulates 4.48 us. At tt it took 13.6 CPU
minutes (``signoff sim signoff/ebedge.toml function --corner tt``, with one other simulation
beside it). The same deck cut at 1.1 us, which holds the ramp with the clock stopped and the
release of reset, took about 7 minutes with 18,600 time points, so the ramp costs more than a
microsecond of clocked operation. Near a supply of 0.9 V nbulk and pbulk move by several
millivolts within a nanosecond, which keeps the step near 54 ps. The cut deck under gear was
slower still (more than 8 minutes), so the method does not help there.

Shared calibration of the command benches
-----------------------------------------

The command benches sensitivity, calibration and model each start from the calibration deck
(``benches/calibrate.sp``, 2.62 us of the whole circuit from reset), with the same cells, header
and start-up file at a given corner. At tt the calibration took 6.5 minutes of the model bench's
11 on revision ca715e8 and about 6.5 of the calibration bench's 10.5 on revision 66ee05f
(``signoff sim signoff/ebedge.toml BENCH --corner tt``), each with two or three other simulations
running.
The first of these benches to reach the deck now leaves its output beside ``spec/`` in the
sign-off run's output folder, keyed by a digest of the deck with the header, the netlist, the
logic image and the start-up file read in, and the other benches of that corner read it there
(``rig.shared_run``); each bench's folder keeps the deck, its log and, where it read the output,
a ``calibrate.from`` naming the folder that ran it. A bench that finds no output runs the deck
itself, so the saving depends on the order in which signoff starts the benches. In the
clean-clone sign-off run of revision a2c9e1d signoff started the sensitivity bench first at every
corner, and the calibration and model benches read its calibration at all five, each taking 2 to
3 minutes against 7 to 9 in the run of 66ee05f, where the digest still held the netlist's first
line, which names the bench; both runs gave the same figures. A planted fault runs in a copy of
the project with an output folder of its own, so the model bench there runs its own calibration.

Simulation rate and load
------------------------

The rate of a whole-circuit run depends on the machine's load and varies from run to run. On
revision ca715e8 the five samples of false_flags at tt (``signoff sim signoff/ebedge.toml
false_flags --corner tt``, five simulations at once) took 2,692 s of user time for five runs of
3.57 us, 151 CPU s per simulated microsecond with deck reading and the logic's Icarus process
included, and the two bridge runs above, three simulations at once, 454 and 481 s of analysis
time, 127 and 135 CPU s per microsecond. The profile above gave 79 with one other simulation.
With eight simulations going, ngspice's analysis time of false_flags at tt, sample 1, gave 95 CPU
s per microsecond in the clean-clone sign-off run of revision 66ee05f, which began half an hour
after those runs, 78 in that of a2c9e1d, and 258 in an earlier clean-clone run on this machine.
The rate under full load thus moves by a factor of about three between runs, more than it moves
with the number of simulations running.

Simulator settings
------------------

Strike deck (sensitivity bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strike deck had a 20 ps maximum step under the trapezoidal rule. The figure compared is the
detected I0 of an NMOS-drain strike on a_466_413 with the clock high (codes 10 and 9), found by
the bench's own search, whose resolution is 0.8 % of the octave it starts from. These were
development runs of the strike deck outside signoff, with the run's header and netlist but
without its ``.spiceinit``; the later signoff run of the bench gave the same 440.6 uA.

.. list-table::
   :header-rows: 1

   * - Method
     - Maximum step
     - Detected I0 (uA)
     - Analysis time a run
   * - trapezoidal
     - 5 ps
     - 496.9 to 500.0
     - 12.5 s
   * - trapezoidal
     - 20 ps
     - 446.9 to 450.0
     - 4.2 s
   * - trapezoidal
     - 50 ps
     - 434.4 to 437.5
     - 1.8 s
   * - trapezoidal
     - 100 ps
     - 471.9 to 475.0
     - 1.4 s
   * - gear
     - 5 ps
     - 437.5 to 440.6
     - 29.4 s
   * - gear
     - 20 ps
     - 437.5 to 440.6
     - 9.6 s
   * - gear
     - 100 ps
     - 437.5 to 440.6
     - 3.6 s

Under the trapezoidal rule the N-sensor's idle decision node comes to rest at a level set by the
step (see the failure note on strikes and the time step), so no step is right. Under gear the
figure is the same from 5 to 100 ps. The strike deck now runs under gear with a 100 ps maximum
step, which gives the right figure and takes 3.6 s a run of the 16 ns deck against 4.2 s under
the old setting. The flip I0 of
the same node was 787.5 to 790.6 uA under the trapezoidal rule at both 20 and 100 ps and 796.9
uA in the signoff run under gear.

Loaded strike deck
~~~~~~~~~~~~~~~~~~

A strike run in batch mode spends more time reading the deck than simulating it. With
``rusage all`` in a control block, one strike deck of the sensitivity bench's tt run gave 5.2 s
of subcircuit and parameter expansion (the kit's model wrappers of every device) against 2.5 s of
analysis, 8.5 s in all on an idle machine. The bench therefore loads the deck once into the ngspice
library for each held state of the register and runs it again with other strike currents, which
are the gains of transconductances on one unit double-exponential, so that each further run
costs only its analysis. The library does not read the start-up file that signoff names in
``SPICE_USERINIT_DIR``, so the bench gives its commands first.

In the clean-clone sign-off run of revision a2c9e1d, with eight simulations going, the bench
took 5.1 minutes at tt in its calibration and 7.0 minutes for 208 strike runs, 2.0 s a run. The
half-swing searches now place each run where a line through the bracket's two node extremes
crosses VDD/2, which brought the count down from 245. Every detected, flip and
half-swing I0 and all four ratios came out the same as in an earlier clean-clone sign-off run at
tt whose bench ran each strike deck in batch mode (a revision that did not land, its run stopped
before the end), except the half-swing I0 of the clock-edge case, now 468.75 uA, the grid point
below the earlier 469.29 uA. A development run of the same cases without the start-up file found
the N detection at a_891_413 and a_466_413 one grid step higher (518.75 against 515.625 uA): at
515.625 uA the latch decides 3.6 ns after the strike, and the start-up file's settings tip it.

Whole-circuit deck (false_flags)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each setting was added to the profiled deck and run with the run's ``.spiceinit``. The codes and
the flag count must not change at all. The excursions are the largest and smallest bulk levels
over 100 cycles, sampled at the time points, and are held to 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Setting
     - code_n, code_p
     - false_flags
     - Excursions (mV)
     - Time points (rejected)
     - Factor and solve
   * - as configured (SPARSE 1.3, trapezoidal)
     - 12, 9
     - 0
     - 38.81, 45.10
     - 36,025 (3,143)
     - 42.9 s
   * - ``klu``
     - 13, 9
     - 0
     - 38.72, 45.08
     - 36,060 (3,148)
     - 24.6 s
   * - ``method=gear``
     - 12, 9
     - 0
     - 37.98, 45.18
     - 43,146 (5,246)
     - 44.9 s

KLU saves about 18 s of factor and solve time in a 190 s run, but it moved code_n from 12 to 13,
so it is not taken. Gear kept the codes but moved the N excursion by 0.8 mV and took 20 % more
time points, so it is not taken either. No setting in ``signoff/ebedge.toml`` or in the
whole-circuit decks was changed.

Commands
--------

Each variant is the profiled ``run.sp`` in a copy of its run folder, beside the folder's
``cells.spice``, the link to the logic image and the run's ``.spiceinit``, run as
``ngspice -b run.sp``. The ``klu`` and ``method=gear`` variants append the setting to the deck's
``.option`` line. The held variant deletes the ``ain``, ``acal`` and ``aout`` instances and their
models from ``ebedge_interface`` and drives ``dn0_a`` to ``dp4_a``, ``clr_n_a``, ``clr_p_a``,
``alert_n``, ``alert_p``, ``busy`` and ``fail`` from voltage sources. The strike-deck variants
set the method and the maximum step in the control block and the deck of the sensitivity bench.
The bench itself was then run as::

    signoff sim signoff/ebedge.toml sensitivity --corner tt --out build/hb/sensitivity
