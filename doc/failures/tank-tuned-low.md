# Tank resonated at 714 MHz

The first switch bank put 2.1 pF of MIM at lx. An AC run of the transconductor, switch bank and 10 nH tank with
one switch held on peaked at 714 MHz instead of 900 MHz.

Cause: the drains of the 200 um nfet and 320 um pfet of the transconductor and the four 120 um switches already
give about 2.9 pF at lx, through Cc and Cx, which are near shorts at 900 MHz.

Fix: the tank cap is now one 10 um x 10 um MIM (0.21 pF) that only tunes, and the same AC run peaks at 889 MHz.
