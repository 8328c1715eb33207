porphase function bench: wake-up from en, conversion gain, supply power

.include ../cells/porphase.spice
.include ../cells/sequencer_cosim.spice
.include fixture.spice

* RF SOURCE
* Wanted tone at LO + IF, -40 dBm available from r_source.
.param f_rf={f_lo/2+f_if}
.param emf={sqrt(8*r_source*1e-3*pwr(10,-40/10))}
vrf rf_emf 0 dc 0 sin(0 {emf} {f_rf})
rsource rf_emf rf_in {r_source}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in) v(ready) v(en) i(vdd) v(vdd) v(trim_code)
tran 5p 1u 0 20p
let supply_mw = -i(vdd)*v(vdd)*1e3
meas tran power_mw avg supply_mw from=600n to=1000n
wrdata function.txt v(if_p) v(if_n) v(rf_in) v(ready) v(en) v(trim_code)
.endc

.end
