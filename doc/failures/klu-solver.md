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
"timestep too small" at node lo_p, at 785 and 721 ns, under KLU. Both ran through with Sparse, with figures in
line with their neighbours. Every run of the sign-off configuration ran through with KLU at every corner (run of
commit 12a4e6b), and ngspice repeats a run exactly, so they will keep doing so while the decks and cells stay as
they are. We kept KLU because Sparse would put CI back at 43 minutes. A whole-circuit run that stops this way after a change
must go back to Sparse (`.options sparse` after the fixture), and the sweep's own stopped points were run with
Sparse.
