bias hand bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/bias.spice

vsup vdd 0 {vdd}
vsref vddref 0 {vdd}
.include ../reference.spice
xreference vddref iref reference_current
* CONTROL
vpulse enb_src 0 pulse({vdd} 0 100n 0.2n 0.2n 1 2)
xinv enb_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2

xdut vdd 0 iref bias_en ib_gm ib_ota vcm bias

* LOADS
vmgm ib_gm gmd 0
xgmd gmd gmd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmota otad ib_ota 0
xhd vdda 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xotad otad otad vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* About 40 pF of arms and combiner behind 0.5 to 5 kohm.
xra vcm la 0 sky130_fd_pr__res_high_po w=1 l=0.8
xca la 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrb vcm lb 0 sky130_fd_pr__res_high_po w=1 l=2.1
xcb lb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrc vcm lc 0 sky130_fd_pr__res_high_po w=1 l=14.2
xcc lc 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
tran 0.1n 600n
meas tran t_en when v(bias_en)={vdd/2} rise=1
let igm = i(vmgm)
let iota = i(vmota)
meas tran igm_final find igm at=590n
meas tran iota_final find iota at=590n
meas tran vcm_final find v(vcm) at=590n
meas tran vref_final find v(xdut.vref) at=590n
meas tran idd_on avg i(vsup) from=550n to=590n
meas tran idd_off avg i(vsup) from=50n to=95n
meas tran idd_peak min i(vsup) from=100n to=400n
let egm = abs(igm/igm_final - 1) gt 0.05
let eota = abs(iota/iota_final - 1) gt 0.05
let evcm = abs(v(vcm)/vcm_final - 1) gt 0.05
let settle_gm_ns = (vecmax(time*egm) - t_en)*1e9
let settle_ota_ns = (vecmax(time*eota) - t_en)*1e9
let settle_vcm_ns = (vecmax(time*evcm) - t_en)*1e9
print settle_gm_ns settle_ota_ns settle_vcm_ns
.endc
.end
