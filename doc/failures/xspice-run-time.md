# Co-simulated decks ran twice as slowly as needed

A 200 ns slice of the function bench took 88 s at tt, which put the whole CI run near 45 minutes on 8 cores.

Cause: ngspice cuts its truncation error tolerance trtol from 7 to 1 whenever an XSPICE device is present, and
the d_cosim sequencer is one.

Fix: `set xtrtol=7` in the sign-off configuration's start-up lines. The same slice took 43 s. The sequencer
only moves at 50 MHz and the bridges keep their own breakpoints, so the analog step control is the usual one.
