# Arm coupling of the first switch bank layout broke the phase symmetry

The first drawn switch bank ran the four metal 5 top-plate tracks of every C_H column over its full height, in
the order 1 2 3 4, and laid the four arm buses side by side. Its extraction gave 116 fF between a1 and a2, a2 and
a3, and a3 and a4, but 83 fF between a4 and a1 and 69 fF between opposite arms. The outer buses also had 18 fF
more to vss than the inner ones, 0.35% of C_H.

Cause: tracks and buses that run beside each other couple the arms in a line, while the four phases need the same
coupling between every pair of neighbours, a4 and a1 included. Each track also crossed every other unit of its
column.

Fix: each track ends at its own unit, the columns alternate the track orders 1 2 3 4 and 2 4 1 3, and every bus
lies between two vss shields. The pairs now read 47 to 53 fF and the arms 311.0 to 313.9 fF to vss.
