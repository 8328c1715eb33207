porphase bias and baseband start-up

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
* bias_en rises 2 ns into the run, before the outputs held at the supply can bleed into the combiner.
vsource_en en_in 0 pulse({vdd} 0 2n 0.2n 0.2n 1u 2u)
xenable_a en_in 0 0 vdd vdd bias_en_a sky130_fd_sc_hd__inv_2
xenable_b en_in 0 0 vdd vdd bias_en_b sky130_fd_sc_hd__inv_2

* DISCHARGED START
iref_a vdd iref_a 20u
xbias_a vdd 0 iref_a bias_en_a ib_gm_a ib_ota_a vcm_a bias
xgm_a vdd 0 rf_a lx_a ib_gm_a bias_en_a transconductor
rsource_a rf_a 0 {r_source}
lext_a lx_a lx_loss_a 10n
rext_a lx_loss_a 0 5.65
xswitch_a 0 lx_a 0 0 0 0 a1_a a2_a a3_a a4_a vcm_a switch_bank
xcombiner_a vdd 0 a1_a a2_a a3_a a4_a vcm_a vg_p_a vg_n_a out_p_a out_n_a 0 0 vdd combiner
xota_a vdd 0 vg_p_a vg_n_a out_p_a out_n_a vcm_a ib_ota_a bias_en_a ota
cload_p_a out_p_a 0 {c_load}
cload_n_a out_n_a 0 {c_load}

* OTA OUTPUTS AT THE SUPPLY
iref_b vdd iref_b 20u
xbias_b vdd 0 iref_b bias_en_b ib_gm_b ib_ota_b vcm_b bias
xgm_b vdd 0 rf_b lx_b ib_gm_b bias_en_b transconductor
rsource_b rf_b 0 {r_source}
lext_b lx_b lx_loss_b 10n
rext_b lx_loss_b 0 5.65
xswitch_b 0 lx_b 0 0 0 0 a1_b a2_b a3_b a4_b vcm_b switch_bank
xcombiner_b vdd 0 a1_b a2_b a3_b a4_b vcm_b vg_p_b vg_n_b out_p_b out_n_b 0 0 vdd combiner
xota_b vdd 0 vg_p_b vg_n_b out_p_b out_n_b vcm_b ib_ota_b bias_en_b ota
cload_p_b out_p_b 0 {c_load}
cload_n_b out_n_b 0 {c_load}
.ic v(out_p_b)={vdd} v(out_n_b)={vdd}

* Gear integration: after uic, trapezoidal steps leave a slow false current in the ib_ota reading.
.options method=gear

.control
* The bias currents are read as the drain currents of the diodes that take them.
save v(vdd) v(bias_en_a) v(vcm_a) v(vcm_b) v(out_p_a) v(out_n_a) v(out_p_b) v(out_n_b)
+ @m.xgm_a.xmdiode.msky130_fd_pr__nfet_01v8[id] @m.xgm_b.xmdiode.msky130_fd_pr__nfet_01v8[id]
+ @m.xota_a.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota_b.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 300n uic
let igm_a = @m.xgm_a.xmdiode.msky130_fd_pr__nfet_01v8[id]
let igm_b = @m.xgm_b.xmdiode.msky130_fd_pr__nfet_01v8[id]
let iota_a = @m.xota_a.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
let iota_b = @m.xota_b.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran t_enable when v(bias_en_a)={vdd/2} rise=1
let ocm_a = (v(out_p_a) + v(out_n_a))/2
let ocm_b = (v(out_p_b) + v(out_n_b))/2
meas tran gm_a_end find igm_a at=290n
meas tran ota_a_end find iota_a at=290n
meas tran vcm_a_end find v(vcm_a) at=290n
meas tran ocm_a_end find ocm_a at=290n
meas tran gm_b_end find igm_b at=290n
meas tran ota_b_end find iota_b at=290n
meas tran vcm_b_end find v(vcm_b) at=290n
meas tran ocm_b_end find ocm_b at=290n

* Last time each quantity sits outside 5% of its end value.
let outside_a = (abs(igm_a/gm_a_end - 1) gt 0.05) or (abs(iota_a/ota_a_end - 1) gt 0.05) or (abs(v(vcm_a)/vcm_a_end - 1) gt 0.05) or (abs(ocm_a/ocm_a_end - 1) gt 0.05)
let outside_b = (abs(igm_b/gm_b_end - 1) gt 0.05) or (abs(iota_b/ota_b_end - 1) gt 0.05) or (abs(v(vcm_b)/vcm_b_end - 1) gt 0.05) or (abs(ocm_b/ocm_b_end - 1) gt 0.05)
let settle_a_ns = (vecmax(time*outside_a) - t_enable)*1e9
let settle_b_ns = (vecmax(time*outside_b) - t_enable)*1e9
let settle_ns = (settle_a_ns + settle_b_ns + abs(settle_a_ns - settle_b_ns))/2
print settle_a_ns settle_b_ns settle_ns
.endc
.end
