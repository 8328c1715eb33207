# OTA output common mode 110 mV off vcm

The first OTA closed its CMFB loop on the gates of the output pfets and held the output common mode 110 mV from
vcm in the closed loop.

Cause: R_F and the polyphase network load the outputs with about 2 kohm of common-mode resistance, so the output
stage's common-mode gain was too low to correct the error.

Fix: the CMFB drives the first-stage nfet loads, so the output stage's gain is inside the loop; the error is now
under 3 mV.
