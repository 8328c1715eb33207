ota hand bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/ota.spice

* Each OTA has its own supply so that i(vsup_cl) is one amplifier's current.
vsup_ol vdd_ol 0 {vdd}
vsup_cl vdd 0 {vdd}
ven bias_en 0 {vdd}
* VCM AND BIAS
* The bench holds vcm at the divider level behind 100 ohm and the bias block's decap.
vcmsrc vcms 0 {0.32*vdd}
rcm vcms vcm 100
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iota ib_ota 0 20u
iota2 ib_ota2 0 20u

* NETWORK
* Values follow the combiner at trim code 4: R_S 0.9 kohm, R_F 5.3 kohm, R1 4.4 kohm without its select switch,
* C1 3.1 pF as one cell.

* OPEN LOOP
* Inputs sit at vcm and each output carries c_load and the feedback network to vcm.
xol vdd_ol 0 ip_ol in_ol op_ol on_ol vcm ib_ota bias_en ota
vip ip_ol vcm dc 0 ac 0.5
vin in_ol vcm dc 0 ac 0.5 180
cl1 op_ol 0 1p
cl2 on_ol 0 1p
xrfa op_ol fa 0 sky130_fd_pr__res_high_po w=4 l=65.27
xrfb on_ol fb 0 sky130_fd_pr__res_high_po w=4 l=65.27
xrsa fa ga 0 sky130_fd_pr__res_high_po w=4 l=11.05
xrsb fb gb 0 sky130_fd_pr__res_high_po w=4 l=11.05
xr1a ga vcm 0 sky130_fd_pr__res_high_po w=4 l=54.4
xr1b gb vcm 0 sky130_fd_pr__res_high_po w=4 l=54.4
xc1a ga 0 sky130_fd_pr__cap_mim_m3_1 w=39.3 l=39.3
xc1b gb 0 sky130_fd_pr__cap_mim_m3_1 w=39.3 l=39.3

* CLOSED LOOP
* Each input sees R_S behind a polyphase node of R1/(1 + j) at 10 MHz, and R_F from the opposite output.
xcl vdd 0 vg_p vg_n out_p out_n vcm ib_ota2 bias_en ota
vsp sp vcm dc 0 ac 0.5 sin(0 {amp} 10meg)
vsn sn vcm dc 0 ac 0.5 180 sin(0 {-amp} 10meg)
xr1p sp op 0 sky130_fd_pr__res_high_po w=4 l=54.4
xr1n sn on 0 sky130_fd_pr__res_high_po w=4 l=54.4
xc1p op vcm sky130_fd_pr__cap_mim_m3_1 w=39.3 l=39.3
xc1n on vcm sky130_fd_pr__cap_mim_m3_1 w=39.3 l=39.3
xrsp op vg_p 0 sky130_fd_pr__res_high_po w=4 l=11.05
xrsn on vg_n 0 sky130_fd_pr__res_high_po w=4 l=11.05
xrfp out_n vg_p 0 sky130_fd_pr__res_high_po w=4 l=65.27
xrfn out_p vg_n 0 sky130_fd_pr__res_high_po w=4 l=65.27
clp out_p 0 1p
cln out_n 0 1p
.param amp=0.362    $ 0.35 V peak on each output at 10 MHz

.control
* OPERATING POINT
op
print i(vsup_cl) v(vcm) v(op_ol) v(on_ol) v(out_p) v(out_n) v(xcl.vdda) v(ib_ota2) v(xcl.latched)
* Saturation margin (vds - vdsat) of each stack of the closed-loop amplifier, PMOS as magnitudes
let margin_xmpt = abs(@m.xcl.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmpc = abs(@m.xcl.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmp2p = abs(@m.xcl.xmp2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmp2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xm1p = abs(@m.xcl.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmc1a = abs(@m.xcl.xmc1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmc1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmc2 = abs(@m.xcl.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* The self-cascoded mirrors of the load bias need only their upper devices in saturation.
let margin_xmplc = abs(@m.xcl.xmplc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmplc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmrs = abs(@m.xcl.xmrs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmrs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmrt = abs(@m.xcl.xmrt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcl.xmrt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmlp = @m.xcl.xmlp.msky130_fd_pr__nfet_01v8[vds] - @m.xcl.xmlp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_xm2p = @m.xcl.xm2p.msky130_fd_pr__nfet_01v8[vds] - @m.xcl.xm2p.msky130_fd_pr__nfet_01v8[vdsat]
let margin_xmsink = @m.xcl.xmsink.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcl.xmsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_xmxcm = @m.xcl.xmxcm.msky130_fd_pr__nfet_01v8[vds] - @m.xcl.xmxcm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_xmc3 = @m.xcl.xmc3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcl.xmc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_xmfc = @m.xcl.xmfc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcl.xmfc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print margin_xmpt margin_xmpc margin_xmp2p margin_xm1p margin_xmc1a margin_xmc2 margin_xmplc margin_xmrs margin_xmrt
print margin_xmlp margin_xm2p margin_xmsink margin_xmxcm margin_xmc3 margin_xmfc

* OPEN-LOOP GAIN
ac dec 40 1e3 3e9
let adm_db = db(v(op_ol)-v(on_ol))
let adm_ph = 180/pi*cph(v(op_ol)-v(on_ol))
let acl_db = db(v(out_p)-v(out_n))
meas ac a0_db find adm_db at=1e3
meas ac a10m_db find adm_db at=10e6
* The Rz zero flattens the gain above 100 MHz, so the unity crossing lies well above gm1/Cc; the product taken
* at 10 MHz is the one that sets the loop gain in band.
let gbw_10m = 10e6*10^(a10m_db/20)
print gbw_10m
meas ac f_unity when adm_db=0
meas ac acl_10m find acl_db at=10e6
meas ac acl_low find acl_db at=1e5
meas ac acl_peak max acl_db
meas ac f3db when acl_db=-3 fall=last

* INPUT NOISE
* Referred to the differential input of the open-loop amplifier, with vin quiet so that vip alone is the input.
alter vip acmag=1
alter vin acmag=0
noise v(op_ol,on_ol) vip lin 1 10e6 10e6
setplot noise1
let in_nv = 1e9*inoise_spectrum
let on_nv = 1e9*onoise_spectrum
print in_nv on_nv
alter vip acmag=0.5
alter vin acmag=0.5

* SWING AT 10 MHZ
tran 0.05n 400n 0 0.05n
let vod = v(out_p)-v(out_n)
let voc = (v(out_p)+v(out_n))/2
meas tran outp_max max v(out_p) from=300n to=400n
meas tran outp_min min v(out_p) from=300n to=400n
meas tran ocm_avg avg voc from=300n to=400n
fourier 10e6 vod
.endc
.end
