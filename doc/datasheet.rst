ebedge-sentry datasheet
=======================

ebedge-sentry is a pair of bulk built-in current sensors on SKY130 for the protected logic of a
space-grade processor. A particle strike on a protected drain drives its collected charge into
the well and through the body ties into a sensor, which raises a flag so that the pipeline can
replay the instruction. The N-sensor holds the body ties of the protected NMOS, whose p-well sits
in deep n-well. The P-sensor holds the n-well and deep n-well ties of the protected PMOS. Each
sensor contains a diode-connected sink that holds its bulk node, a common-gate current comparator
whose threshold is set by a 5-bit binary-weighted current DAC (0.25 uA a code), and a
set-dominant SR latch. The calibration logic, in SystemVerilog, sets both thresholds after reset
and whenever the host asks for it.

Block diagram
-------------

::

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
   |  protected logic                                      |
   +-------------------------------------------------------+

Pins
----

Host side (``ebedge_cal``):

============== ========= ===============================================================
Pin            Direction Function
============== ========= ===============================================================
``clk``        in        clock of the protected logic, 100 MHz
``rst_n``      in        asynchronous reset, active low, released through two flops
``recal``      in        a rising edge starts a new calibration
``host_clear`` in        a rising edge clears a pending alert and its latch, ignored
                         while ``busy`` is high
``alert_n``    out       sticky strike alert of the N-sensor
``alert_p``    out       sticky strike alert of the P-sensor
``busy``       out       high while calibrating
``fail``       out       a threshold saturated at code 31
============== ========= ===============================================================

Sensor side (``ebedge_nsensor`` and ``ebedge_psensor``, same port order):

========== ========= ===================================================================
Pin        Direction Function
========== ========= ===================================================================
``BULK``   inout     body ties of the protected well (nbulk or pbulk)
``IBIAS``  in        1 uA bias, drawn out of the N-sensor's pin, pushed into the P-sensor's
``D0..D4`` in        threshold code, D4 weighs 16 units and D0 one
``CLR``    in        a rising edge clears the latch through a pulse of about 200 ps
``FLAG``   out       high after a strike, until cleared
``VDD``    supply    1.62 to 1.98 V
``VSS``    supply    ground, isolated from the substrate by the sensor's deep n-well
========== ========= ===================================================================

Operation
---------

Reset
   After a supply ramp of 1 us or longer from 0 V, with both bias currents following the
   supply, ``rst_n`` must stay low for at least 600 ns after the supply has reached its final
   value. The function bench shows this and nothing beyond it: it ramps in 1 us, releases
   ``rst_n`` 630 ns later and finds the first calibration's codes equal to a later
   recalibration's at every corner. The N-sensor's cascode bias is still short of its settled
   level at that release; the rule rests on the codes. After a faster ramp the N-sensor's bias
   can still be settling when trial 0 is judged, and the first calibration can then end at a
   higher N code, whose threshold stays raised until the next calibration. The host then pulses
   ``recal`` once the bias has settled.

Calibration
   After ``rst_n`` rises both thresholds are searched in parallel and ``busy`` is high. Each of
   six trial slots lasts 37 cycles. A trial applies its code on a rising clock edge with ``CLR``
   low, raises ``CLR`` on the falling edge 18.5 cycles later and judges the synchronised flag
   over the next 16 register states, which the protected counter covers exactly once. Five
   trials find the largest flagged code by successive approximation. The sixth tries code 0
   when the first five were quiet and otherwise settles the final code, which is the lowest
   quiet code plus one code of margin. ``busy`` falls exactly 245 cycles after ``rst_n`` rises
   and 248 cycles after ``recal`` rises (2.45 us and 2.48 us at 100 MHz).

Monitoring
   A flag that reaches the logic through its synchroniser raises the sensor's alert. The alert
   stays high through any ``recal`` until ``host_clear``.

Clear
   A rising edge of ``host_clear`` clears a pending alert and pulses the sensor's ``CLR``. It is
   ignored while ``busy`` is high.

