Model latch set at the operating point
======================================

The model's latch is a bistable node with no CLR pin. At the operating point of a bench that
held the excursion near idle, ngspice settled the latch in its set state (FLAG 1.8 V) although
the decision node was below its trip level, because both states solve the static equations. An
analysis("static") term did not help, since ngspice's OSDI interface reports the transient's
own operating point as transient. A clear term that decays as exp(-t / 0.2 ns) now leaves the
cleared state as the only operating point and has faded within about 2 ns, before any bench
moves the excursion.
