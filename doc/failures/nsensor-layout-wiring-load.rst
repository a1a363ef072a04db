Wiring load of the first drawn N-sensor
=======================================

The first layout routes every net on horizontal metal1 tracks in the
channels between device rows, with metal2 stubs down from the devices and
metal2 spines in a side channel between rows. Extracted with
``signoff extract signoff/nsensor.toml ebedge_nsensor``, it put 31 fF of
wiring on the decision node x, 30 fF on BULK and 32 fF on the latch node f.
On the block_latency bench at tt with code 10 the schematic N-sensor flags
in 0.85 ns, and the extracted one never flags.

Minimum-width wires with pads only at the vias, a shared track wherever two
adjacent rows need the same net, the decision-node devices grouped beside
the latch rows, and the inner spines and nearest tracks given to x, y, s,
BULK, f, h, fb and rst_b brought the wiring down to 11.5 fF on x, 20 fF on
BULK and 15 fF on f. The extracted N-sensor still did not flag at code 10,
because x, s and the latch nets still ran in two or more channels joined by
spines beside the rows.

Fix
---

The decision path and the latch are now drawn in two facing rows. The
cascode, clamp, trip device, latch, flag driver and clear-pulse former NMOS
share the comparator's row, with the cascode next to the comparator lines,
and each PMOS sits in the row above its NMOS partner. The NMOS strips are
contacted from the top and the PMOS strips from the bottom, so every net of
the decision path lies on one track of the channel between the two rows and
needs no spine. The gates of each pair are joined in poly across that
channel. Nets of disjoint extent share a track there, and the tracks beside
s and BULK are left empty. The decision node and BULK rise to the first
track in metal1 from devices drawn without a top gate contact, and strips of
1 um and more carry metal1 only at the end where their stub leaves. The
area fell from 7,777 to 6,287 um2, with DRC clean in both decks and LVS
matching (``signoff run signoff/nsensor.toml``).

The wiring below comes from ``signoff extract signoff/nsensor.toml
ebedge_nsensor`` on each layout.

======  ===================  ===============
Net     Channel tracks (fF)  Local rows (fF)
======  ===================  ===============
x       11.5                 4.34
y       9.4                  2.50
s       13.0                 6.36
f       14.7                 4.59
h       15.4                 4.42
fb      11.7                 2.89
rst_b   15.9                 3.66
BULK    20.3                 9.74
======  ===================  ===============

Remaining load
--------------

The decision node's budget is 5 fF for the whole node, devices included,
so with 4.34 fF of wiring the node is still over it. Most of what is left is the strips of the clamp and
cascode devices, the metal1 track along them, and the poly to xi2p and the
stub of xpc, both of which cross the full height of the channel. The
comparator drain s runs on a track of about 19 um, because the comparator
lines are spread along the interleaved row.

The latency, function and calibration benches of the whole circuit were run
one at a time with ``signoff sim CONFIG BENCH --corner tt``, once with CONFIG
a configuration whose N-sensor entry takes this layout with
``parasitics = "c"`` (as ``signoff/ebedge.toml`` now does), and once with
the schematic N-sensor. The function bench of those runs started from the
operating point, before it gained its supply ramp.

=====================================  =========  =========
Figure at tt                           Schematic  Extracted
=====================================  =========  =========
latency: code_n, code_p                10, 9      9, 9
latency: latency_n_ns                  0.91       1.69
latency: latency_p_ns                  39.8       39.8
latency: local_well_peak_v             0.215      0.214
function: function_tt                  1          1
function: steps held                   11         11
function: code_n first and last        10, 10     9, 9
function: code_p first and last        9, 9       9, 9
function: flag_n_cleared (us)          3.44       2.72
calibration: code_n, code_p            10, 9      9, 9
calibration: calibration_ns            1355.4     1355.4
calibration: cal_fail                  0          0
calibration: flags_below_n             25         100
calibration: flags_below_p             100        100
calibration: code_below_flagged        1          1
=====================================  =========  =========

A latency_p_ns of 39.8 means that flag_p did not rise in the bench window,
with either N-sensor. On the block_latency bench (code 16,
``signoff run signoff/nsensor.toml``, extracted N-sensor) FLAG does not rise
at tt or ss_cold and rises 1.14 ns after the strike at ff_hot.
