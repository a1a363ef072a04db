Wide PMOS mirror off by a factor of two
=======================================

The load current was first taken from one pfet_01v8 of w=64 l=2 mirrored
from w=2 l=2 diodes. It carried 4 uA instead of 8 uA at tt. The kit model of
the narrow device is stronger per micron than that of the wide one (a w=8
device gives 2.2 units of w=2 instead of 4), so width ratios do not hold for
pfet_01v8.

Every PMOS current in the block is now built from repeated w=2 l=2 units,
one instance line each, and NMOS ratios are kept to identical units where the
ratio sets a threshold.
