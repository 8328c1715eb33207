* lo_generator block bench: power-down, reset release, four phases into switch gates
* Run at one corner from the project's root with its header deck, for example
*     ngspice -b -D ngbehavior=hsa benches/blocks/lo_generator_ss_cold.sp
* The header sets the kit models, .temp and vsupply, then includes this file.

.include ../../cells/lo_generator.spice

* TIMING
.param flo = 1.8e9
.param tlo = {1/flo}
.param tedge = 30p                     ; LO edge at the pins
.param tlogic = 0.2n                   ; control edge
.param ten = 3.5n                      ; lo_en rises
.param trelease = 5n                   ; div_rst falls
.param tsw = 7n                        ; sw_en rises

* SUPPLY
Vdd_src vdd 0 {vsupply}
Vss_src vss 0 0
Vcm_src vcm 0 0.55

* LO INPUT
* Complementary rail-to-rail clock, each side through 50 ohm.
Vlop lo_p_src vss PULSE(0 {vsupply} {0.1n} {tedge} {tedge} {tlo/2-tedge} {tlo})
Vlon lo_n_src vss PULSE(0 {vsupply} {0.1n+tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlop lo_p_src lo_p 50
Rlon lo_n_src lo_n 50

* CONTROL INPUTS
Ven en_src vss PWL(0 0 {ten} 0 {ten+tlogic} {vsupply})
Vrst rst_src vss PWL(0 {vsupply} {trelease} {vsupply} {trelease+tlogic} 0)
Vsw sw_src vss PWL(0 0 {tsw} 0 {tsw+tlogic} {vsupply})
Ren en_src lo_en 200
Rrst rst_src div_rst 200
Rsw sw_src sw_en 200

* DEVICE UNDER TEST
Xdut vdd vss lo_p lo_n lo_en div_rst sw_en ph1 ph2 ph3 ph4 lo_generator

* SWITCH GATE LOADS
* One mixer switch per phase as drawn in the switch bank, with the 25 fF of wire that the top cell gives each
* phase and the 15 fF of gate routing that extraction finds inside the bank. In the bank a switch's source and
* drain sit on the switch node and an arm, both held by picofarads, so here they go straight to vcm.
Xsw1 vcm ph1 vcm vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
Xsw2 vcm ph2 vcm vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
Xsw3 vcm ph3 vcm vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
Xsw4 vcm ph4 vcm vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=21.45 as=22.9 pd=138.58 ps=149.16
Cwire1 ph1 vss 40f
Cwire2 ph2 vss 40f
Cwire3 ph3 vss 40f
Cwire4 ph4 vss 40f

.options method=gear reltol=1e-4

.control
set num_threads=1

* CONDUCTION LEVEL
* In power-down every phase is low and each load switch sits at V_GS = 0 with its channel at vcm, so the
* operating point gives its threshold at V_SB = vcm, V_DS = 0 and the corner's temperature.
op
let vsupply = v(vdd)
let level = v(vcm) + @m.xsw1.msky130_fd_pr__nfet_01v8[vth]
let half = vsupply/2
set level = "$&level"
set half = "$&half"

save v(ph1) v(ph2) v(ph3) v(ph4) i(Vdd_src)
tran 1p 15n 0 2p

* WINDOWS
* The control language cannot read .param values, so the LO period is given again.
let tlo = 1/1.8e9
let tdiv = 2*tlo
let tm = 10n
let tpd = 1n
let tpd_end = tpd + 3*tlo
let tm_end = tm + 3*tdiv
set tm = "$&tm"
set tpd = "$&tpd"
set tpd_end = "$&tpd_end"
set tm_end = "$&tm_end"

* POWER-DOWN CURRENT AND POWER
* Whole LO periods with the LO running; first lo_en low and div_rst high, then every phase running.
meas tran idd_pd avg i(Vdd_src) from=$tpd to=$tpd_end
meas tran idd_on avg i(Vdd_src) from=$tm to=$tm_end
let idd_pd_ua = -1e6*idd_pd
let power_mw = -1e3*op1.vsupply*idd_on

* WINDOWS ABOVE CONDUCTION
* Each phase from its first rise through the conduction level after tm to the fall that follows.
meas tran cross1 when v(ph1)=$level rise=1 td=$tm
meas tran cross2 when v(ph2)=$level rise=1 td=$tm
meas tran cross3 when v(ph3)=$level rise=1 td=$tm
meas tran cross4 when v(ph4)=$level rise=1 td=$tm
set from1 = "$&cross1"
set from2 = "$&cross2"
set from3 = "$&cross3"
set from4 = "$&cross4"
meas tran leave1 when v(ph1)=$level fall=1 td=$from1
meas tran leave2 when v(ph2)=$level fall=1 td=$from2
meas tran leave3 when v(ph3)=$level fall=1 td=$from3
meas tran leave4 when v(ph4)=$level fall=1 td=$from4
let duty1_pct = 100*(leave1-cross1)/tdiv
let duty2_pct = 100*(leave2-cross2)/tdiv
let duty3_pct = 100*(leave3-cross3)/tdiv
let duty4_pct = 100*(leave4-cross4)/tdiv
let duty_min_pct = min(min(duty1_pct, duty2_pct), min(duty3_pct, duty4_pct))

* GAPS AT THE CONDUCTION LEVEL
* From one phase leaving the level to the next entering it, wrapped into half a period either side.
* A negative gap is an overlap of two conducting switches.
let gap12 = cross2-leave1
let gap23 = cross3-leave2
let gap34 = cross4-leave3
let gap41 = cross1-leave4
let gap12_ps = 1e12*(gap12-tdiv*floor(gap12/tdiv+0.5))
let gap23_ps = 1e12*(gap23-tdiv*floor(gap23/tdiv+0.5))
let gap34_ps = 1e12*(gap34-tdiv*floor(gap34/tdiv+0.5))
let gap41_ps = 1e12*(gap41-tdiv*floor(gap41/tdiv+0.5))
let gap_min_ps = min(min(gap12_ps, gap23_ps), min(gap34_ps, gap41_ps))

* QUADRATURE ERROR
* From the centres of the conduction windows, which set the phase of each arm's fundamental.
let centre1 = (cross1+leave1)/2
let centre2 = (cross2+leave2)/2
let centre3 = (cross3+leave3)/2
let centre4 = (cross4+leave4)/2
let space12 = centre2-centre1-tdiv*floor((centre2-centre1)/tdiv)
let space23 = centre3-centre2-tdiv*floor((centre3-centre2)/tdiv)
let space34 = centre4-centre3-tdiv*floor((centre4-centre3)/tdiv)
let space41 = centre1-centre4-tdiv*floor((centre1-centre4)/tdiv)
let quad12_deg = 360*space12/tdiv-90
let quad23_deg = 360*space23/tdiv-90
let quad34_deg = 360*space34/tdiv-90
let quad41_deg = 360*space41/tdiv-90
let quad_max_deg = max(max(abs(quad12_deg), abs(quad23_deg)), max(abs(quad34_deg), abs(quad41_deg)))
let order_ok = (abs(space12/tdiv-0.25) lt 0.125)*(abs(space23/tdiv-0.25) lt 0.125)*(abs(space34/tdiv-0.25) lt 0.125)

* DIVISION AND HALF-SUPPLY DUTY
meas tran half1 when v(ph1)=$half rise=1 td=$tm
let from_next = half1+tlo
set from_half = "$&half1"
set from_next = "$&from_next"
meas tran half1_next when v(ph1)=$half rise=1 td=$from_next
meas tran half1_fall when v(ph1)=$half fall=1 td=$from_half
let divide_ratio = (half1_next-half1)/tlo
let duty1_half_pct = 100*(half1_fall-half1)/tdiv

* EDGES AT THE SWITCH GATES
* 20-80% of the supply.
let vsupply = op1.vsupply
let low = 0.2*vsupply
let high = 0.8*vsupply
set low = "$&low"
set high = "$&high"
meas tran low1r when v(ph1)=$low rise=1 td=$tm
meas tran low2r when v(ph2)=$low rise=1 td=$tm
meas tran low3r when v(ph3)=$low rise=1 td=$tm
meas tran low4r when v(ph4)=$low rise=1 td=$tm
meas tran high1f when v(ph1)=$high fall=1 td=$tm
meas tran high2f when v(ph2)=$high fall=1 td=$tm
meas tran high3f when v(ph3)=$high fall=1 td=$tm
meas tran high4f when v(ph4)=$high fall=1 td=$tm
set from1r = "$&low1r"
set from2r = "$&low2r"
set from3r = "$&low3r"
set from4r = "$&low4r"
set from1f = "$&high1f"
set from2f = "$&high2f"
set from3f = "$&high3f"
set from4f = "$&high4f"
meas tran high1r when v(ph1)=$high rise=1 td=$from1r
meas tran high2r when v(ph2)=$high rise=1 td=$from2r
meas tran high3r when v(ph3)=$high rise=1 td=$from3r
meas tran high4r when v(ph4)=$high rise=1 td=$from4r
meas tran low1f when v(ph1)=$low fall=1 td=$from1f
meas tran low2f when v(ph2)=$low fall=1 td=$from2f
meas tran low3f when v(ph3)=$low fall=1 td=$from3f
meas tran low4f when v(ph4)=$low fall=1 td=$from4f
let rise_max_ps = 1e12*max(max(high1r-low1r, high2r-low2r), max(high3r-low3r, high4r-low4r))
let fall_max_ps = 1e12*max(max(low1f-high1f, low2f-high2f), max(low3f-high3f, low4f-high4f))
let edge_max_ps = max(rise_max_ps, fall_max_ps)

* FIGURES
let conduction_v = op1.level
print conduction_v
print duty1_pct duty2_pct duty3_pct duty4_pct duty_min_pct
print gap12_ps gap23_ps gap34_ps gap41_ps gap_min_ps
print quad12_deg quad23_deg quad34_deg quad41_deg quad_max_deg order_ok
print divide_ratio duty1_half_pct
print rise_max_ps fall_max_ps edge_max_ps
print power_mw idd_pd_ua
.endc
