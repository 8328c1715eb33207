ota hand bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/ota.spice

vsup vdd 0 {vdd}
ven bias_en 0 {vdd}
* VCM AND BIAS
* The bench holds vcm at the divider level behind 100 ohm and the bias block's decap.
vcmsrc vcms 0 {0.32*vdd}
rcm vcms vcm 100
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iota ib_ota 0 20u
iota2 ib_ota2 0 20u

* OPEN LOOP
* Inputs sit at vcm and each output carries c_load and the feedback network to vcm.
xol vdd 0 ip_ol in_ol op_ol on_ol vcm ib_ota bias_en ota
vip ip_ol vcm dc 0 ac 0.5
vin in_ol vcm dc 0 ac 0.5 180
cl1 op_ol 0 1p
cl2 on_ol 0 1p
xrfa op_ol fa 0 sky130_fd_pr__res_high_po w=1 l=15.45
xrfb on_ol fb 0 sky130_fd_pr__res_high_po w=1 l=15.45
xrsa fa ga 0 sky130_fd_pr__res_high_po w=1 l=1.9
xrsb fb gb 0 sky130_fd_pr__res_high_po w=1 l=1.9
xr1a ga vcm 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr1b gb vcm 0 sky130_fd_pr__res_high_po w=1 l=14.2
xc1a ga 0 sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1b gb 0 sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7

* CLOSED LOOP
* Each input sees R_S behind a polyphase node of R1/(1 + j) at 10 MHz, and R_F from the opposite output.
xcl vdd 0 vg_p vg_n out_p out_n vcm ib_ota2 bias_en ota
vsp sp vcm dc 0 ac 0.5 sin(0 {amp} 10meg)
vsn sn vcm dc 0 ac 0.5 180 sin(0 {-amp} 10meg)
xr1p sp op 0 sky130_fd_pr__res_high_po w=1 l=14.2
xr1n sn on 0 sky130_fd_pr__res_high_po w=1 l=14.2
xc1p op vcm sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1n on vcm sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xrsp op vg_p 0 sky130_fd_pr__res_high_po w=1 l=1.9
xrsn on vg_n 0 sky130_fd_pr__res_high_po w=1 l=1.9
xrfp out_n vg_p 0 sky130_fd_pr__res_high_po w=1 l=15.45
xrfn out_p vg_n 0 sky130_fd_pr__res_high_po w=1 l=15.45
clp out_p 0 1p
cln out_n 0 1p
.param amp=0.394    $ 0.35 V peak on each output at 10 MHz

.control
op
print i(vsup) v(vcm) v(op_ol) v(on_ol) v(out_p) v(out_n) v(xol.vdda) v(ib_ota)
ac dec 40 1e3 3e9
let adm_db = db(v(op_ol)-v(on_ol))
let adm_ph = 180/pi*cph(v(op_ol)-v(on_ol))
let acl_db = db(v(out_p)-v(out_n))
meas ac a0_db find adm_db at=1e3
meas ac gbw when adm_db=0
meas ac ph_gbw find adm_ph when adm_db=0
let pm_ol = 180 + ph_gbw
print pm_ol
meas ac acl_10m find acl_db at=10e6
meas ac acl_low find acl_db at=1e5
meas ac acl_peak max acl_db
meas ac f3db when acl_db=-3 fall=last
tran 0.05n 400n 0 0.05n
let vod = v(out_p)-v(out_n)
let voc = (v(out_p)+v(out_n))/2
meas tran outp_max max v(out_p) from=300n to=400n
meas tran outp_min min v(out_p) from=300n to=400n
meas tran ocm_avg avg voc from=300n to=400n
fourier 10e6 vod
.endc
.end
