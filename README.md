# ebedge-sentry

ebedge-sentry is a pair of bulk built-in current sensors on SKY130 that flag single-event
strikes in the protected logic of a space-grade processor, so that its pipeline can replay the
instruction. The N-sensor holds the body ties of the protected NMOS, whose p-well sits in deep
n-well. The P-sensor holds the n-well and deep n-well ties of the protected PMOS. A strike drives
its collected charge through the struck drain junction into the well and from there through the
body ties into the sensor. Each sensor holds its bulk node with a diode-connected sink, compares
the bulk excursion with a threshold set by a 5-bit current DAC in a common-gate current
comparator, and holds the flag in a set-dominant SR latch. SystemVerilog logic calibrates both
thresholds after reset and whenever the host pulses `recal`, by searching the lowest code that
raises no flag while the protected logic switches and adding one code of margin.

```
            clk  rst_n  recal  host_clear
              |    |      |       |
          +---v----v------v-------v------------------------------+
          |  ebedge_cal: one search per sensor, flag synchronisers, |
          |  sticky alerts                                          |
          +--+--code_n[4:0] clr_n--------code_p[4:0] clr_p--+-----+
             |                 ^ flag_n        ^ flag_p     |   alert_n alert_p busy fail
   +---------v---------+       |   +-----------v----------+ |
   | ebedge_nsensor    |-------+   | ebedge_psensor       |-+
   | sink, comparator, |           | sink, comparator,    |
   | DAC, latch        |           | DAC, latch           |
   +---------^---------+           +----------^-----------+
             | nbulk (p-well ties)            | pbulk (n-well and deep n-well ties)
   +---------+--------------------------------+-----------+
   |  protected logic: 4-bit counter in sky130_fd_sc_hd    |
   +-------------------------------------------------------+
```

## Operation

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | 100 MHz clock of the protected logic |
| `rst_n` | in | asynchronous reset, active low, released through a two-flop synchroniser |
| `recal` | in | a rising edge starts a new calibration |
| `host_clear` | in | a rising edge clears a pending alert and its latch; ignored while `busy` |
| `alert_n`, `alert_p` | out | sticky strike alerts of the N- and P-sensor |
| `busy` | out | high while calibrating |
| `fail` | out | a threshold saturated at code 31 |

After `rst_n` rises, both thresholds are calibrated in parallel. Each of six trial slots lasts 37
cycles. A trial applies its code on a rising clock edge with `CLR` low, raises `CLR` on the
falling edge 18.5 cycles later, and then judges the flag over the next 16 register transitions.
The hold lets a comparator that leaves a code flagging at idle release its set before the clear,
because the set-dominant latch ignores a clear while the set is still asserted. Five trials find
the largest flagged code by successive approximation, and the sixth tries code 0 when the first
five were quiet or otherwise settles the final code, the lowest quiet code plus one. The final
code gets the same hold before its clear. Calibration therefore always takes the same time:
`busy` falls exactly 245 cycles after `rst_n` rises and 248 cycles after `recal` rises (2.45 us
and 2.48 us at 100 MHz), and the benches take their windows from these counts. This is longer
than the architecture's calibration budget of 1.31 us, which assumed a 2.5-cycle hold.

After a supply ramp of 1 us or longer from 0 V, with both bias currents following the supply,
`rst_n` must stay low for at least 600 ns after the supply reaches its final value. That is what
the function bench shows: it ramps in 1 us, releases reset 630 ns later and checks that the first
calibration gives the same codes as a recalibration later in the run. The N-sensor's cascode
bias is still short of its settled level at that release; the rule rests on the codes. After a
faster ramp the first calibration can end at a higher N code, because the N-sensor's bias is
still settling when trial 0 is judged, so the host pulses `recal` once the bias has settled.

