# Model gain 2.75 dB low with the on-state switch node

The first cut of the model bench took the shunt at the switch node from the AC run with switch 1 held on and its
arm held at vcm. The node then showed 1.09 pF and 9.5 mS, most of it the on channel's coupling to its gate, which
is held at AC ground in that run. The model read 20.79 dB against 23.54 dB from the transistors at tt (run
`signoff sim signoff/porphase.toml model --corner tt`).

Cause: a time-invariant picture of a commutated switch. In the circuit the gate of the conducting switch is driven
by the LO, and the model's series R_T already stands for the switch. Counting the channel-to-gate current again as
a shunt at the node took about a third of the RF current away from the arms.

Fix: the shunt at the switch node is taken with every switch off (0.46 to 0.52 pF and the keeper), and R_T is the
DC on-resistance at vdd on the gate. The error is then 0.02 to 0.38 dB over the four corners (run
`signoff sim signoff/porphase.toml model` on commit 2716ad9's tree). The on-state RF impedance of the switch is
still printed as r_on_rf_ohm.
