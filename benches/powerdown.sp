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
save i(vdd) v(vdd) v(iref) v(xtop.ph1) v(xtop.bias_en) @m.xreference.xmirror.msky130_fd_pr__pfet_01v8[id]
tran 5p 300n 0 20p
let supply_ua = -i(vdd)*1e6
meas tran idd_ua avg supply_ua from=150n to=300n
* The iref pin is open in power-down, so the reference's own mirror takes it to that rail and delivers only
* leakage. The total counts that current too.
let iref_ua = @m.xreference.xmirror.msky130_fd_pr__pfet_01v8[id]*1e6
meas tran reference_ua avg iref_ua from=150n to=300n
meas tran iref_pin_v avg v(iref) from=150n to=300n
let total_ua = supply_ua + iref_ua
meas tran idd_with_iref_ua avg total_ua from=150n to=300n
meas tran ph1_max_v max v(xtop.ph1) from=150n to=300n
.endc

.end
