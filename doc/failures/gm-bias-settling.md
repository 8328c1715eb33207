# Transconductor bias settled in 163 ns

With the ib_gm current read at the transconductor's diode, the start-up bench gave 163 ns at tt, most of the
100 ns that the sequence allows bias and vcm, and the IF amplitude crept up for another 100 ns after sw_en.

Cause: the nfet gate node carries 2.5 pF of coupling MIM and the 200 um gate, fed through 20 kohm, a time
constant near 56 ns; the pfet's self-bias feed was the same.

Fix: both feeds are 5 kohm. At 900 MHz the gate still sees the source through 70 ohm of coupling reactance, so
the feed's noise at the gate stays near 3% of the source's. The start-up bench gave 89 ns at tt.
