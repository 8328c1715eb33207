# Transconductor gm of 23 mS at 2.3 mA

The first inverter (nfet 50 um, pfet 80 um, L 0.15 um) gave 22.8 mS at 900 MHz against the 40 mS budget.

Cause: both devices sat in strong inversion at 2.3 mA, with gm/Id near 5 each.

Fix: four times the width on both sides (nfet 200 um from a 4 um diode, pfet 320 um), which moves them towards
moderate inversion: 44.9 mS at 2.7 mA at tt with a fixed 50 uA feed, 40.9 mS at 125 C. The coupling caps went
to 2.5 pF a side so the larger gates still see over 90% of the input.
