Fold mirror at minimum length
=============================

This was met while building the fourth attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

The fold diode and its seven mirror lines were shortened from l=0.25 to l=0.15 to cut the fold
node's capacitance by about a third. The mirror drains sit at a higher voltage than the diode,
so drain-induced barrier lowering raised the mirror ratio, the decision node's resting level
moved, and 30-cycle counts flagged every cycle at codes 14 and 17. The fold devices stay at
l=0.25. Figures from development count decks at tt (schematic P-sensor, extracted kit cells).
