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
