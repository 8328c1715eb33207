# The flow's derate met 5% only by rounding

The sequencer's constraints set an early derate of 0.95 and a late one of 1.05, and the flow bench reads the
derate in force back from the worst path's arrival time with and without it. On the fast corner's hold path
that reading was 4.99994% (0.381221 ns against 0.401285 ns), which the bench printed as 5.00 and the 5% row
passed.

Cause: OpenSTA's report gives arrival times to 1 fs, so a derate of exactly 5% reads slightly above or below
5% depending on how the last digit rounds, and the figure was printed to two places.

Fix: the constraints now set 0.949 and 1.051, a derate of 5.1% early and late, and the bench cuts every derate
figure down to five places and never rounds it up. The routed sequencer reads 5.10001% with 4.716 ns of setup
slack (slow) and 0.269 ns of hold slack (fast). Both corners are still timed on one nominal extraction, and the
kit's Liberty corners end at 100 C and 1.95 V.
