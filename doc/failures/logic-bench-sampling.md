# Sequencer testbench blind to a clock-edge swap

The first cut of the self-checking sequencer testbench compared the design with its reference at every falling
edge of clk_seq. A sequencer whose shift register was clocked on the falling edge got through the comparison
with the reference. Only the fixed wake-up timing checks failed, six of them.

Cause: the falling-edge design updated its flops in the same time step as the sample, after it, so every sample
still read the values of the rising-edge design.

Fix: the testbench samples 4.5 ns and 14.5 ns after each rising edge, and 0.5 ns after every change of en, which
moves on whole nanoseconds and never on a clock edge (the testbench stops if it does). The same swap now gives
over 2000 failed checks, and the pytest cases keep it as a fault that must fail.

We also found that in Icarus 13, $isunknown of a bit select with a variable index reported known bits as
unknown, which made every sample of the reset test count as five unknown outputs. The reset test compares each
bit with 0 and 1 instead.
