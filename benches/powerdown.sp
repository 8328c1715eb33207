porphase power-down bench: idle supply current with the LO and clk_seq running

.include ../cells/porphase.spice
.include ../build/sequencer_gates.spice
.include fixture.spice

* en stays low for the whole run
.param t_en=1

* RF SOURCE
* Quiet, but the pin still sees the 50 ohm source.
rsource rf_in 0 {r_source}

.control
save i(vdd) i(vreference) v(vdd) v(xtop.ph1) v(xtop.bias_en)
tran 5p 300n 0 20p
let supply_ua = -i(vdd)*1e6
meas tran idd_ua avg supply_ua from=150n to=300n
* iref's 20 uA comes from its own rail and leaves to vss in power-down; the total counts it too.
let total_ua = -(i(vdd)+i(vreference))*1e6
meas tran idd_with_iref_ua avg total_ua from=150n to=300n
meas tran ph1_max_v max v(xtop.ph1) from=150n to=300n
.endc

.end
