Crossings
=========

The sign-off corners pair slow transistors with low supply and fast transistors with high
supply, and the passives with the transistors. The specification's ranges also allow the
crossings below, which are run outside CI with ``make crossings``. The configuration
``crossings/ebedge.toml`` adds their corners to the sign-off configuration. Each crossing runs
the shortest bench of each analog block: ``latency``, which calibrates both sensors at that
point and then strikes each side, and ``path_delay``, which gives the idle offsets and the delay
change of the protected path. The logic's benches have no corner.

Every figure below comes from the schematic sensors with extracted kit cells, from
``signoff sim crossings/ebedge.toml BENCH --corner CORNER`` on this revision. The slow and cold
crossing at 1.62 V is the sign-off corner ss_cold itself, whose figures are in the README.

Corners
-------

==================  =======  ======  ======  =============
Corner              Process  Supply  Temp    Passives
==================  =======  ======  ======  =============
ff_low_hot          ff       1.62 V  125 C   low
ss_high_cold        ss       1.98 V  -40 C   high
ss_cold_rc_low      ss       1.62 V  -40 C   low
ff_hot_rc_high      ff       1.98 V  125 C   high
==================  =======  ======  ======  =============

Results
-------

==================  =========  =========  ============  ============  ==========  ============  ============
Corner              code_n     code_p     latency_n     latency_p     path delay  offset n      offset p
==================  =========  =========  ============  ============  ==========  ============  ============
ff_low_hot          21         6          no flag       no flag       0.47 %      19.6 mV       21.2 mV
ss_high_cold        7          15         0.89 ns       no flag       0.74 %      17.2 mV       25.1 mV
ss_cold_rc_low      16         16         no flag       no flag       1.18 %      17.3 mV       26.3 mV
ff_hot_rc_high      17         5          0.84 ns       no flag       0.33 %      18.9 mV       20.8 mV
==================  =========  =========  ============  ============  ==========  ============  ============

"No flag" means that the flag did not rise within the bench's window after the strike (119.8 ns
on the N side, 39.8 ns on the P side). Calibration finished in every run, 133 cycles after reset.

Path delay and the idle offsets hold at every crossing. Both sensors keep working as circuits
(calibration finishes, no flag is raised at idle, the offsets stay within 40 mV), but the
latency rows are missed where they are missed at the sign-off corners. The P side misses
latency_p at every crossing, as at every sign-off corner. The N side misses latency_n at
ff_low_hot and ss_cold_rc_low, where calibration ends at codes 21 and 16 whose threshold the
latency strike does not reach. These misses have the cause recorded under the latency and
detection rows (amplitude-only discrimination) and are listed in the open items.
