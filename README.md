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

<!-- results: written by doc/results_table.py -->

## Results

Figures from a test. They come from the schematic sensors with extracted kit cells (sky130_fd_sc_hd layouts with their junctions and wire capacitance), never from an extracted sensor layout, which does not exist yet. A range gives the least and greatest of the mismatch samples. Rows that are open stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt | at least 1  | not run |  |  |  |  |
| function_corners | at least 1  | not run | not run | not run | not run | not run |
| detect_ratio_n | at most 0.8  | 1.577 | not run | not run | not run | not run |
| detect_ratio_p | at most 0.8  | 3.139 | not run | not run | not run | not run |
| false_flags | at most 0  | not run | not run | not run | not run | not run |
| latency_n | at most 1.5 ns | not run | not run | not run | not run | not run |
| latency_p | at most 1.5 ns | not run | not run | not run | not run | not run |
| path_delay | at most 3 % | not run | not run | not run | not run | not run |
| cal_code_quiet | at most 0  | not run | not run | not run | not run | not run |
| cal_code_below | at least 1  | not run | not run | not run | not run | not run |
| supply_current | at most 50 uA | not run |  |  |  |  |
| model_agreement | at most 10 % | not run | not run | not run | not run | not run |
| bulk_200k | at least 1  | not run | not run | not run | not run | not run |
| logic_bench | at most 0  | not run |  |  |  |  |
| logic_reset | at most 0  | not run |  |  |  |  |
| flow_setup | at least 0 ns | not run |  |  |  |  |
| flow_hold | at least 0 ns | not run |  |  |  |  |
| flow_route | at most 0  | not run |  |  |  |  |

<!-- end of results -->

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
