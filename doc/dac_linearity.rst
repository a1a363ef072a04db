DAC linearity
=============

``make dac-sweep`` steps both sensors through all 32 codes at tt (1.8 V, 27 C), holding each
code for 40 ns, and reads each DAC from the current of its replica device, which carries the base
current and the DAC current and nothing else. The LSB is the end-point slope over codes 0 to 31.

The figures below are from that bench on the schematic sensors with extracted kit buffers, run
on the netlists of this revision.

======== ========== ============== ==============
Sensor   LSB (uA)   worst DNL      worst INL
                    (LSB)          (LSB)
======== ========== ============== ==============
N        0.261      -0.29          0.32
P        0.254      -0.26          0.25
======== ========== ============== ==============

Both DACs are monotonic, so the successive-approximation search converges on the right code.
The sweep is not run in CI and has not been run at the other corners.
