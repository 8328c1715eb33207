# Stability bench read a loop gain under unity at ss_cold

After the combiner's resistors were lowered, the stability bench stopped at ss_cold with a differential loop gain
of 0.13 at 1 kHz, and later with the vcm loop at 5e-7.

Cause: the OTA with its feedback network has a second operating point with both outputs near vdd, vg following
them up through R_F and the input pair cut off. ngspice's gmin and source stepping failed at ss_cold and its
transient fallback settled in that state. A node guess or stepping options fixed one deck and broke another.

Fix: each deck is first powered up in a transient from every node at 0 V, as the supply ramps, and the final node
voltages become the operating point guess of its AC runs. The start-up bench's second run, which starts with both
outputs at vdd, shows that the circuit itself leaves that state once bias_en rises.