In monitoring, a flag that reaches the logic through its synchroniser raises the sensor's alert,
which stays high through any `recal` until `host_clear`. A code holds at the die temperature and
supply of its calibration. Both move the codes (at tt the N code is 9 at 27 C and 11 at 125 C,
the P code 9 at 27 C and 12 at -40 C: datasheet, Threshold against temperature, from `make
temp-sweep` on revision 6967390, N-sensor from its extracted layout), and a
code below the lowest quiet code of the present temperature and supply flags the protected
logic's own switching. The host must pulse `recal` after the die temperature or the supply has
moved. A strike during calibration can only raise the chosen code. Nothing reports it, so the
host should also pulse `recal` periodically to bound how long a raised threshold stays.

## Results

The figures below come from the `.ci/run` of revision 66ee05f in a fresh clone, and that of
revision a2c9e1d gave the same. Every row that these runs and the clean-clone run of revision
06c059d all have gave the same figures; the half-swing rows are new since 06c059d. The N-sensor is simulated from its extracted layout, the
P-sensor from its SPICE netlist, and the sky130_fd_sc_hd cells from their extracted layouts.
model_agreement compares the Verilog-A model, fitted at each corner, with those transistors.
A range gives the least and greatest of the five mismatch samples. "no flag" means that the
flag had not risen when the run ended, and the bench window is the row's figure.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt | at least 1 | 1 | | | | |
| function_corners | at least 1 | 1 | 1 | 0 | 1 | 1 |
| detect_ratio_n | at most 0.8 | 0.77 | 1.76 | 3.67 | 0.59 | 0.67 |
| detect_ratio_p | at most 0.8 | 3.32 | 4.41 | 1.80 | 0.96 | 2.71 |
| half_swing_ratio_n | at most 1 | 1.13 | 2.92 | 6.64 | 0.77 | 0.88 |
| half_swing_ratio_p | at most 1 | 4.34 | 6.40 | 2.45 | 1.14 | 3.48 |
| false_flags (5 samples) | at most 0 | 0 | 0 | 0 to 1 | 0 | 0 |
| latency_n | at most 1.5 ns | 1.59 | no flag | no flag | 0.97 | 1.20 |
| latency_p | at most 1.5 ns | no flag | no flag | no flag | no flag | no flag |
| path_delay | at most 3 % | 0.62 | 0.83 | 1.18 | 0.42 | 0.32 |
| cal_code_quiet | at most 0 | 0 | 0 | 0 | 0 | 0 |
| cal_code_below | at least 1 | 1 | 1 | 1 | 0 | 1 |
| supply_current | at most 50 uA | 31.1 | | | | |
| model_agreement | at most 10 % | 2.7 | 2.7 | 3.0 | 1.6 | 2.7 |
| bulk_200k (stretch) | at least 1 | 0 | 0 | 0 | 0 | 0 |
| logic_bench | at most 0 | 0 | | | | |
| logic_reset | at most 0 | 0 | | | | |
| flow_setup | at least 0 ns | 0.567 | | | | |
| flow_hold | at least 0 ns | 0.117 | | | | |
| flow_route | at most 0 | 0 | | | | |

The flow rows are the worse of the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a 5 % derate, on the routed logic (design note Logic flow). The function
bench at ss_cold fails one check: the 500 uA, tf 30 ps NMOS-drain strike raises no alert at
code 16, as latency_n finds no flag there.

In the same run calibration gave codes 9, 9, 16, 11 and 16 (N) and 9, 7, 16, 10 and 5 (P) at tt,
ss_hot, ss_cold, ff_cold and ff_hot. The sensitivity bench strikes twelve cases, and the worst
case of the N side is the xor2_1 output d3 or the slave node a_891_413, that of the P side the
master node a_466_413 at every corner. The path_delay bench runs at code 16 and again at code 31
and judges the worse delay change. At tt it gives idle bulk offsets of 19 mV (nbulk) and 23 mV
(pbulk) at both codes (`signoff sim` at tt on revision 077d7a3).

