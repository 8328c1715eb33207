# Out-of-band IIP3 on the transistors

The specification asks for an out-of-band IIP3 of at least -5 dBm with tones 50 and 100 MHz above the wanted
910 MHz. We measure it on the whole circuit in the model bench's own transient (tones at 960 and 1010 MHz, -36 and
-30 dBm each from the 50 ohm source, the IM3 at the 10 MHz IF fitted on a 10 ps grid) and report the lower level.
Before this work the circuit gave -17.0 dBm at tt (hand run of the same transient on the signed-off circuit).
Three attempts were made, each run by hand with the model bench outside the sign-off run. The shipped design is
attempt 2 with the transconductor's error amplifier re-biased for its saturation margins, which raised the
transconductor's cubic term by 2.5 dB and took the tt intercept from -4.1 to -5.9 dBm (hand runs of the model
bench at tt before and after); its figures at every corner are in the README's table.

| attempt | change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | C_F = 2 pF across each R_F, in the OTA cell | -5.0 dBm | not run | not run | not run |
| 2 | and the OTA scaled by 1.5 in current, xcin, R_F raised by 15% | -4.1 dBm | -10.4 dBm | -7.5 dBm | -4.1 dBm |
| 3 | and C_H raised by a third (arm pole near 22 MHz) | -5.3 dBm | -11.9 dBm | not run | not run |

## What limits it

- Attempt 1 cut the OTA pair's error voltage at the beats from 41 and 37 mV to 10 and 8.5 mV at -36 dBm, about
  12 dB, which takes the OTA's own share of the IM3 down by some 35 dB. The intercept rose by only 12 dB, so
  another mechanism took over.
- The IM3 on the arms (a1 - a3), before any baseband amplifier, refers to -3 to -4 dBm at tt in attempts 1 and
  2. The arms therefore already carry an intercept near the specification's limit, and the baseband can only
  lose from there.
- The model bench splits the terms it knows. At tt in attempt 2 the transconductor's input side gives +3.6 dBm,
  its output side +18.5 dBm and the OTA pair on its error voltage +1.5 dBm. Taken in phase they give -0.7 dBm,
  against -4.1 dBm on the transistors. The rest, about -1.5 dBm at tt, -10 dBm at ss_cold, -7 dBm at ss_hot and
  -0.5 dBm at ff_hot, is not in the model. It tracks the switches' gate overdrive (vdd - vcm - V_T: lowest at
  ss_cold, highest at ff_hot), which points at the on-resistance of the mixer switches modulated by the blocker
  swing at the switch node (about 40 mV a tone at -36 dBm).
- Attempt 3 lowered the arm impedance at the beats and made the intercept worse by 1.2 to 1.5 dB, so the arm
  pole is not the lever here.

## What would move it

The switch node's blocker swing or the switches' sensitivity to it: wider switches (less on-resistance to
modulate, at the cost of LO drive power and edge rate), a higher gate drive of the switches, or a lower
impedance at lx at 50 to 100 MHz from the wanted channel. Each changes the drawn switch bank and the LO
generator, which the next drawing work redraws, so none was tried here. The figure stays printed as unmet by the
stretch project row ``oob_iip3_transistors``.
