# LO block bench load too light

A resized LO chain met every goal on the block bench (23.9% above the conduction level at the worst corner,
6.77 mW), then gave 22.8% at ss_cold and 7.64 mW once the bench load matched the switch bank.

Cause: the bench loaded each phase with a 120 um switch whose source and drain were tied to vcm through 3 kohm,
plus 20 fF. The channel then followed the gate through the resistor and hid much of the gate charge above the
threshold, just where the edge matters. The bank had meanwhile gone to 130 um switches, and extraction adds about
15 fF of gate routing to each phase.

Fix: the bench now loads each phase with the 130 um switch, source and drain on vcm, which the bank's
picofarads hold there, and 40 fF (25 fF of top-level wire and the extracted routing). The chain was sized again
on that load. The re-enable deck, with the extracted bank, run by hand with a 2 ps step over its first enable
at ss_cold, gave 23.74% above the conduction level against the block bench's 23.77%.
