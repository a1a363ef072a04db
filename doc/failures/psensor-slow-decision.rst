P-sensor decision node too slow
===============================

The common-gate path idles in its linear region, so the cascode does not isolate
the decision node while idle. The comparator drain, the shift diode and the load
drains all slew with it, and the first sizing (common-gate device W = 40 um, four
load lines on the node, four shift diodes) gave about 35 fF. A 2.5 mA strike at
tf 15 ps then moved BULK by 93 mV and was not flagged within 5 ns at tt.

The common-gate device was cut to W = 10 um, the shift diode to one short device,
and an NMOS cascode was placed between the load lines and the decision node. The
node now measures about 5 fF. The strike at 350 uA, tf 30 ps through 2 kohm is still
not flagged at the calibrated code, so the latency row is open. A path that idles
in saturation (with its excess current clamped) is the likely fix, but it makes the
idle current depend on the code, which the idle-current return must then cover.