Recalibration
   A rising edge of ``recal`` restarts the search from any state. A code holds at the die
   temperature and supply of its calibration. Both move the codes (Threshold against
   temperature: at tt the N code is 9 at 27 C and 11 at 125 C, the P code 9 at 27 C and 12 at
   -40 C), and a code below the lowest quiet code of the present temperature and supply flags
   the protected logic's own switching. The host must pulse ``recal`` after the die temperature
   or the supply has moved. A strike during calibration can only raise the chosen code, and
   nothing reports it, so the host should also pulse ``recal`` periodically to bound how long a
   raised threshold stays.

Fail
   ``fail`` rises when a threshold saturates at code 31, where the sensor can no longer be made
   quiet against the protected logic's own switching.

Characteristics
---------------

The table gives every row of the specification at every sign-off corner: tt (1.8 V, 27 C),
ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V,
125 C). Unless a row says otherwise, the N-sensor is simulated from its extracted layout, the
P-sensor from its netlist and the protected logic's kit cells from their extracted layouts, with
the calibration logic running in Icarus through d_cosim. Every figure comes from the clean-clone
``.ci/run`` of revision 66ee05f, and that of revision a2c9e1d gave the same. Every row that these
runs and the clean-clone run of revision 06c059d all have gave the same figures. A range gives the least and greatest of the five
mismatch samples. "no flag" means that the flag had not risen when the bench's window ended, and
"no value" that the run gave none.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 9 21

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Function, typical
     - at least 1
     - 1
     -
     -
     -
     -
     - transistors with logic
   * - Function, every corner
     - at least 1
     - 1
     - 1
     - 0
     - 1
     - 1
     - transistors with logic
   * - Detection ratio, NMOS strike at tf 15 ps
     - at most 0.8
     - 0.77
     - 1.76
     - 3.67
     - 0.59
     - 0.67
     - extracted N-sensor
   * - Detection ratio, PMOS strike at tf 15 ps
     - at most 0.8
     - 3.32
     - 4.41
     - 1.80
     - 0.96
     - 2.71
     - schematic P-sensor
   * - Detected I0 over the least I0 that takes a latch node past VDD/2, NMOS strike at tf 15 ps
     - at most 1
     - 1.13
     - 2.92
     - 6.64
     - 0.77
     - 0.88
     - extracted N-sensor
   * - The same, PMOS strike at tf 15 ps
     - at most 1
     - 4.34
     - 6.40
     - 2.45
     - 1.14
     - 3.48
     - schematic P-sensor
   * - False flags over 100 cycles, 5 mismatch samples
     - at most 0
     - 0
     - 0
     - 0 to 1
     - 0
     - 0
     - transistors with logic
   * - Latency, NMOS strike, 350 uA, tf 30 ps, 2 kohm
     - at most 1.5 ns
     - 1.59
     - no flag
     - no flag
     - 0.97
     - 1.20
     - extracted N-sensor
   * - Latency, PMOS strike, 350 uA, tf 30 ps, 2 kohm
     - at most 1.5 ns
     - no flag
     - no flag
     - no flag
     - no flag
     - no flag
     - schematic P-sensor
   * - Protected-path delay change
     - at most 3 %
     - 0.62
     - 0.83
     - 1.18
     - 0.42
     - 0.32
     - transistors
   * - Flags at the calibrated code less its margin
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - transistors with logic
   * - Code below that flagged
     - at least 1
     - 1
     - 1
     - 1
     - 0
     - 1
     - transistors with logic
   * - Pair supply current, code 16, idle
     - at most 50 uA
     - 31.1
     -
     -
     -
     -
     - transistors
   * - Model against transistors, least detected I0 at tf 30 ps
     - at most 10 %
     - 2.7
     - 2.7
     - 3.0
     - 1.6
     - 2.7
     - model and transistors
   * - Detection through 200 kohm (stretch)
     - at least 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted N-sensor
   * - Logic bench failures
     - at most 0
     - 0
     -
     -
     -
     -
     - Icarus
   * - Unknown outputs after reset
     - at most 0
     - 0
     -
     -
     -
     -
     - Icarus
   * - Setup slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.567
     -
     -
     -
     -
     - routed logic
   * - Hold slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.117
     -
     -
     -
     -
     - routed logic
   * - Router violations
     - at most 0
     - 0
     -
     -
     -
     -
     - routed logic
   * - Block latency, drawn N-sensor alone, code 16
     - at most 1.5 ns
     - no flag
     -
     - no flag
     -
     - 1.14
     - extracted N-sensor

