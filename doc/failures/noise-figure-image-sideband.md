# Noise figure counted the image sideband's source noise

The noise estimate divided the baseband noise by 2 k T R_s G^2, as if the source's noise reached the IF through
both sidebands at the wanted gain. The combiner rejects the image by 35 to 50 dB, so the source's share at the
output is half that, and the figure read 2 to 2.4 dB low. Corrected, the first cut gave about 9.1 dB at tt,
11.2 dB at ss_hot and 10.05 dB at ff_hot.

Cause: the bench's definition. The circuit's share was the combiner's noise against the arm gain (about 8.4 of a
noise factor of 13 at ss_hot).

Fix: the bench measures both sideband gains from the source EMF at the corner's shipped code, in one transient
whose tone moves to the image, and takes F = N_out / (k T0 B (G_usb + G_lsb)), with the RF part's factor at each
sideband weighted by that sideband's gain. It prints nf_dsb_db, nf_ssb_db and the image gain. In the circuit the
combiner's impedance went down by a third (R1 3.35 kohm with C1 4.75 pF, R_S 660 ohm, R_F 5.34 kohm) and R_H up
from 750 ohm to 1 kohm, which raised the arm gain. The first run with these values gave 7.6 dB at tt and 9.5 dB
at ss_hot (schematic, before the LO and transconductor repairs).
