# iref sunk to vss in power-down

In power-down an nfet pulled the iref pin to vss, so the reference's 20 uA still flowed, while the
specification asks that no bias flows in power-down. The benches drove iref from an ideal current source, which
hid the fault, since it forces any node voltage it needs.

Fix: the pin reaches the bias block through a pfet switch (xenref) that is off in power-down, and vbn is held
at vss behind it. The benches take the 20 uA from a kit pfet mirror on the reference's own rail, so an open pin
rises to that rail. At ff_hot the powerdown bench reads 40 pA into the pin, with the pin at 1.98 V. When enabled
the switch drops 7 to 18 mV, and the pin sits at 1.05 to 1.19 V, inside the mirror's compliance (it stays within
1.2% of 20 uA up to 1.2 V at 1.62 V).
