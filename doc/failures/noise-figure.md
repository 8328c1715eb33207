# Noise figure of 11 to 12 dB

The first noise estimates gave 11.0 dB at tt and 12.2 dB at ss_hot against the 10 dB row.

Cause: three faults. The OTA's first-stage nfet loads (20/0.3) had more gm than the input pair and a large 1/f
share at 10 MHz, so the OTA's noise factor term was 8.3 against the 1.2 of the budget. The summing resistor R_F
(5.4 kohm) put its own 9 nV/rtHz a side straight onto the output, 42% of the baseband noise after the OTA was
mended. And the bench's `noise ... lin 3 f1 f2 f3 1` line read f2 as the stop frequency and f3 as the
summary count, so it integrated half the band it divided by and showed every baseband term at half its size.

Fix: the OTA has a 480/0.35 input pair at 270 uA a side and 20/2 loads at a quarter of its gm, with the CMFB
folded onto the load gates (OTA term 0.4 at tt). R_F is 8.1 kohm: the gain before it is unchanged, so its noise
falls against the signal as it grows, up to what the OTA swing at -25 dBm allows. The transconductor mirror went
to 1:67 (3.4 mA, 51 mS). The noise run now takes start and stop only, and a test on a plain resistor checks
that the density comes back as 4kTR. The estimate gave 8.9 dB at ss_hot and 7.8 dB at ff_hot.
