porphase bias and baseband start-up

* SUPPLY AND CONTROL
* Both starts begin from the operating point with bias_en low, the zero-current state that power-down leaves
* (vbp at vdd, n1 at 0). The first holds it for 50 ns of transient before bias_en rises. The second rises at
* 2 ns, before its outputs, held at the supply in the operating point, bleed into the combiner.
vsup vdd 0 {vdd}
.include reference.spice
vsource_en_a en_in_a 0 pulse({vdd} 0 50n 0.2n 0.2n 1u 2u)
vsource_en_b en_in_b 0 pulse({vdd} 0 2n 0.2n 0.2n 1u 2u)
xenable_a en_in_a 0 0 vdd vdd bias_en_a sky130_fd_sc_hd__inv_2
xenable_b en_in_b 0 0 vdd vdd bias_en_b sky130_fd_sc_hd__inv_2

* TRIM
* The corner's shipped code from the trim table, through the trim decoder, sets R1 in both copies.
.include trim_pins.spice
xdecoder vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder

* DISCHARGED START
xreference_a vdd iref_a reference_current
xbias_a vdd 0 iref_a bias_en_a ib_gm_a ib_ota_a vcm_a bias
xgm_a vdd 0 rf_a lx_a ib_gm_a bias_en_a transconductor
rsource_a rf_a 0 {r_source}
lext_a lx_a lx_loss_a 10n
rext_a lx_loss_a 0 5.65
xswitch_a 0 lx_a 0 0 0 0 a1_a a2_a a3_a a4_a vcm_a switch_bank
xcombiner_a 0 a1_a a2_a a3_a a4_a vcm_a vg_p_a vg_n_a out_p_a out_n_a sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
xota_a vdd 0 vg_p_a vg_n_a out_p_a out_n_a vcm_a ib_ota_a bias_en_a ota
cload_p_a out_p_a 0 {c_load}
cload_n_a out_n_a 0 {c_load}

* OTA OUTPUTS AT THE SUPPLY
xreference_b vdd iref_b reference_current
xbias_b vdd 0 iref_b bias_en_b ib_gm_b ib_ota_b vcm_b bias
xgm_b vdd 0 rf_b lx_b ib_gm_b bias_en_b transconductor
rsource_b rf_b 0 {r_source}
lext_b lx_b lx_loss_b 10n
rext_b lx_loss_b 0 5.65
xswitch_b 0 lx_b 0 0 0 0 a1_b a2_b a3_b a4_b vcm_b switch_bank
xcombiner_b 0 a1_b a2_b a3_b a4_b vcm_b vg_p_b vg_n_b out_p_b out_n_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
xota_b vdd 0 vg_p_b vg_n_b out_p_b out_n_b vcm_b ib_ota_b bias_en_b ota
cload_p_b out_p_b 0 {c_load}
cload_n_b out_n_b 0 {c_load}
.ic v(out_p_b)={vdd} v(out_n_b)={vdd}

* Gear integration: trapezoidal steps leave a slow false current in the ib_ota reading.
.options method=gear

.control
* The bias currents are read as the drain currents of the diodes that take them.
save v(trim_code) v(vdd) v(bias_en_a) v(bias_en_b) v(xbias_a.vbp) v(xbias_a.n1) v(xbias_b.vbp) v(xbias_b.n1) v(vcm_a) v(vcm_b) v(out_p_a) v(out_n_a) v(out_p_b) v(out_n_b)
+ @m.xgm_a.xmref.msky130_fd_pr__nfet_01v8[id] @m.xgm_b.xmref.msky130_fd_pr__nfet_01v8[id]
+ @m.xota_a.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota_b.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 350n
meas tran trim_code find v(trim_code) at=1n
if trim_code lt 0
  echo "error: the trim table has no code for this supply and temperature"
end
let igm_a = @m.xgm_a.xmref.msky130_fd_pr__nfet_01v8[id]
let igm_b = @m.xgm_b.xmref.msky130_fd_pr__nfet_01v8[id]
let iota_a = @m.xota_a.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
let iota_b = @m.xota_b.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
let ocm_a = (v(out_p_a) + v(out_n_a))/2
let ocm_b = (v(out_p_b) + v(out_n_b))/2
meas tran t_enable_a when v(bias_en_a)={vdd/2} rise=1
meas tran t_enable_b when v(bias_en_b)={vdd/2} rise=1

* The zero-current state just before each start.
meas tran vbp_off_a find v(xbias_a.vbp) at=45n
meas tran n1_off_a find v(xbias_a.n1) at=45n
meas tran vbp_off_b find v(xbias_b.vbp) at=1n
meas tran n1_off_b find v(xbias_b.n1) at=1n
meas tran ocm_start_b find ocm_b at=10p
meas tran gm_a_end find igm_a at=340n
meas tran ota_a_end find iota_a at=340n
meas tran vcm_a_end find v(vcm_a) at=340n
meas tran ocm_a_end find ocm_a at=340n
meas tran gm_b_end find igm_b at=340n
meas tran ota_b_end find iota_b at=340n
meas tran vcm_b_end find v(vcm_b) at=340n
meas tran ocm_b_end find ocm_b at=340n

* Last time each quantity sits outside 5% of its end value.
let outside_a = (abs(igm_a/gm_a_end - 1) gt 0.05) or (abs(iota_a/ota_a_end - 1) gt 0.05) or (abs(v(vcm_a)/vcm_a_end - 1) gt 0.05) or (abs(ocm_a/ocm_a_end - 1) gt 0.05)
let outside_b = (abs(igm_b/gm_b_end - 1) gt 0.05) or (abs(iota_b/ota_b_end - 1) gt 0.05) or (abs(v(vcm_b)/vcm_b_end - 1) gt 0.05) or (abs(ocm_b/ocm_b_end - 1) gt 0.05)
let settle_a_ns = (vecmax(time*outside_a) - t_enable_a)*1e9
let settle_b_ns = (vecmax(time*outside_b) - t_enable_b)*1e9
let settle_ns = (settle_a_ns + settle_b_ns + abs(settle_a_ns - settle_b_ns))/2

* Both starts from the zero-current state, the second with its outputs at the supply.
let supply = vecmax(v(vdd))
let from_zero_current = (vbp_off_a gt 0.95*supply) and (n1_off_a lt 0.05) and (vbp_off_b gt 0.95*supply) and (n1_off_b lt 0.05) and (ocm_start_b gt 0.95*supply)
print from_zero_current settle_a_ns settle_b_ns settle_ns
.endc
.end
