Attempts at latency_p
=====================

The latency_p row (PMOS-drain strike of 350 uA, tf 30 ps, through 2 kohm, flag within
1.5 ns) is missed by the P-sensor. Each attempt is recorded here with what was measured.

First attempt: the first cut
----------------------------

The first cut puts the common-gate PMOS's drain through a PMOS cascode and a
diode-connected level shift onto the decision node, which an NMOS-cascoded 1 uA load
pulls down, and a PMOS trip device with its source on the bulk node compares the
shifted node with the bulk. The path idles in its linear region. At tt, code 9, the
strike moves the bulk node by 26 to 29 mV and FLAG does not rise within 20 ns. A
strike of 2.5 mA is flagged after 2.35 ns. The cause is recorded in the failure note
on the slow P-sensor decision node. Schematic figures with extracted kit cells, from
development decks at tt, and from the latency bench of this repository at tt.

Second attempt: a common-gate path in saturation
------------------------------------------------

The common-gate comparator was rebuilt so that it idles in saturation. The
common-gate device now has the same size as the replica (w = 4 um, l = 0.5 um, weak
inversion) and drives the decision node directly. The node is held by one NMOS load
of about 6 uA and a minimum NMOS clamp diode, which takes the excess current. A trip
NMOS of twice the clamp width compares the mirrored excess with a 4 uA PMOS source,
and a skewed inverter follows. The PMOS cascode, the shift diode and the NMOS cascode
bias were removed. The base current was raised to 16 units so that one code step is
about 1.5 mV.

The strike of 350 uA (tf 30 ps, through 2 kohm) is now flagged at the calibrated
code at tt and ss_cold, where the first cut never flagged it. It is still too slow,
and at the other three corners the calibrated code lies above the codes that flag it.

========  ==========  =============  ==================  ===============
Corner    Calibrated  Latency (ns)   Idle offset, code   Supply, code 16
          code                       0 / 16 (mV)         (uA)
========  ==========  =============  ==================  ===============
tt        3           3.59           17.7 / 35.4         18.6
ss_cold   3           2.90           12.7 / 25.3         17.9
ss_hot    2           not flagged    n/a / 40.3          18.7
ff_cold   2           not flagged    n/a / 32.6          18.3
ff_hot    5           not flagged    24.6 / 49.0         19.8
========  ==========  =============  ==================  ===============

At tt the detection ratio is 0.40 (detected from 834 uA, flip from 2094 uA at
tf 15 ps). The idle offset reaches 54 mV at code 31 at tt, because the idle current
of the common-gate device now grows with the code. Code 0 no longer flags idle at
ff_cold. At ss_cold the comparator settles to its quiet state between 80 and 100 ns after
power-up, so a clear that comes earlier leaves FLAG set.

A short-channel replica (l = 0.15 um) gave 2.45 ns at tt but flagged idle at every
code at ss_cold, because drain-induced barrier lowering set the current ratio.
Coupling the replica gate to BULK, to filter register edges, narrowed the range of
codes that flag the strike and was dropped. More return lines cut the idle offset
at code 31 but also cut the strike dip from 30 mV to 25 mV, and code 0 stopped
flagging idle.

The response to a dip of about 30 mV lasting 1 ns is limited by a few microamperes
charging the decision and trip nodes, and the calibrated code leaves only a few
millivolts of overdrive. A faster design needs more current in the decision path or
a regenerative stage that is released by CLR.

All figures are schematic figures with extracted kit cells, from development decks
(strike latency, 16-cycle calibration, detection and flip bisections, idle state and
start-up) that are not kept in the repository. The netlist of this attempt was not
adopted, because it breaks the idle offset at code 31 and at ff_hot and the code-0
flag at ff_cold, which the first cut meets.

Third attempt: a folded comparator with a fast common-gate line
---------------------------------------------------------------

The third P-sensor folds the common-gate current into NMOS, so that the current that holds the
bulk node and the current that slews the decision node are set apart. One common-gate line
(pfet_01v8, w=4 l=0.25, body on VDD) has its source on the bulk node and its gate on a four-line
replica, which carries 3 uA of base current plus the DAC. Three return lines on the replica gate
feed the common-gate current back into the bulk node in their linear region. The common-gate
drain drives an NMOS diode, mirrored with a gain of 7 through a cascode onto the decision node,
which a 5 uA PMOS load pulls up through a cascode with its gate on VSS. An lvt follower clamps the
decision node about 0.12 V below the trip point while the mirrored current exceeds the load, and
an lvt trip device of w=1.26 against 0.5 uA drives the set input of the same latch as before.

::

    VDD ──┬───────────┬────────────────────┬──────────────┐
        replica     return x3           load 5 uA      clamp bias
        (diode, vg)   │ gate vg            │              │
          │          BULK ── sink        cascode (VSS)  lvt diodes ─ vclamp
         DAC +        │                    │              │
         3 uA base   common-gate (vg)      ├── decision ──┴─ lvt follower
                      │                    │      │
                     fold (NMOS diode)    cascode (vclamp)  trip (lvt) ── latch ── FLAG
                      └──── mirror x7 ─────┘

