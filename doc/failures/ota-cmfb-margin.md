# OTA CMFB loop under 45 deg

Cut at its sense (the gates of xmc1a and xmc1b moved to a probe, every other loop closed), the OTA's CMFB loop
crossed unity near 40 MHz with 40.4, 48.7, 43.4 and 33.9 deg at tt, ss_cold, ss_hot and ff_hot, 1 pF on each IF
pin (42.8 to 51.2 deg with no load). A 10 uA common-mode current step into both IF pins rang at 42 MHz with a
damping ratio of 0.29 at ff_hot. The stability bench cut the common mode only at the OTA outputs, where the output
stage's Miller loops close as well and dominate the return ratio, so its worst loop read 51 to 61 deg and the
CMFB loop's crossing never showed.

Cause: with the sense cut, the input common-mode path through R_F and C_F is a positive loop, so the return ratio
starts near 180 deg with a right-half-plane pole near 6 MHz. The margin is that pole's lead less the lag of the
rest of the loop at the crossing. Most of the CMFB gain went through the slow half (xmc1b, the fold and the load
diode into the first-stage loads), whose mirrors add their lag near 40 MHz. The fast half (xmc1a, xmc3 and the
tail sink xmsink) carried the smaller part.

Fix: the fast half now carries most of the gain. xmc1a runs at 35 uA instead of 15 uA (xmc2 and the CMFB tail
scaled to match, 5 units), and xmsink is 5.7 times xmc3 and sinks about 200 uA instead of 80 uA. The tail has six
more units, so the pair current is unchanged. xmc3 is scaled with xmc1a, so the pole at dc1 stays where it was.
The slow half keeps its 15 uA, and the output common mode stays within 19 mV of vcm (23 mV before). The OTA
takes 160 uA more (2.31 mA in the OTA hand bench at tt), while its gain, gain-bandwidth and input noise there are
unchanged.

Stability bench runs on the working tree (`signoff sim ... stability`), 1 pF / no load on each IF pin, with the
damping of the common-mode step run beside them:

| corner | CMFB loop (deg) | output cut (deg) | differential loop (deg) | step damping |
|---|---|---|---|---|
| tt | 54.6 / 58.0 | 60.4 | 77.7 | 0.47 / 0.48 |
| ss_cold | 61.2 / 64.7 | 51.8 | 64.2 | 0.50 / 0.51 |
| ss_hot | 56.2 / 59.3 | 63.8 | 86.2 | 0.49 / 0.50 |
| ff_hot | 49.7 / 53.1 | 72.3 | 107.1 | 0.44 / 0.46 |

The load bias loop, cut at vbload, now sits near unity gain at DC (0.97 to 1.28 over the sign-off corners and
crossings), because the fast half corrects what the loads do. Where it stays under unity it has no crossing.

Steps that did not work, CMFB loop at ff_hot with 1 pF:

- Sense feed-forward capacitors of 250 fF in place of 32 fF: 37.9 deg.
- Twice the Miller zero resistor: 41.5 deg, with the differential margin down from 107 to 72 deg.
- A faster load diode (xmlb and the fold's output mirror doubled): 31.3 deg.
- The CMFB pair split 5:1 towards xmc1a with the tail replica carrying the rest of the load diode's current:
  57.6 deg, but the output common mode sat 67 mV below vcm at ss_cold.
- xmsink three times larger with xmc3 unchanged: 56.8 deg, but the output cut then had a pair of
  right-half-plane poles near 15 MHz, and at 2.5 times the output cut fell to 48.2 deg at ss_cold. The larger
  gate on dc1 lowered its pole, and the stronger fast path reached the output stage's crossing.
