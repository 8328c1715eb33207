# IM3 fit read the wanted tone's tail

The first two-tone transient took the wanted tone until 400 ns and the blockers after it. With C_F in place the
IM3 at -36 dBm a tone is about 0.08 mV at the outputs, some 63 dB under the wanted tone of the same level, and
the fit over the first IF period after the change read 20 mV. One period later it read within 6% of the value
found 200 ns later (hand runs at tt).

Cause: the IF response of the wanted tone at exactly f_IF decays over some 100 ns, and an IM3 60 dB below it
needs that tail under 0.1%.

Fix: the blockers come first, from en, at the lower level and then the higher one, and the wanted tone last. The
blockers' products that remain in the wanted window are 60 dB under the wanted tone and move its gain by less
than 0.01 dB. The run stays 800 ns long.
