Strikes stepped over, and a detection threshold set by the time step
=====================================================================

ngspice sets no breakpoint for an EXP source. In the strike deck, with its 20 ps maximum step,
the first time point after the start of a strike fell 10 ps in, so the 5 ps rise and the peak of
a tf 15 ps pulse were sampled at two or three points and the charge that reached the node and
the well depended on where the time points happened to fall. A 1.6 mA strike on a_1059_315
pulled the node to -0.17 V that way and to 0 V once the pulse was resolved. The benches with a
100 ps maximum step (function, latency, bulk_200k) can miss most of a strike or count it twice
by the same mechanism, depending on the phase of the time points. Every deck that strikes now adds a
marker PWL source whose corners lie along each strike. ngspice takes a step of a tenth of the gap
after each breakpoint, which resolves the rise and the tail. With the markers the latency bench
gave 0.87 ns for latency_n and a local well peak of 0.235 V at tt, against 0.91 ns and 0.22 V in
the last sign-off run, and bulk_200k a local well peak of 0.46 V against 0.49 V, still without a
flag (signoff sim at tt, schematic sensors).

With the strike resolved, the N-sensor's detected I0 still moved with the maximum step: 500,
450, 437 and 475 uA at 5, 20, 50 and 100 ps (NMOS drain on a_466_413 with the clock high, codes
10 and 9, tt, schematic sensors with extracted kit cells). With no stimulus at all, the
N-sensor's decision node and trip node left the operating point and came to rest at a level set
by the step under the trapezoidal rule (trip node 1.590 V with a 5 ps step, 1.564 V with 20 ps,
1.559 V at the operating point), and nbulk moved with them (18.8 and 19.4 mV against 19.5 mV).
Under gear the spread fell to 4 mV on the trip node and 0.1 mV on nbulk, and the detected I0 was
437.5 to 440.6 uA at 5, 20 and 100 ps alike. The strike deck now runs under gear with a 100 ps
maximum step.

The old strike deck also struck 2 ns after the clear. The N-sensor's trip node takes about 4 ns
at tt to recover from the kick of a latch being cleared, and a strike in that time met a trip
node some 50 mV nearer its threshold. Together with the unresolved pulse and the trapezoidal
rule, that deck flagged from 399 uA where the settled sensor needs 440 uA under gear. The clear
now comes at 0.2 ns and the strike at 10 ns.
