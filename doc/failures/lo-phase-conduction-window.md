# LO phases too short above the switch conduction level

With the drawn 130 um switch as load, the LO phases spent 21.1% of the period above the switch conduction level
at tt and 14.5% at ss_cold, against 23.5%, and rose in 54 ps at tt and 75 ps at ss_cold. The level is vcm plus
the switch threshold at V_SB = 0.55 V: 1.35 V at tt (75% of the supply), 1.42 V at ss_cold (88%), 1.30 V at
ss_hot and 1.26 V at ff_hot. These figures are from the LO generator block bench at each corner.

Cause: a 3 um pre-driver nfet drove 66 um of driver gate, and the hvt driver pfet has only 0.55 V of overdrive
at ss_cold, so the top of each rise, where the switch turns on, was the slowest part of it. The chain also
started each phase a stage after the previous one ended, a gap at mid-supply that every edge then widened at
the conduction level (117 ps at ss_cold).

Fix: the driver pfets are svt on a rail of their own behind one shared 600 um hvt header, which lo_en turns on
and which holds the supply in power-down, with 4 pF of MOS gate on the rail. The chain is resized and skewed
towards the phase start, so neighbouring phases overlap below the level and meet at it with 2.5 to 13 ps
between them. The receivers and flop cores are 10% wider, which set the core delays that the skew works against. Each phase is now above the level for 23.77 to 24.77% of the period, edges are 25 to 47 ps, and the
LO path takes 6.82 mW at tt.

A version with separate pre-drivers for the driver pfet and nfet was tried to remove the driver's crowbar
current. It took 7.9 to 8.8 mW at tt, since a pre-driver slow enough on one edge to keep the two devices apart
made the other edge fight the opposite device, and it was dropped.
