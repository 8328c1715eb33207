# The KLU solver: loop decks and two ss_cold runs

## .nodeset in the stability bench

The sign-off run of commit b532891 took 43 minutes on 8 cores, well over the 30 minutes that CI aims at. With `options = "klu"` in
the configuration's [spice] table, so that every deck used KLU in place of Sparse, the stability bench failed at
tt: the loop decks printed "KLU mode cannot create a new element" for their `.nodeset` lines, the AC runs were
aborted ("doAnalyses: out of memory") and the margin measures found no vectors.

Cause: KLU fixes the matrix's pattern before the analysis and cannot add the element that a `.nodeset` on a node
outside that pattern needs. The stability bench's loop decks start from the operating point of a settling run
through `.nodeset` lines.

Fix: KLU only where the time goes, in the whole-circuit transients (`.options klu` in `benches/fixture.spice`,
which every whole-circuit deck and command bench includes) and in the re-enable deck. The block, AC, noise and
loop decks keep Sparse. The function run at tt went from 8.6 to 6.7 minutes with the same figures to the last printed
digit, and the next sign-off run (commit 12a4e6b) took 32.4 minutes.

## Timestep too small at ss_cold

In the datasheet's IF sweep, two of the seven ss_cold runs (5 and 12.5 MHz, 1.31 and 0.97 us long) stopped with
"timestep too small" at node lo_p, at 785 and 721 ns, under KLU. Both ran through with Sparse, and the sweep's
stopped points were run with Sparse. Every run of the sign-off configuration ran through with KLU at every
corner (run of commit 12a4e6b).

Cause: we repeated the 5 MHz run with the LO, clk_seq and receiver nodes saved. It stopped at 785.556 ns, which is
an LO edge (1414 LO periods) and so a breakpoint of the LO pulse sources. The last steps before it were 20 ps
long (the maximum step) and ended 5.5e-18 s short of the breakpoint. ngspice took that sliver as a step, then could
not converge at lo_p from the breakpoint at any step down to its minimum of 2e-22 s. The 20 ps steps are unrelated
to the LO period, so whether a run meets such a sliver depends on its whole step history, which the IF changes. The
same run stopped at the same point with `.options minbreak=1e-14`. With `method=gear` it ran through but took
800 s.

Fix: the fixture's LO is a smooth function of time, vdd/2 (1 -+ tanh(8 cos(2 pi f_lo t))) from 50 ohm, whose edges
take 24 ps from 10% to 90% as the 30 ps ramps did. A behavioural source sets no breakpoints, so the LO puts none
in the run. The stopped 5 MHz run then went through at ss_cold in 502 s, and the IF bench with the image first
ran through under KLU at ss_cold at every IF we gave it: 5, 7.5, 9, 9.890, 9.945, 10.056, 11.25, 12.5 and 15 MHz
(`signoff sim studies/datasheet.toml if_response --corner ss_cold --at f_if=...`). The other corners were not run
over the IF.

The function run at tt took 340 s against 397 s before, with a gain of 23.586 dB against 23.537 dB and a
wake-up of 225 ns against 205 ns (the LO's phase against clk_seq moved by a quarter LO period). At tt the irr
run took 388 s against 477 s and read 53.1 dB of rejection against 56.1 dB, and the compression run took 597 s
against 731 s and read -16.75 dBm against -16.61 dBm. The re-enable deck keeps its own pulse-source LO under
KLU and has run through at every corner.
