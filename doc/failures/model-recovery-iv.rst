Bulk current from the free well's recovery
==========================================

The current that the sensor takes from its bulk node while a free well recovers was taken as the
well's total capacitance (the plain capacitor and c_well) times the fall rate of the recorded
excursion, from 0.3 ns after the strike, and added to the static I-V of the fit. On the N side at
tt (code 9) these currents follow the static sweep within about 10 % from 22 to 38 mV. On the
P side at ff_hot (code 5) they do not:

============  ===================  ==================
Excursion     Recovery (uA)        Static sweep (uA)
============  ===================  ==================
115 mV        11.9                 5.3
65 mV         5.1                  3.2
47 mV         1.6                  1.7
34 mV         0.45                 1.13
============  ===================  ==================

The P-sensor's well takes more current than the static sweep at large excursions and less in the
tail, which the model's single sink and return cannot follow. In a development fit on the block
runs of the model bench at ff_hot (revision d85ee14) the points drove i_sink and n_sink to their
bounds, and the model detected the held-register strike from 709 uA against 859 uA of the
transistors (17.4 % apart). The recovery points were not kept. The P-sensor's bulk node has a
state that the model lacks. A later probe found it in the return mirror's gate, which the well's
excursion pulls down through the return devices' drain-gate capacitance (the third attempt in the
design note Attempts at model_agreement).
