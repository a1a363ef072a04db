DAC switches starved at ss_cold
===============================

The DAC groups first reached the replica node through nfet_01v8 switches of
w=0.5. With the replica node near 0.73 V at ss_cold (1.62 V, -40 C) the
switches had about 0.9 V of gate drive less body effect, and each group
delivered about 1 uA whatever its weight. Codes 4, 8 and 16 gave the same
replica voltage, which made the threshold non-monotonic.

The switches are now nfet_01v8_lvt sized with the weight of their group
(w=0.42 for the 1 and 2 unit groups, then 0.84, 1.68 and 3.36).
