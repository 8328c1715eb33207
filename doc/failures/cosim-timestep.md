# Co-simulated runs stopped on "timestep too small"

With the d_cosim sequencer, transients at ss_cold and ss_hot stopped at a clk_seq edge near 95 ns, and one at tt
stopped with a 5 ps print step. Gear integration did not help at ss_hot.

Cause: the event-driven outputs of the bridge force breakpoints that the analog step control could not meet at
the LO's fast edges without an upper bound on the step.

Fix: every co-simulated transient has a maximum step of 20 ps; all four corners then ran.
