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

Fix: the fast half now carries most of the gain. xmsink is 13 times xmc3 and sinks about 200 uA of the tail
instead of 80 uA, and the tail has six more units, so the pair current is unchanged. The CMFB pair, its diodes
and the slow half keep their sizes and currents, and the output common mode stays within 11 mV of vcm (23 mV
before). The OTA takes 120 uA more (2.26 mA in the OTA hand bench at tt), and its gain at 10 MHz, its
gain-bandwidth and its input noise there move by 0.1 dB, 1.2% and 0.8%.

Stability bench runs on the working tree (`signoff sim ... stability`), 1 pF / no load on each IF pin, with the
damping of the common-mode step run beside them where it was run:

| corner | CMFB loop (deg) | output cut (deg) | differential loop (deg) | step damping, 1 pF |
|---|---|---|---|---|
| tt | 59.8 / 63.9 | 58.4 | 78.6 | not run |
| ss_cold | 67.8 / 72.1 | 48.2 | 65.4 | 0.53 |
| ss_hot | 61.2 / 64.9 | 60.7 | 86.9 | not run |
| ff_hot | 53.4 / 57.3 | 70.7 | 107.7 | 0.49 |

The output cut, which crosses unity near 430 MHz, is the lowest loop at ss_cold. It read 62.2 deg there before
the fast path was made stronger.

The load bias loop, cut at vbload, now sits near unity gain at DC (0.93 to 1.12 over the sign-off corners and
crossings), because the fast half corrects what the loads do. Where it stays under unity it has no crossing.

Steps that did not work, CMFB loop at ff_hot with 1 pF:

- Sense feed-forward capacitors of 250 fF in place of 32 fF: 37.9 deg.
- Twice the Miller zero resistor: 41.5 deg, with the differential margin down from 107 to 72 deg.
- A faster load diode (xmlb and the fold's output mirror doubled): 31.3 deg.
- The CMFB pair split 5:1 towards xmc1a with the tail replica carrying the rest of the load diode's current:
  57.6 deg, but the output common mode sat 67 mV below vcm at ss_cold.
- xmc1a at 35 uA with xmc3, xmc2 and the CMFB tail scaled to it, and xmsink 5.7 times xmc3: 49.7 deg, but in
  the model bench's two-tone transient at ss_cold the IM3 at the lower blocker level doubled (intercept -13.4
  against -10.1 dBm, slope 2.43), while the same sink current from the 15 uA half gave -10.5 dBm and 3.28.
- xmsink three times larger with xmc3 unchanged: 56.8 deg, but the output cut then had a pair of
  right-half-plane poles near 15 MHz.
