# OTA common mode 100 mV low at ff, 1.62 V and 125 C

At the crossing with ff transistors, a 1.62 V supply, 125 C and low passives, the start-up bench ended with the
OTA output common mode at 0.39 V against a vcm of 0.496 V. The stability bench found the load-bias loop (cut at
vbload) with a gain of 0.67 at 1 kHz, so it never crossed unity and the bench stopped. The four sign-off corners
were within 11 mV.

Cause: the diodes under the CMFB pair (xmc3, and xmc5 with xmc5c) were standard nfets, which needed 0.71 to
0.75 V at that corner. The pair's source sits only about 0.3 V above vcm there, so xmc1a, xmc1b, xmc2 and the
replica cascode xmrt all went into triode. The CMFB then had no range left to raise the load current, and the
loads could not pull x_p and x_n down far enough.

Fix: the CMFB diodes and every mirror taken from them (xmc3, xmc4, xmsink, xmlsense, xmc5, xmc5c, xmf, xmfc) are
now nfet_01v8_lvt, which brings dc1 and dc3 down by about 0.12 V. That alone left the outputs up to 24 mV above
vcm at ff_hot, because the tail replica now supplied slightly more than its share. xmrs went from 1.24 to 1.2
units (24 uA), which centres the offsets.

Results of the stability and start-up benches, on schematics:

| corner | ocm - vcm (mV) | worst OTA loop (deg) | DM loop (deg) | settle (ns) |
|---|---|---|---|---|
| tt | +9.3 | 66.9 | 70.2 | 49.1 |
| ss_cold | -4.3 | 61.7 | 75.6 | 44.6 |
| ss_hot | -10.5 | 67.6 | 70.3 | 61.7 |
| ff_hot | +12.9 | 62.4 | 64.0 | 51.5 |
| ss, 1.62 V, -40 C, passives high | -4.3 | 61.7 | 76.0 | 44.5 |
| ff, 1.62 V, 125 C, passives low | -16.1 | 70.4 | 70.4 | 46.1 |
| ss, 1.62 V, -40 C, passives low | -4.3 | 66.7 | 66.7 | 45.6 |
| tt, 1.8 V, -40 C, passives low | +7.8 | 65.7 | 68.5 | 43.0 |
| ff, 1.98 V, 125 C, passives high | +12.9 | 66.3 | 73.1 | 52.1 |

Every start from zero current passed, and the start with the outputs at the supply released at every corner. In
the OTA hand bench at tt the current (1.436 mA), the input noise (3.72 nV/rtHz at 10 MHz), the gain and the
10 MHz swing are unchanged. In the same bench at ff, 1.62 V and 125 C (typical passives) the input pair still sits at the edge of saturation (x_p near
0.66 V, the tail near 0.79 V), so the open-loop gain there is 32 dB against 43 dB at tt. The closed-loop
distortion at 10 MHz improved from 0.92% to 0.52%.

One step did not work alone. The lvt diodes without the replica change moved the crossing corners up by 7 to
13 mV and left ff_hot at +24 mV, twice its earlier offset.
