Fold mirror mismatch
====================

This was met in the fourth attempt described in the design note Attempts at latency_p, and it is
the reason that netlist was not adopted.

The folded P-sensor compares the mirrored common-gate current with a fixed load, so the mirror
ratio sets the threshold as much as the code does. The fold diode is one device of w=0.42 l=0.25,
kept small because the fold node's capacitance sets the latency. With the kit's mismatch drawn,
the ratio at code 16 was 2.9, 3.3 and 6.4 in three samples against 4.9 without mismatch, and the
false_flags bench at tt (`signoff sim signoff/ebedge.toml false_flags --corner tt -j 2`) calibrated
the P-sensor to codes 31, 27, 1, 1 and 23 against 12. The first cut holds 9 or 10 in the same
five samples. In the two samples at code 1 the strike of the
latency row was flagged after 2.54 ns or not at all (development strike deck with the same seeds).

No fix was made. The fold devices would need several times their area to match to within the
DAC's range, which slows the fold node, or the DAC's range would have to grow. Figures are
schematic figures of the P-sensor with extracted kit cells.
