Model agreement and the shape of the fitted pulses
==================================================

With linear pulses only (falls of 1 and 3 ns on the N side, 3 and 10 ns on the P side) and the
block runs' clear 3 ns before the excursion moved, the model bench gave 3.0 % (N) and 2.7 % (P)
at tt (``signoff sim`` on revision 4d9af23). Moving the clear of every model deck to 0.2 ns, so
that the N-sensor's trip node has recovered from it as in the strike bench, changed the fitted
pulses and gave 12.3 % on the N side at tt and 20 % at ss_cold (revision 606ed67). The
transistors' least detected I0 moved only from 226.0 to 229.6 uA, so the model had followed a
pulse measurement that the strike does not repeat.

In development fits on the block runs of code 9 at tt, exponential pulses alone (time constants
of 0.4 and 1.2 ns on the N side, 1.2 and 4 ns on the P side) gave 0.03 % on the N side and 14 %
on the P side, and 2 and 6 ns or 3 and 10 ns on the P side gave 10.8 % and 12.2 %. A relative
weight on the bulk I-V near idle brought the N side from 12.3 % to 9.6 %. The bench now fits
both shapes on each side and weights the I-V point by point, which gives 5.5 % (N) and 9.8 % (P)
at tt and 12.3 % (N) and 7.9 % (P) at ss_cold (revision 85db780).

The single integrator of the decision node cannot follow both the steps and the pulses: the
N-sensor's decision node swings only about 70 mV and its trip node integrates after it, and in
the strike the well is free, so the comparator's drain can feed back into it, which no block
run with a held bulk node sees. A second integrator for the trip stage, and a block run that
strikes the bulk through a known capacitance instead of holding it, are the next steps.

The second attempt at the row replaces the forced pulses with strikes of a free well (the note
Attempts at model_agreement).
