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

## Results

The figures below come from one `signoff run signoff/ebedge.toml` of this revision, made in a
fresh clone before it landed. Every figure is a schematic figure: the sensors are simulated from
their SPICE netlists and the sky130_fd_sc_hd cells from their extracted layouts (with junction
areas and wire capacitance). No sensor layout exists yet. "n/m" means that the run gave no
value, because calibration restarted and had not finished when the bench expected it to (see
the design note on calibration restarts). A range gives the least and greatest of the five
mismatch samples that gave a value.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt | at least 1 | 1 | | | | |
| function_corners | at least 1 | 1 | 0 | 0 | 0 | 1 |
| detect_ratio_n | at most 0.8 | 0.59 | n/m | n/m | 0.48 | 0.50 |
| detect_ratio_p | at most 0.8 | 3.14 | n/m | n/m | 0.89 | 2.58 |
| false_flags (5 samples) | at most 0 | 0 (4 samples), 1 n/m | 0 (1), 4 n/m | 1 (1), 4 n/m | 0 (4), 1 n/m | 0 to 1 (4), 1 n/m |
| latency_n | at most 1.5 ns | 0.91 | n/m | n/m | 0.54 | 0.84 |
| latency_p | at most 1.5 ns | no flag in 39.8 | n/m | n/m | flag high before strike | no flag in 39.8 |
| path_delay | at most 3 % | 0.61 | 0.83 | 1.18 | 0.43 | 0.33 |
| cal_code_quiet | at most 0 | 0 | n/m | n/m | 0 | 0 |
| cal_code_below | at least 1 | 1 | n/m | n/m | 0 | 0 |
| supply_current | at most 50 uA | 31.1 | | | | |
| model_agreement | at most 10 % | no model yet | | | | |
| bulk_200k (stretch) | at least 1 | 0 | n/m | n/m | 0 | 0 |
| logic_bench | at most 0 | 0 | | | | |
| logic_reset | at most 0 | 0 | | | | |
| flow_setup, flow_hold, flow_route | | no flow yet | | | | |

Calibrated codes at tt are 10 (N) and 9 (P). The idle bulk offsets before the clock starts are
printed by the path_delay bench: 19 mV on nbulk and 23 mV on pbulk at tt, at most 24 mV and
26 mV over the five corners.


## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command, required), ngspice 45
with XSPICE d_cosim, Icarus Verilog, Yosys, and the SKY130 PDK under `$PDK_ROOT`. Python 3 with
numpy, scipy and pytest runs the measurements.

| Command | What it does |
|---|---|
| `make run` | builds the logic image and runs the function bench at tt, printing what it measured |
| `make check` | the test command: builds, runs pytest, then `signoff run` on each configuration in `signoff/` |
| `make logic` | the logic's Icarus testbench and reset test |
| `make dac-sweep` | all 32 DAC codes of both sensors at tt, with the worst DNL in LSB |

The whole circuit with its logic simulates at about 121 CPU seconds per simulated microsecond
(false_flags bench at tt: 297 s of ngspice analysis time for 2.45 us, reset, calibration and 100
cycles). A run of `.ci/run` on a clean clone of this revision, on 8 cores shared with development runs,
took 34 minutes of wall time, 2,022 s of it in the spec check.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item is on the list of open items, `signoff/pending`, which CI prints.

## Files

| Path | Content |
|---|---|
| `cells/ebedge_nsensor.sp`, `cells/ebedge_psensor.sp` | the two sensors, transistor level |
| `cells/ebedge_pair.sp` | the pair's wiring with estimated wire loads |
| `rtl/ebedge_cal.sv`, `rtl/ebedge_cal_cosim.sv` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks: register, logic interface, one deck a bench |
| `ebedge/` | measurement code (Python) that the benches run |
| `tests/` | pytest tests of the measurement code, the logic's testbenches in `tests/logic/` |
| `signoff/` | sign-off configuration, the specification's limits and the open items |
| `doc/` | design review, design notes and failures met on the way |
