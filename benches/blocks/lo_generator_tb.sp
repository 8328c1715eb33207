lo_generator block bench: power-down, reset release, four 25% phases into switch gates

* The PDK models come from the corner header (.lib of the chosen section) placed ahead of this deck.
.include ../../cells/lo_generator.spice

* CORNER AND TIMING
.param vsupply = 1.8
.param flo = 1.8e9
.temp 27
.param tlo = {1/flo}
.param tdiv = {2/flo}                  ; phase period
.param tedge = 30p                     ; LO edge at the pins
.param tlogic = 0.2n                   ; control edge
.param ten = 3.5n                      ; lo_en rises
.param trelease = 5n                   ; div_rst falls
.param tsw = 7n                        ; sw_en rises
.param tm = 10n                        ; start of the phase measurements
.param vhalf = {vsupply/2}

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
* One mixer switch per phase, channel held near vcm by a 3 kohm poly resistor, plus 20 fF of wire.
Xsw1 sw1 ph1 sw1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.13 as=18.13 pd=131.5 ps=131.5
Xsw2 sw2 ph2 sw2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.13 as=18.13 pd=131.5 ps=131.5
Xsw3 sw3 ph3 sw3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.13 as=18.13 pd=131.5 ps=131.5
Xsw4 sw4 ph4 sw4 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.13 as=18.13 pd=131.5 ps=131.5
Xrsw1 sw1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=3.2
Xrsw2 sw2 vcm vss sky130_fd_pr__res_high_po w=0.35 l=3.2
Xrsw3 sw3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=3.2
Xrsw4 sw4 vcm vss sky130_fd_pr__res_high_po w=0.35 l=3.2
Cwire1 ph1 vss 20f
Cwire2 ph2 vss 20f
Cwire3 ph3 vss 20f
Cwire4 ph4 vss 20f

* ANALYSIS
.options method=gear reltol=1e-4
.save v(ph1) v(ph2) v(ph3) v(ph4) i(Vdd_src)
.tran 1p {tm+3*tdiv+0.5n} 0 2p

* POWER-DOWN CURRENT
* Taken over whole LO periods with the LO running, lo_en low and div_rst high.
.meas tran idd_pd_ua avg par('-1e6*i(Vdd_src)') from=1n to={1n+3*tlo}

* SUPPLY POWER
.meas tran power_mw avg par('-1e3*vsupply*i(Vdd_src)') from={tm} to={tm+3*tdiv}

* PHASE EDGES
.meas tran rise1 when v(ph1)={vhalf} rise=1 td={tm}
.meas tran rise2 when v(ph2)={vhalf} rise=1 td={tm}
.meas tran rise3 when v(ph3)={vhalf} rise=1 td={tm}
.meas tran rise4 when v(ph4)={vhalf} rise=1 td={tm}
.meas tran fall1 when v(ph1)={vhalf} fall=1 td={tm}
.meas tran fall2 when v(ph2)={vhalf} fall=1 td={tm}
.meas tran fall3 when v(ph3)={vhalf} fall=1 td={tm}
.meas tran fall4 when v(ph4)={vhalf} fall=1 td={tm}
.meas tran period1 trig v(ph1) val={vhalf} rise=1 td={tm} targ v(ph1) val={vhalf} rise=2 td={tm}

* PHASE ORDER
* Rising-edge spacings wrapped into one phase period; a quarter period each means ph1, ph2, ph3, ph4 in order.
.meas tran space12 param='rise2-rise1-tdiv*floor((rise2-rise1)/tdiv)'
.meas tran space23 param='rise3-rise2-tdiv*floor((rise3-rise2)/tdiv)'
.meas tran space34 param='rise4-rise3-tdiv*floor((rise4-rise3)/tdiv)'
.meas tran space41 param='rise1-rise4-tdiv*floor((rise1-rise4)/tdiv)'
.meas tran order_ok param='(abs(space12/tdiv-0.25)<0.125)*(abs(space23/tdiv-0.25)<0.125)*(abs(space34/tdiv-0.25)<0.125)'
.meas tran divide_ratio param='period1/tlo'

* QUADRATURE ERROR
.meas tran quad12_deg param='360*space12/tdiv-90'
.meas tran quad23_deg param='360*space23/tdiv-90'
.meas tran quad34_deg param='360*space34/tdiv-90'
.meas tran quad41_deg param='360*space41/tdiv-90'
.meas tran quad_max_deg param='max(max(abs(quad12_deg),abs(quad23_deg)),max(abs(quad34_deg),abs(quad41_deg)))'

