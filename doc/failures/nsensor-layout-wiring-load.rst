Wiring load of the first drawn N-sensor
=======================================

The first layout routes every net on horizontal metal1 tracks in the
channels between device rows, with metal2 stubs down from the devices and
metal2 spines in a side channel between rows. Extracted with
``signoff extract signoff/nsensor.toml ebedge_nsensor``, it put 31 fF of
wiring on the decision node x, 30 fF on BULK and 32 fF on the latch node f.
On the block_latency bench at tt with code 10 the schematic N-sensor flags
in 0.85 ns, and the extracted one never flags.

Minimum-width wires with pads only at the vias, a shared track wherever two
adjacent rows need the same net, the decision-node devices grouped beside
the latch rows, and the inner spines and nearest tracks given to x, y, s,
BULK, f, h, fb and rst_b brought the wiring down to 11.5 fF on x, 20 fF on
BULK and 15 fF on f. The extracted N-sensor still does not flag at code 10.
The decision node's budget of 5 fF for the whole node needs local wiring of
x, s and the latch instead of channel tracks.