The common-gate line is short and small because a gate of several square micrometres fed the
bulk voltage's derivative into the fold node (see the failure note on common-gate charge fed
through to the fold node). The bulk node now sees only about 100 uS at idle, so a strike holds it
for a few nanoseconds while the switching spikes stay near 100 ps wide.

The figures below are schematic figures with extracted kit cells, at tt. The operating-point
figures come from a development deck that holds the P-sensor alone with 200 fF on its bulk node,
and the strike and count figures from development decks with the protected register.

==============================  ==========  ==========  ==========  ==========
Figure                          code 0      code 8      code 16     code 31
==============================  ==========  ==========  ==========  ==========
Idle offset (mV)                16.4        17.1        17.8        18.9
Common-gate current (uA)        0.63        1.01        1.38        2.04
DC threshold on the bulk (mV)   -19.2       4.3         19.7        39.8
P-sensor supply (uA)            9.9         14.1        18.0        25.5
==============================  ==========  ==========  ==========  ==========

The supply figure includes the 1 uA bias current. In the strike deck the latency strike (350 uA,
tf 30 ps, 2 kohm) is flagged after 1.09 ns at code 7 and 1.51 ns at code 9.

The latency bench at tt (`signoff sim signoff/ebedge.toml latency --corner tt`) calibrates the
P-sensor to code 18, and flag_p does not rise within 39.8 ns of the strike. The calibration bench
at tt gives code 18 as well and counts no flag over 100 cycles at code 17 or at code 16, so
cal_code_quiet is met and cal_code_below is missed. The calibration trial at code 16 therefore
saw a flag that 100 cycles at a settled code do not show. Code 16 is the first trial after reset,
so the likely cause is a comparator that has not recovered from the idle flag of the code applied
before it when CLR rises 2.5 cycles later. This was not yet confirmed with a saved waveform. The
false_flags, sensitivity, path_delay, supply and function benches were not run on this netlist,
and no corner other than tt was simulated.

A 4 fF MOS capacitor on the fold node, added to filter the switching spikes further, left the
calibrated code at 18 and the latency row unflagged in the same latency bench at tt, and was not
kept.

The netlist of this attempt was not adopted, because it meets no row that the first cut misses
and its calibration lands on a code at which the latency strike is not flagged. The P-sensor of
the design stays the first cut.

A development copy of the calibration deck at tt, with the comparator's nodes saved, later showed
the cause of the code-16 flag. The
step from code 31 to code 16 pulled the IBIAS line down through the DAC units that were switched
off, the replica gate overshot, and the comparator tripped 8 ns after the step and stayed tripped
when CLR rose. The failure note on DAC switches that kick the bias line gives the figures. The
fourth attempt removes that cause.

Fourth attempt: a steered DAC and a doubled fold
------------------------------------------------

The fourth P-sensor keeps the folded comparator of the third attempt and changes four things.
The DAC steers each unit either into the replica or, through a second switch on the inverted bit,
into VDD, so that a code step leaves the IBIAS line alone. A second common-gate line and three more
return lines double the current that the fold node carries, which doubles its transconductance,
while the fold diode and the seven mirror lines stay, so the fold node's capacitance hardly grows.
The decision load is doubled to 10 uA, which keeps the threshold at each code where it was and
doubles the current that slews the decision node. The clamp follower is widened to w=0.84, which
raises the decision node's resting level towards the trip point, and two lvt diodes catch the
decision node near 1.45 V at a code that flags at idle, so the load does not stay in its linear
region.

=====================  =============================  =========================================
Block                  Third attempt                  Fourth attempt
=====================  =============================  =========================================
DAC unit when off      switched off, drain at VSS     steered into VDD, drain near 1 V
Common-gate lines      1 (w=4 l=0.25)                 2
Return lines           3                              6
Fold mirror            1 diode, 7 lines, gain 7       unchanged
Decision load          5 uA                           10 uA
Clamp follower         w=0.42                         w=0.84
Decision node catch    none                           two lvt diodes in series
=====================  =============================  =========================================

Figures at tt
~~~~~~~~~~~~~

The figures below are schematic figures of the P-sensor, with the N-sensor from its drawn layout
and the kit cells from their extracted layouts. Rows name the sign-off bench that made them
(`signoff sim signoff/ebedge.toml BENCH --corner tt`) or a development deck, which is not kept in
the repository.

