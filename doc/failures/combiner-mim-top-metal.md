# Combiner null below 30 dB at the slow corners after extraction

The first drawn combiner used the MIM generator's full top-plate contact. Its extracted netlist held 34.6 fF from
each unit's m4 to its own m3 bottom plate, 208 fF on every node, so C1 read 4.3% high. The null bench at the
table's trim code gave 29.9 dB at ss_cold and 30.0 dB at ss_hot, against 38.7 and 38.8 dB on the schematic.

Cause: Magic counts the overlap of m4 and m3 as wiring capacitance even where capm lies between them and shields
it. The slow corners already sit at the low end of the trim range (codes 1 and 0), so a higher C1 cannot be
trimmed out there.

Fix: each unit's top-plate contact is now a 2 um strip on the east side (the generator's `ccov`). The extracted
wiring between a_(k-1) and o_k fell to 44 fF a node (0.9% of C1), and the null reads 36.0 dB at ss_cold and
36.2 dB at ss_hot.
