# Transconductor error amplifier tail in triode

The operating point of the transconductor in its network put the error amplifier's tail (xmatail) in triode at
every corner, with V_SD of 0.21 to 0.24 V against a V_DSAT of 0.34 to 0.61 V. It carried 41 to 46% less than
the 2 ib_gm it was sized for, and the feed device xmafeed sat 66 mV into triode at ss_cold.

Cause: the tail and its reference diode were svt pfets at L = 1 um and 11 uA/um. The diode needed 1.50 to
1.53 V of V_SG at 1.62 V, which left the feed only 0.1 V. The tail shares the mirror's V_SG, so its V_DSAT was as
large, while the pair above it leaves it only 0.3 to 0.37 V at the hot corners (gate_p sits 0.71 V under vdd
at ff_hot).

Fix:
- The diode and the tail are svt pfets at L = 0.5 um and 48 um wide, near 1 uA/um, where V_DSAT is 0.09 to
  0.15 V. lvt devices of the same size read 95 mV of margin on the diode at ff_hot, since an lvt diode's
  V_GS - V_DSAT is little more than its threshold there.
- The tail carries one ib_gm. At two, the wide pair's gm raised the replica loop's crossover towards the poles
  of the 5 kohm gate feeds, and its phase margin fell to 34 to 42 deg.
- The pair is 24 um lvt and the mirror under it W/L = 2 at L = 2 um, which puts amir near the gate_n voltage
  and holds out within 3 mV of rep at every corner.
- The ib_gm diode, the replica sink and the feed are twice as wide at the same ratios, which lowers ib_gm by
  70 to 120 mV and leaves the ib_gm source in the bias block room for its cascode.

The op_margin bench now gives 177 to 225 mV as the transconductor's least margin, and the transconductor,
stability and start-up rows hold at every corner.
