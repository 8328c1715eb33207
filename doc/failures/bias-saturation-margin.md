# Bias mirrors under 100 mV of saturation margin

The operating point of the bias block in its network left several devices short of 100 mV of V_DS - V_DSAT:
the mirror devices under the cascodes (xmref, xmota, xmpf, xmq) at 69 to 75 mV at ff_hot, the vcm sink's
cascode xmcq at 24 mV and the ib_gm cascode xm5c at 28 mV at ss_hot, xm6 at 94 mV at ss_cold, and the vcm
buffer pair at 84 to 98 mV at ff_hot. vcm sat at 0.502 V at ss_hot against the 0.5 V lower end of its range.

Causes and fixes:
- The 20 uA through the 14 kohm rcasc raised the cascode gates only 0.25 V at ff_hot (res low), less than the
  mirror devices' V_DSAT of 0.22 V plus the cascodes' V_GS. rcasc is now 16 kohm and the cascodes are twice as
  wide, which gives the mirror devices 145 to 224 mV and the cascodes 234 mV or more.
- The vcm sink stacked two devices under vcm, which is 0.5 V at ss. xmq now sinks from vcm directly; the
  follower holds vcm, so the sink's output resistance does not matter.
- xm6 and xm5c share the 0.8 V between vddb and ib_gm at 1.62 V, and the core current through rcasp moves
  vcp with temperature, so one of them ran short at each end. xm5c is four times as wide, rcasp is 10 kohm, and
  ib_gm sits 70 to 120 mV lower (the transconductor's ib_gm diode is twice as wide). xm6 now has 125 mV at
  ss_cold and xm5c 197 mV at ss_hot.
- The vcm buffer's diodes are four times as wide, so dref sits lower and leaves the pair 200 mV or more.
- The buffer's mirror xmemir sits 0.5 V higher than its diode. As a 2 x copy it carried about 7% more and held
  vcm 10 to 20 mV under vref. It is a 1.75 x copy, so vcm is now 6 to 15 mV above vref (0.527 V at ss_hot).
- Wider diodes at L = 1 um cut that error too, but the 0.8 pF at dref slowed the vcm loop and the start-up
  bench rose to 164 ns at ff_hot. L = 1 um on the vbpf mirror did the same through 1.7 pF at vbpf.

The op_margin bench now gives 125 to 188 mV as the bias block's least margin.
