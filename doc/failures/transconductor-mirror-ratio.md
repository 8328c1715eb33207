# Transconductor current followed no mirror ratio

The inverter took 85 times ib_gm at ss_cold and 138 times at ff_hot, and supply power spread from 9.6 to 21.6 mW
over the corners.

Cause: the diode (w 3, nf 3) and the inverter's NMOS fingers (w 25, nf 25) fall in different model bins, since
the kit bins and shifts the threshold on the total width, and they sat at different drain voltages (0.81 to
0.87 V against 0.56 to 1.12 V).

Fix: one PMOS unit of the inverter, diode-connected as the inverter's PMOS is at DC, carries 4.8 ib_gm, and an
error amplifier moves the NMOS gate until the inverter's output sits at the replica's drain. Every PMOS unit then
has the replica's V_SG and V_SD in the same bin. A copy of the constant-gm core in ib_gm still swung the current
from 0.71 to 1.47 of tt, so ib_gm is a copy of iref alone. The transconductor now takes 3.27 to 4.91 mA (0.81 to
1.21 of tt) with gm of 47 to 55 mS (schematic, `transconductor` bench at each corner).
