Bulk excursion coupled into the replica gate
============================================

The return devices share the replica gate, and in their linear region their
gate-to-drain capacitance ties the bulk node to that gate. A strike lifted
the replica gate by 12 mV at tt, which cancelled about half of the drop in
the common-gate current.

A MOS capacitor of w=8 l=8 now loads the replica gate. The coupling falls to
about 2 mV, and the gate still settles within a few nanoseconds after a code
change at the lowest code.
