# The flow's slow corner was not the slowest library

The first flow run took the hot slow library, sky130_fd_sc_hd__ss_100C_1v60, as its slow corner. Timed one
library at a time afterwards, the routed sequencer had 6.51 ns of setup slack with it but 6.05 ns with
sky130_fd_sc_hd__ss_n40C_1v60, so the flow was repairing and reporting against a corner that was not the worst
one.

Cause: at 1.60 V the kit's cells are slower cold than hot (temperature inversion), and the specification's
ss_cold corner sits at -40 C and 1.62 V.

Fix: SLOW_LIB_FILES is now the -40 C library at 1.60 V. On the block routed with it, the 100 C slow library
gives 6.46 ns of setup slack and the -40 C one 6.04 ns. The fast corner stays at ff_n40C_1v95, which gives the
least hold slack of the ff libraries (0.144 ns against 0.157 ns at 100 C).
