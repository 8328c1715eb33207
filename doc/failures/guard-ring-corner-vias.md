# DRC errors at the corners of the R_H guard ring

The R_H array was first generated with metal 1 on the left side and on both ends of its guard ring. Magic and
KLayout both reported mcon spacing and metal 1 width errors at the two left corners of the ring.

Cause: the kit's resistor generator draws the contact row of each side into the corner, so the rows of two sides
overlap there.

Fix: the ring has metal 1 on its ends only, and the vss chain from the switch guard rings turns down outside the
ring to meet its bottom side.
