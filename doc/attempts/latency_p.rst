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
