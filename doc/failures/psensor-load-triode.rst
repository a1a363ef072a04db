Decision load in its linear region at a flagging code
=====================================================

This was met while building the fourth attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

At a code that flags at idle the mirrored current is below the 5 uA load, and in the third
attempt nothing stopped the decision node short of VDD. It rose to 1.72 V, the load devices
(20 lines of w=2 l=2) entered their linear region, and their drain-side gate charge loaded the
decision node and the pbias line. With the steered DAC (see the failure note on DAC switches that
kick the bias line), a step from code 0 to code 16 left the decision node about 35 ns to come
down, and the last trip came 33 ns after the step.

A stack of two diode-connected NMOS on the decision node now catches it. With two nfet_01v8
diodes it stopped near 1.55 V and the last trip came 17 ns after the same step. The netlist now
uses two lvt diodes, which stop it near 1.45 V. This does not make a step into the lowest quiet
code fast, because the mirror then exceeds the load by little and the trip node recovers on its
0.5 uA load; the step from code 0 to code 11 still trips for 48 ns. Figures from development
decks at tt (schematic P-sensor, extracted kit cells) with the register counting.
