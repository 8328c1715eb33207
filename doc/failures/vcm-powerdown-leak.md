# vcm rose to 1.66 V in power-down at ff_hot

With bias_en low at ff, 1.98 V, 125 C, leakage into the 20 pF vcm node charged it to 1.66 V. The buffer's nfet
follower can only source current, so after wake-up vcm would have stayed high until it leaked back.

Cause: nothing held vcm in power-down, and the off currents into the node exceeded those out of it.

Fix: an nfet pull-down on vcm, on in power-down.