On each latch-node case the sensitivity bench also finds the least I0 that takes the struck node
past VDD/2 at any time, and the half_swing_ratio rows hold each side's worst detected I0 over it.
At tt a strike that takes a latch node past VDD/2 can go unflagged. a_466_413 passes VDD/2 from
456 uA and recovers, while the N-sensor at code 9 flags only from 516 uA, so half_swing_ratio_n is
1.13 there even though detect_ratio_n, which counts a latch node only when it ends flipped, is
met. The cause and three attempts at a mend, none adopted, are in the design note Attempts at
half_swing_ratio_n.


## Layout

The N-sensor is drawn by `layout/ebedge_nsensor.tcl`, which places the kit's Magic device
generators one device to a subcell and wires them on fixed tracks. Devices sit in rows, NMOS in
their own p-well and PMOS above them in n-well, all inside a deep n-well with an n-well ring tied
to VDD, so the sensor's VSS never touches the substrate. Every row has substrate taps at its ends
and at most 13 um apart. The 31 DAC units share a 4 by 8 array with one dummy, point-symmetric
about its centre, with the four bias diode units in the centre column and dummy units at both ends
of every row. The replica, comparator and return lines are interleaved in one row between two
dummies. Dummies have every terminal on one net, so LVS drops them.

The decision path and the latch are drawn in two facing rows. The cascode, clamp, trip device,
latch, flag driver and clear-pulse former NMOS share the comparator's row, and each PMOS sits in
the row above its NMOS partner. Strips of the lower row are contacted from the top and those of
the upper row from the bottom, so every net of the decision path (x, y, s, f, h, fb and rst_b)
lies on one metal1 track in the channel between the two rows and needs no spine. The gates of
each NMOS and PMOS pair are joined in poly across that channel, with a poly contact on the gate
net's track. In that channel nets of disjoint extent share a track, and the tracks beside s and
BULK are left empty. The decision node and BULK rise to the first track in metal1, from devices
drawn without a top gate contact (the sink keeps its top contact, tied to its drain). Strips of
1 um and more carry metal1 only at the end where their stub leaves.

Bias and supply nets run on metal1 tracks in the other channels, reached by metal2 stubs, and
nets that span rows are joined by metal2 spines beside the rows. A port that lies on one track is
labelled on that metal1 track (BULK, D0 to D4, CLR and FLAG), and IBIAS, VDD and VSS on their
spines. `doc/nsensor_layout.png` is drawn from the GDS by `layout/plot.py` (`make layout-plot`).

| Figure | Value | Run |
|---|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 | `signoff run signoff/nsensor.toml` |
| LVS | match | same |
| Area | 6,287 um2 | same |
| Wiring on x, s, f, BULK | 4.34, 6.36, 4.59, 9.74 fF | `signoff extract signoff/nsensor.toml ebedge_nsensor` |

The wiring alone takes most of the decision node's budget of 5 fF, devices included, so the
node is over its budget. On the extracted layout the block_latency bench (code 16) gives no flag
at tt or ss_cold and 1.14 ns at ff_hot (clean-clone sign-off run of 06c059d), as listed in
`signoff/pending`.

`signoff/ebedge.toml` simulates the N-sensor from this layout in every whole-circuit row, and the
P-sensor from its netlist. The body-tie straps and line loads of `cells/ebedge_pair.sp` stay,
because they model wiring outside both sensors. With the extracted N-sensor the latency bench at
tt calibrates to code 9 and gives latency_n 1.59 ns (clean-clone sign-off run of 06c059d),
against code 10 and 0.91 ns on the schematic in a development run with the 2.5-cycle trial hold.
The failure note Wiring load of the first drawn N-sensor gives the function and calibration
figures of those development runs.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, required), ngspice 45
with XSPICE d_cosim and OSDI, OpenVAF, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Python 3
with numpy, scipy and pytest runs the measurements, and matplotlib draws the plots.

