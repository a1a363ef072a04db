Trip device against a current source
====================================

This was met while building the third attempt described in the design note Attempts at
detect_ratio_n, whose netlist was not adopted.

A trip device alone (lvt, w=0.5 l=0.5) against a pull-up of four mirror units (1 uA), biased so
that it idles near half that current, tracks the clamp well over the corners but has too little
current to move its node. A 336 uA, tf 15 ps strike at tt, code 11, raised the decision node by
59 mV, and the trip node fell by only 75 mV, while switching raised the decision node by 43 mV.

Fix
---

The trip stage is an inverter with both gates on the decision node, with the 0.5 uA mirror
pull-up beside its PMOS, and its reference copy sets the clamp level (see the note Reference
inverter starved at ss_cold).
