# OTA loop margin fell with C_F and a wider first stage

With C_F = 2 pF across each R_F the differential loop kept 63 to 102 deg on the original OTA. Scaling the OTA by
1.5 for the noise figure and for more gain at the beats took the differential margin to 48 deg at ss_cold and
58 deg at tt (stability bench, hand runs). A larger Miller capacitor (2.2 pF), a stronger output stage (2x) and a
500 ohm resistor in series with C_F did not help: 45 to 51 deg at ss_cold.

Cause: above the pole of R_F C_F the feedback factor rises towards C_F / (C_F + C_in), about 0.5 with the pair's
gate capacitance. The loop gain then stays near 2 from 100 to 400 MHz instead of falling with the open-loop gain,
and it crosses unity near 950 MHz, past the output pole, with the phase falling steeply there. The wider first
stage raised that plateau by its larger gm.

Fix: a 0.5 pF MIM (xcin) between the OTA inputs holds the high-frequency feedback factor down, so the loop crosses
unity lower. The differential margin is 63 deg at ss_cold and 77 deg at tt in the hand runs. A baseband .noise
run at ff_hot, scaled by the gain, puts its cost near 0.08 dB of noise figure (1 pF would cost about 0.1 dB
more). The error voltage at the
beats fell a little, since the same capacitor shunts the blocker current at the summing nodes.
