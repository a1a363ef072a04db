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
   ``rst_n`` must stay low for at least 600 ns after the supply has reached its final value, so
   that the sensors' bias nodes have settled before the first trial.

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
   A rising edge of ``recal`` restarts the search from any state. A strike during calibration
   can only raise the chosen code, and nothing reports it, so the host should pulse ``recal``
   periodically to bound how long a raised threshold stays.

Fail
   ``fail`` rises when a threshold saturates at code 31, where the sensor can no longer be made
   quiet against the protected logic's own switching.

Characteristics
---------------

The table gives every row of the specification at every sign-off corner: tt (1.8 V, 27 C),
ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V,
125 C). Unless a row says otherwise, the N-sensor is simulated from its extracted layout, the
P-sensor from its netlist and the protected logic's kit cells from their extracted layouts, with
the calibration logic running in Icarus through d_cosim. Every figure comes from @RUN@. A range
gives the least and greatest of the five mismatch samples. "no flag" means that the flag had not
risen when the bench's window ended, and "no value" that the run gave none.

@TABLE@

Detection
---------

.. image:: detection_map.png

The detection map gives, for each strike side and corner, the least I0 from which every larger
strike of the same fall time is flagged by the model fitted at that corner, at the code that
calibration gives there. Beside it are the least I0 that upsets bit 3 of the protected register
on the transistors at tf 10, 30 and 60 ps (the master-latch node a_466_413 by its end state and
the xor2_1 output d3 by its crossing of VDD/2, the lower of the two). @MAP@

Threshold against temperature
-----------------------------

.. image:: threshold_temperature.png

@TEMP@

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
   @OPEN@

Strikes during calibration
   A strike during calibration raises the chosen code and nothing reports it. The logic bench
   lists the cases that expect the exact code or ``fail`` after such a strike as known misses.