| Command | What it does |
|---|---|
| `make run` | builds the logic image and runs the function bench at tt, printing what it measured |
| `make check` | the test command: builds, runs pytest, then `signoff run` on each configuration in `signoff/` |
| `make logic` | the logic's Icarus testbench and reset test |
| `make dac-sweep` | all 32 DAC codes of both sensors at tt, with the worst DNL in LSB |
| `make layout` | draws the N-sensor into `build/layout/ebedge_nsensor.gds` and fails on a Magic DRC error |
| `make layout-plot` | redraws `doc/nsensor_layout.png` from that GDS |
| `make model` | compiles the Verilog-A model into `build/model/ebedge_bics.osdi` (part of `make all`) |
| `make flow` | runs the calibration logic through the stock OpenROAD flow into `build/flow` |
| `make map` | the model's detection map over I0 and tf at every corner, with the transistors' flip I0, drawn into `doc/detection_map.png` |
| `make temp-sweep` | the model bench at tt, ss and ff from -40 to 125 C, drawn into `doc/threshold_temperature.png` |
| `make noise` | the `.noise` estimate of both bulk nodes against one code of threshold, at tt |
| `make area` | the device areas of both sensors and the P-sensor's layout area estimated from the N-sensor's |

The `.ci/run` of revision a2c9e1d on a clean clone with an empty HOME, on 8 cores, took 74
minutes of wall time and 453 minutes of user CPU time, with 4 of system time
(`/usr/bin/time -v .ci/run`), of which the spec check of `signoff/ebedge.toml` took 3,078 s and
its planted faults 1,321 s; it exited 0, with SIGNOFF OPEN for both configurations. The whole
circuit with its logic simulated there at 78 CPU seconds per simulated microsecond (false_flags
bench at tt, sample 1: 279 s of analysis for 3.57 us, with eight simulations going). The rate
depends on the machine's load: an earlier clean-clone run on this machine simulated the same deck
at 258 CPU seconds per microsecond and took 211 minutes. The function bench, 7.3 us of the whole
circuit calibrating twice, took 16 to 26 minutes a corner and has 120. The sensitivity bench took
9 to 13 minutes a corner (3 to 5 of them in its calibration, then 199 to 244 strike runs); it
loads its strike deck once for each held state of the register. The command benches of one corner
share one calibration run (design note CPU time): at every corner the calibration and model
benches read the sensitivity bench's and took 2 to 3 minutes each, against 7 to 9 in the
clean-clone run of 66ee05f, where the digest still held the netlist's first line, which names the
bench. The run is over the aim of 30 minutes and the bound of 60: every calibrating bench grew by
1.12 us with the 18.5-cycle trial hold. On a machine of 2 cores it would not fit CI's 120
minutes. The faults include the model bench at all five corners on the copy with the P-sensor's
replica capacitor on BULK, which runs its own calibration. The design note CPU time profiles a
whole-circuit run and compares simulator settings against the figures they must not move.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item is on the list of open items, `signoff/pending`, which CI prints.

## Files

| Path | Content |
|---|---|
| `cells/ebedge_nsensor.sp`, `cells/ebedge_psensor.sp` | the two sensors, transistor level |
| `cells/ebedge_pair.sp` | the pair's wiring with estimated wire loads |
| `rtl/ebedge_cal.sv`, `rtl/ebedge_cal_cosim.sv` | calibration logic and its d_cosim wrapper |
| `model/ebedge_bics.va` | the Verilog-A model of either sensor |
| `flow/` | the OpenROAD flow of the calibration logic: script, `config.mk`, SDC and step scripts |
| `plots/` | the scripts that draw the datasheet's detection map and threshold against temperature |
| `benches/` | ngspice decks: register, logic interface, one deck a bench |
| `ebedge/` | measurement code (Python) that the benches run |
| `tests/` | pytest tests of the measurement code, the logic's testbenches in `tests/logic/` |
| `layout/` | the N-sensor's Magic script and the plot script of its picture |
| `signoff/` | sign-off configurations (whole circuit, drawn N-sensor), the specification's limits and the open items |
| `doc/` | the datasheet, design review, design notes, attempts and failures met on the way |