* DUTY CYCLE
.meas tran duty1 param='(fall1-rise1-tdiv*floor((fall1-rise1)/tdiv))/tdiv'
.meas tran duty2 param='(fall2-rise2-tdiv*floor((fall2-rise2)/tdiv))/tdiv'
.meas tran duty3 param='(fall3-rise3-tdiv*floor((fall3-rise3)/tdiv))/tdiv'
.meas tran duty4 param='(fall4-rise4-tdiv*floor((fall4-rise4)/tdiv))/tdiv'
.meas tran duty_min param='min(min(duty1,duty2),min(duty3,duty4))'
.meas tran duty_max param='max(max(duty1,duty2),max(duty3,duty4))'

* NON-OVERLAP
* Time from a phase falling to the next one rising, wrapped into half a period either side; must be positive.
.meas tran gap12_ps param='1e12*(rise2-fall1-tdiv*floor((rise2-fall1)/tdiv+0.5))'
.meas tran gap23_ps param='1e12*(rise3-fall2-tdiv*floor((rise3-fall2)/tdiv+0.5))'
.meas tran gap34_ps param='1e12*(rise4-fall3-tdiv*floor((rise4-fall3)/tdiv+0.5))'
.meas tran gap41_ps param='1e12*(rise1-fall4-tdiv*floor((rise1-fall4)/tdiv+0.5))'
.meas tran gap_min_ps param='min(min(gap12_ps,gap23_ps),min(gap34_ps,gap41_ps))'

* EDGE RATES AT THE SWITCH GATES
* 20-80% times, each wrapped into one phase period in case an edge straddles the start of the window.
.meas tran lo1r when v(ph1)={0.2*vsupply} rise=1 td={tm}
.meas tran hi1r when v(ph1)={0.8*vsupply} rise=1 td={tm}
.meas tran hi1f when v(ph1)={0.8*vsupply} fall=1 td={tm}
.meas tran lo1f when v(ph1)={0.2*vsupply} fall=1 td={tm}
.meas tran lo2r when v(ph2)={0.2*vsupply} rise=1 td={tm}
.meas tran hi2r when v(ph2)={0.8*vsupply} rise=1 td={tm}
.meas tran hi2f when v(ph2)={0.8*vsupply} fall=1 td={tm}
.meas tran lo2f when v(ph2)={0.2*vsupply} fall=1 td={tm}
.meas tran lo3r when v(ph3)={0.2*vsupply} rise=1 td={tm}
.meas tran hi3r when v(ph3)={0.8*vsupply} rise=1 td={tm}
.meas tran hi3f when v(ph3)={0.8*vsupply} fall=1 td={tm}
.meas tran lo3f when v(ph3)={0.2*vsupply} fall=1 td={tm}
.meas tran lo4r when v(ph4)={0.2*vsupply} rise=1 td={tm}
.meas tran hi4r when v(ph4)={0.8*vsupply} rise=1 td={tm}
.meas tran hi4f when v(ph4)={0.8*vsupply} fall=1 td={tm}
.meas tran lo4f when v(ph4)={0.2*vsupply} fall=1 td={tm}
.meas tran trise1_ps param='1e12*(hi1r-lo1r-tdiv*floor((hi1r-lo1r)/tdiv))'
.meas tran trise2_ps param='1e12*(hi2r-lo2r-tdiv*floor((hi2r-lo2r)/tdiv))'
.meas tran trise3_ps param='1e12*(hi3r-lo3r-tdiv*floor((hi3r-lo3r)/tdiv))'
.meas tran trise4_ps param='1e12*(hi4r-lo4r-tdiv*floor((hi4r-lo4r)/tdiv))'
.meas tran tfall1_ps param='1e12*(lo1f-hi1f-tdiv*floor((lo1f-hi1f)/tdiv))'
.meas tran tfall2_ps param='1e12*(lo2f-hi2f-tdiv*floor((lo2f-hi2f)/tdiv))'
.meas tran tfall3_ps param='1e12*(lo3f-hi3f-tdiv*floor((lo3f-hi3f)/tdiv))'
.meas tran tfall4_ps param='1e12*(lo4f-hi4f-tdiv*floor((lo4f-hi4f)/tdiv))'
.meas tran edge_max_ps param='max(max(max(trise1_ps,trise2_ps),max(trise3_ps,trise4_ps)),max(max(tfall1_ps,tfall2_ps),max(tfall3_ps,tfall4_ps)))'

.end
