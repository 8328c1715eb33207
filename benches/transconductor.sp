porphase transconductor bias: inverter current and transconductance at the corner

* SUPPLIES
* The transconductor has a rail of its own, so its current is read apart from the bias block's.
vdd vdd 0 {vdd}
vgm vdd_gm 0 {vdd}
.include reference.spice
xreference vdd iref reference_current
ven bias_en 0 {vdd}

* BIAS AND TRANSCONDUCTOR
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
xgm vdd_gm 0 rf_in lx ib_gm bias_en transconductor
vrf rf_emf 0 dc 0 ac 1
rsource rf_emf rf_in {r_source}

* OUTPUT SHORT
* lx is held at AC ground, so i(vshort) is the short-circuit output current.
vshort lx 0 dc 0
.csparam f_rf={f_lo/2}

.control
op
let idd_ma = -i(vgm)*1e3
let ib_gm_ua = @m.xgm.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let vout = v(xgm.out)
let vrep = v(xgm.rep)
print idd_ma ib_gm_ua vout vrep v(xgm.nbias)
ac lin 1 $&f_rf $&f_rf
let gm_ms = abs(i(vshort)/v(rf_in))*1e3
print gm_ms
.endc
.end