Calibration gave codes 9, 9, 16, 11 and 16 (N-sensor) and 9, 7, 16, 10 and 5 (P-sensor) at tt,
ss_hot, ss_cold, ff_cold and ff_hot in the same run. The protected logic is a 4-bit counter of
sky130_fd_sc_hd cells. The block latency row comes from ``signoff/nsensor.toml`` in the
clean-clone run of revision 06c059d.

Detection
---------

.. image:: detection_map.png

The detection map gives, for each strike side and corner, the least I0 from which every larger
strike of the same fall time is flagged by the model fitted at that corner, at the code that
calibration gives there. Beside it are the least I0 that upsets bit 3 of the protected register
on the transistors at tf 10, 30 and 60 ps (the master-latch node a_466_413 by its end state and
the xor2_1 output d3 by its crossing of VDD/2, the lower of the two). The grid has 11 points of
I0 (150 to 650 uA) by 11 of tf (10 to 60 ps), so the model's boundary is resolved to 50 uA and
5 ps, and a fall time with no boundary has an undetected point at 650 uA. At tf 30 ps the model
flags an NMOS-drain strike from 250 uA at tt, 400 uA at ss_hot, 650 uA at ss_cold, 200 uA at ff_cold and 250 uA at ff_hot, against flips from
331, 275, 234, 384 and 413 uA. A PMOS-drain strike at tf 30 ps is flagged within the grid at tt
(650 uA), ss_cold (500 uA) and ff_cold (450 uA), and not at ss_hot or ff_hot, against flips from
468, 331, 353, 631 and 575 uA. Neither side flags a strike of tf 10 ps within the grid at any
corner. The map comes from ``make map``: the ``model_map`` bench on revision 6967390 with the
model of the third attempt at model_agreement, and the ``flip_map`` bench on revision 49aaae2,
whose transistor netlists and benches are the same in both revisions. The N-sensor is from its
extracted layout and the P-sensor from its netlist. Where the model and the transistors differ,
the transistors decide (``model_agreement`` row).

The strike whose flag the map gives is on bit 3's slave node a_1059_315, from its NMOS drain for
the N side and its PMOS drain for the P side, with bit 3's own well pieces behind 2 kohm of well
from the sensor's BULK pin and the register held with its clock low (the model strike decks). A
strike on another drain of the register can need a larger I0 to be flagged. The sensitivity bench
prints each struck node's least flagged I0 (``detect_i0_<side>_<node>_ua`` in its log). In the
clean-clone run of revision 66ee05f at ss_cold, tf 15 ps, with no well resistance, the extracted
N-sensor at code 16 flags an NMOS-drain strike on a_1059_315 from 1519 uA, and one on the other
slave node a_891_413 only from 2375 uA.

The flips of the map count a latch node only when it ends flipped. A strike can take a latch
node past VDD/2 and let it recover, and at tt such a strike can go unflagged: at tf 15 ps
a_466_413 passes VDD/2 from 456 uA, while the N-sensor at its calibrated code 9 flags from 516 uA.
The half-swing rows of the table give each side's worst detected I0 over the least I0 that takes
a latch node past VDD/2.

Threshold against temperature
-----------------------------

.. image:: threshold_temperature.png

