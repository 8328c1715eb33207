# LO divider: quadrature error and a stuck release

The first divider used single-ended TSPC flops with an inverter for the complement. Its quadrature error was 9 to
13 degrees at tt, and the loop stopped dividing by two at ss_hot with a 2.3 GHz LO. A later version held both
flops in reset, and in one of three release phases tried it never started.

Cause: the inverter delayed every complement edge against the true one, so alternate phases started late. The
four cores of the two flops form one ring that keeps whatever pattern it holds, so a release that reached the
cores on different clock edges left them inconsistent.

Fix: each flop is two TSPC cores on one clock, one sampling d and one not d, so q and qb leave through identical
paths (0.02 degrees at tt). div_rst is synchronised to clk1 before it releases the cores, so all four start on
the same edge. Eight release phases at tt and four at ss_hot and ff_hot gave the same phase order.
