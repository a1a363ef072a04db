Common-gate charge fed through to the fold node
===============================================

This was met while building the third attempt described in the design note Attempts at
latency_p, whose netlist was not adopted. "Now" below refers to that attempt's final netlist.

The first folded P-sensor used three common-gate lines of w=4 l=0.5 against a replica of six, so
the common-gate device had about 6 um2 of gate carrying 2 uA. Its channel charge then followed the
bulk voltage, and a fast bulk swing pushed a current of a few microamperes into the fold node, of
the opposite sign to the signal. At the 0111 to 1000 transition the bulk node fell by 37 mV and
rose 30 mV above idle within 0.6 ns, and the fold node fell by 30 mV on the rising edge. A 556 uA,
tf 15 ps strike moved the same node by only 22 mV, so no code separated the two. The same gate
capacitance pulled the replica gate along with the bulk node by a quarter of the dip.

The common-gate device is now one line of w=4 l=0.25 (1 um2 of gate), the replica has four such
lines, and a MOS capacitor of about 200 fF holds the replica gate. The replica gate now follows a
strike by about 3 mV in 45 mV. Figures from development decks at tt (schematic P-sensor, extracted
kit cells).