The threshold is the least I0 at tf 30 ps that is flagged after calibration at that
temperature, from the model and from the transistors, with the codes that calibration gave. The
strike is that of the detection map: on bit 3's slave node a_1059_315, behind 2 kohm of well,
with the register held with its clock low. A strike on another drain of the register can need a
larger I0 (Detection, and the sensitivity bench's figure for each struck node).
Each process corner keeps its own supply and passives (tt at 1.8 V, ss at 1.62 V with high
passives, ff at 1.98 V with low passives). The figures come from ``make temp-sweep`` (the
``model`` bench at tt, ss_hot and ff_hot with ``--at temp=-40,0,27,85,125``, revision 6967390),
N-sensor from its extracted layout, P-sensor from its netlist. Each I0 column gives the model's figure, then the transistors'.

============ ====== ====== ====== ============= =============
Process      Temp   Code N Code P N I0 (uA)     P I0 (uA)
============ ====== ====== ====== ============= =============
tt, 1.8 V    -40 C  9      12     236, 226      488, 496
tt, 1.8 V    0 C    9      10     217, 218      556, 572
tt, 1.8 V    27 C   9      9      225, 229      644, 662
tt, 1.8 V    85 C   10     7      259, 264      781, 812
tt, 1.8 V    125 C  11     6      297, 309      881, 906
ss, 1.62 V   -40 C  16     16     622, 604      466, 479
ss, 1.62 V   0 C    10     13     378, 376      588, 604
ss, 1.62 V   27 C   9      11     347, 333      591, 607
ss, 1.62 V   85 C   9      9      491, 409      881, 916
ss, 1.62 V   125 C  9      7      362, 373      812, 835
ff, 1.98 V   -40 C  11     10     191, 190      450, 458
ff, 1.98 V   0 C    11     9      177, 182      634, 645
ff, 1.98 V   27 C   -      -      no figure     no figure
ff, 1.98 V   85 C   14     6      209, 218      788, 810
ff, 1.98 V   125 C  16     5      217, 223      838, 861
============ ====== ====== ====== ============= =============

The model and the transistors agree within 4.2 % everywhere but at ss and 85 C, where the N model
detects from 491 uA against 409 uA of the transistors (20.0 %); the transistor figure is the one to
use there. At ff and 27 C the run stopped: ngspice gave up on a time step ("Timestep too small")
0.24 ns into the N model's first strike, so that temperature has no figure and the plot leaves it
out (the failure note Model strike that stops on a time step). The plot is drawn from the other 14
runs.

Area
----

============================== ============ ===========================================================
Block                          Area (um2)   Source
============================== ============ ===========================================================
N-sensor with its DNW ring     6,287        drawn layout (``signoff run signoff/nsensor.toml``)
P-sensor                       about 3,373  estimate: its device area (314 um2) scaled by the N-sensor's
                                            ratio of layout to device area (10.7), ``make area``
Calibration logic              4,144        routed core, 307 cells (``make flow``), die 4,721
============================== ============ ===========================================================

.. image:: nsensor_layout.png

What is not covered
-------------------

Noise
   ngspice has no periodic noise analysis and its devices are silent in a transient, so no
   bench contains noise. An estimate from ``.noise`` at the idle operating point (design note
   Bulk node noise, ``signoff sim signoff/ebedge.toml noise`` on revision 5adee4a) gives 146 uV
   rms on nbulk and 194 uV on pbulk from 1 kHz to 1 GHz at tt, against 1.2 mV and 5.0 mV of bulk
   excursion a code, so 0.12 and 0.04 of a code. At ss_cold the figures are 123 uV and 235 uV,
   0.12 and 0.06 of a code. These are estimates, not simulations of the clocked circuit.

Crossings
   Outside the sign-off corners, ``make crossings`` ran the latency and path_delay benches at
   four crossings of the specification's ranges on the schematic sensors (design note
   Crossings). Path delay and the idle offsets hold at all four. latency_n is missed at
   ff_low_hot and ss_cold_rc_low, and latency_p at all four.

Rows not met
   Every row that the table shows missed is open, and no release is cut while one is. The
   N-sensor's detection and latency rows carry three recorded attempts (design note Attempts at
   detect_ratio_n), and so does its half-swing row (Attempts at half_swing_ratio_n) and the P-sensor's four (Attempts at latency_p). model_agreement is met by the
   third of its three attempts (Attempts at model_agreement). function_corners, false_flags, cal_code_below and the block
   latency row carry fewer than three. Both sensors decide on their own well's excursion alone,
   which at the slow corners leaves no margin against the protected logic's own switching.

Strikes during calibration
   A strike during calibration raises the chosen code and nothing reports it. The logic bench
   lists the cases that expect the exact code or ``fail`` after such a strike as known misses.
