# KLU for every deck broke the stability bench

The sign-off run of commit b532891 took 43 minutes on 8 cores against the 40 allowed. With `options = "klu"` in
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
