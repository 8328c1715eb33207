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

Tried: the fixture's LO as a smooth function of time, vdd/2 (1 -+ tanh(8 cos(2 pi f_lo t))) from 50 ohm, whose
edges take 24 ps from 10% to 90% as the 30 ps ramps did. A behavioural source sets no breakpoints. The stopped
5 MHz run then went through at ss_cold in 502 s, and the IF bench ran through under KLU at ss_cold at 5, 7.5, 9,
9.890, 9.945, 10.056, 11.25, 12.5 and 15 MHz. It also moved the LO's phase against clk_seq by a quarter LO period,
so the tt wake-up went from 205 to 225 ns, the tt image rejection from 56.1 to 53.1 dB, and, in the model bench's
two-tone run at tt, the IM3 at -30 dBm a tone by 1.6 dB, while the window at -36 dBm held a part that did not
grow with the tone level (IM3 slope 2.04 against 2.94 with the pulse LO, same circuit).

With the shipped OTA the sign-off run of commit a54c256 stopped the same way at ss_cold at 10 MHz, in the function
run at 808 ns and the model bench's run at 215 ns. A smooth LO phased like the pulse (tanh of 8 sin) ran both
through, but its IM3 slope read 3.7 at tt and 4.4 at ss_cold against 2.9 with the pulse LO.

Fix: the whole-circuit runs go back to the default solver, Sparse, with the pulse LO. Sparse ran the stopped runs
through before, and it costs about a quarter more time in the whole-circuit transients. The re-enable deck keeps
KLU and its own pulse LO, and has run through at every corner.
