# OTA output common mode rang after wake-up

In the whole-circuit function run at tt the output common mode overshot to 0.79 V about 120 ns after en and
rang four times near 22 MHz. Cut at vbload, the stability bench gave the load-bias loop a gain of 14 and 22 to
30 deg of phase margin. The start-up bench that begins with the OTA outputs at vdd also stayed latched at
ss_cold, with the inputs at 1.49 V, the pair cut off and both outputs at 1.6 V.

Cause: the whole load current came from the slow half of the CMFB (10 uA folded 3:1 into a 1:7.8 diode), so the
loop through the load gates had a gain of 14, and the 50 kohm filter, the diode and the fold put poles below
40 MHz. A dominant pole at vbload mended the margin but slowed the wake-up past 200 ns, because the diode node
cannot rise far above its final 1.0 V to charge the load gates. In the latched state the load gates sat just
below threshold, and the pair's leakage could not lift x_p and x_n far enough to turn on the output nfets.

Fix: about 70% of the diode current now comes from a replica of the tail (xmrs, held at the tail's voltage by
xmrt at the input common mode), so the loads follow the pair current over the corners and the CMFB only trims
them. The loop gain at vbload is 2.3 to 2.7 and the filter resistor is gone. The fast path is 6 x xmc3, with one
more tail unit to keep the pair current. When xmc1a's current falls below a third of its 10 uA, a detector pulls
both outputs down, which releases the latched state. The stability bench gives 62 deg or more on every loop at
the four corners, and the start-up bench settles in 46 to 60 ns. In the function run at tt the output common
mode now peaks at 0.65 V and stays within 10 mV of its final value from 100 ns after en (210 ns before), while
gain, wake-up and ready are unchanged. The OTA takes 75 uA more (1.45 mA).

Two steps on the way did not work:

- A plain ib_ota mirror as the fixed part left the output common mode up to 28 mV off vcm. The tail (L 0.5 um)
  changes its current by up to 17% against ib_ota with its source-drain voltage, and the mirror did not follow.
- The 2.55/2 diode tracked the 10 um load fingers only within 7%, and a simple mirror from dc3 to the fold
  drifted 3%. A 5/4 diode and self-cascoded mirrors hold the common mode within 13 mV of vcm at the sign-off corners and 16 mV at the crossings.
