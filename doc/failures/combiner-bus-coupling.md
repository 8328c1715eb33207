# Unequal coupling between the combiner's arm lines

In the first drawn combiner the eight a and o lines of each channel, trunk group and bus lay side by side. The
extraction gave 51 fF between a1 and a2, a2 and a3, a3 and a4, but 2 fF between a4 and a1, and 45 fF more on
a4 to o1 than on the other three C1 pairs, because a4 and o1 were neighbours in every group.

Cause: a row of lines has ends, so a ring of four arms cannot see equal neighbours in it.

Fix: a vss line now runs between every two signal lines and at both ends of each group. Each a net then has
182.4 fF to within 0.1 fF, the couplings between a nets are under 2 fF, and the four C1 pairs carry 44.1 fF of
wiring each.