================================  ===============================  ============================
Figure                            Value                            Run
================================  ===============================  ============================
Calibrated code, P                12                               latency and calibration
Calibrated code, N                9                                same
Flags over 100 cycles, code 11    0                                calibration
Flags over 100 cycles, code 10    13                               calibration
latency_p                         1.35 ns                          latency
detect_ratio_p                    0.57 (worst at a466)             sensitivity
path_delay                        0.59 %                           path_delay
Idle pbulk offset, code 16 / 31   17.6 / 18.7 mV                   path_delay
Idle pbulk offset, code 0         16.2 mV                          development copy of path_delay
Supply of the pair, code 16       49.3 uA                          supply
false_flags (5 samples)           0 in every sample                false_flags (-j 2)
================================  ===============================  ============================

The supply row covers the pair, and the P-sensor's own share was not measured separately. The count-based code agrees with calibration. A development count deck with the register counting
at a settled code counts no flag over 102 cycles at code 11 and flags in 4 of 32 cycles at code
10, so the lowest quiet code is 11 and the code with one code of margin is 12. A development strike
deck at code 12 (350 uA, tf 30 ps, 2 kohm) gives 1.37 ns, close to the latency bench.

The sensitivity bench strikes each case at tf 15 ps:

=========================  ==================  ==============  =====
Struck node                Detected I0 (uA)    Flip I0 (uA)    Ratio
=========================  ==================  ==============  =====
slave a1059, clock low     547                 2175            0.25
slave a891, clock low      550                 1013            0.54
master a466, clock high    550                 963             0.57
master a634, clock high    550                 2150            0.26
xor2_1 output d3           550                 1263            0.44
=========================  ==================  ==============  =====

Settling after a code step
~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle time is taken from a development deck in which the register counts, CLR rises at every
falling clock edge, and the code steps on a rising edge. It is the time from the step to the last
moment the trip node is below half the supply.

==================  ====================  =====================  ==============
Step                Third attempt         Fourth attempt         Corner
==================  ====================  =====================  ==============
31 to 16            no trip (8 ns and     no trip                tt
                    held past CLR in the
                    calibration deck)
0 to 16             10.4 ns               15.7 ns                tt
0 to 11             not run               48.1 ns                tt
==================  ====================  =====================  ==============

Code 0 flags at idle and code 11 is the lowest quiet code at tt. The step into code 11 is slow
because at the lowest quiet code the mirror exceeds the load by little. The decision node comes
down in about 15 ns, but the trip device then stays partly on and the trip node rises towards
1.7 V on its 0.5 uA load over another 30 ns. A trial at the lowest quiet code that follows a
flagging code can therefore be judged flagged, which moves calibration up by one code.
The 20 ns target is met for the 31 to 16 step and missed for the step into the lowest quiet code.

Other corners
~~~~~~~~~~~~~

The latency bench was run at two more corners on this netlist
(`signoff sim signoff/ebedge.toml latency --corner CORNER -j 1`). Calibration and the other rows
were not run there, and ff_cold and ff_hot were not simulated.

========  ==========  ==========
Corner    Code, P     latency_p
========  ==========  ==========
tt        12          1.35 ns
ss_hot    18          9.31 ns
ss_cold   18          1.90 ns
========  ==========  ==========

At both corners the strike is flagged late at the calibrated code.

Mismatch
~~~~~~~~

The false_flags bench draws device mismatch, and its five samples at tt calibrate the P-sensor to
codes 31, 27, 1, 1 and 23, against 12 without mismatch. The same bench on the first cut
(`signoff sim signoff/ebedge.toml false_flags --corner tt -j 2`, schematic P-sensor) gives codes
9, 10, 9, 9 and 9. Development decks with the same seeds
show the cause. The fold mirror's ratio, 4.9 without mismatch at code 16, came out at 2.9, 3.3 and
6.4 in samples 1 to 3, while the common-gate current stayed between 2.5 and 2.9 uA. The fold
diode is one device of w=0.42 l=0.25, so its threshold mismatch moves the ratio by tens of percent,
which is more than the DAC's range can take up. At the code that calibration gave, the strike deck
(350 uA, tf 30 ps, 2 kohm) flags after 0.89 ns in sample 1 (code 31) and 1.01 ns in sample 2
(code 27), but after 2.54 ns in sample 3 (code 1) and not at all in sample 4 (code 1). Sample 1
also ends at the top of the range, where the logic raises fail. Larger fold devices would match
better but load the fold node, which sets the latency.

Adoption
~~~~~~~~

The netlist of this attempt is not adopted. At tt without mismatch it meets every row that the
first cut meets (cal_code_quiet, false_flags, path_delay, supply and the idle offsets at codes 0 and
31) and latency_p and detect_ratio_p as well, but the pair's supply of 49.3 uA leaves 0.7 uA of
margin, ss_hot and ss_cold miss latency_p, and the fold mirror's mismatch takes calibration to the
ends of the DAC range in three of five samples, in two of which the strike is flagged late or not
at all.
The P-sensor of the design stays the first cut. The steered DAC and the decision node catch do not
depend on the fold and can be carried into a later P-sensor.
