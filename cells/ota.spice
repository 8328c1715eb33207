.subckt ota vdd vss in_p in_n out_p out_n vcm ib_ota bias_en

* POWER-DOWN CONTROL
xinvp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L so it leaks nothing while enabled
xinvn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Every PMOS source hangs from this hvt header, so lvt leakage cannot reach an on pull-down in power-down.
xhdr vdda enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=160 l=0.15 nf=16 ad=26.1 as=26.1 pd=185.2 ps=185.2    $ about 40 mV drop at 1.35 mA
xpdxp x_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdxn x_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc1 dc1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc2 dc2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc3 dc3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvb vbref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vdda and the nodes that hang from it are held at vss too. Left to leakage they stalled the whole circuit's
* power-down operating point in dynamic gmin stepping. ib_ota follows vdda, not vdd, so that xmpd has no voltage
* across it in power-down.
xpuib ib_ota bias_en vdda vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdvdda vdda enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdtail tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdct ctail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfold fold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS MIRROR
* lvt keeps ib_ota near vdd - 0.9 V at ss_cold, which leaves room for the cascoded sink in bias.
xmpd ib_ota ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ unit, 20 uA at 3.3 uA/um keeps vdsat low for the tail at ss_cold
xmpt tail ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=30 ad=27.84 as=27.84 pd=201.3 ps=201.3    $ 30 units, 600 uA, about 540 uA of it in the pair
xmpc ctail ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16    $ 2 units, 40 uA CMFB tail
xmp2p out_p ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=14 ad=13.92 as=13.92 pd=100.6 ps=100.6    $ 14 units, about 330 uA output
xmp2n out_n ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=14 ad=13.92 as=13.92 pd=100.6 ps=100.6

* INPUT STAGE
xm1p x_p in_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=72.5 as=72.5 pd=514.5 ps=514.5    $ weak inversion, 3.9 mS at 270 uA; sets the input noise
xm1n x_n in_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmlp x_p vbload vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16    $ Vov near 0.45 V for a quarter of the pair's gm; L = 2 um trades 1/f against gate charge at wake-up
xmln x_n vbload vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* FIRST-STAGE COMMON MODE
* The long loads leave the first-stage common mode nearly floating, and through Cc a floating node made the CMFB
* loop unstable on its own. The replica of xm2p below, driven from the mean of x_p and x_n, bleeds tail current
* and pins that common mode to about 1/gm without touching the differential signal.
xrxp x_p xcm vss sky130_fd_pr__res_high_po w=0.5 l=150    $ 100 kohm, far above the first-stage load
xrxn x_n xcm vss sky130_fd_pr__res_high_po w=0.5 l=150
xcxp x_p xcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ 50 fF, keeps the xcm pole out of the CM loop
xcxn x_n xcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmxcm tail xcm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 1/16 of xm2p, about 22 uA
xmsink tail dc1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16    $ fast CMFB path, 4 x xmc3, about 40 uA

* OUTPUT STAGE
xm2p out_p x_p vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22    $ vdsat near 0.1 V for the 0.2 V low swing
xm2n out_n x_n vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
xrzp x_p zp vss sky130_fd_pr__res_high_po w=1 l=2    $ LHP zero near the DM crossover; more costs CM margin at ss_cold
xrzn x_n zn vss sky130_fd_pr__res_high_po w=1 l=2
xccp out_p zp sky130_fd_pr__cap_mim_m3_1 w=25 l=25    $ 1.25 pF, about 360 MHz of gain-bandwidth in band
xccn out_n zn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* COMMON-MODE FEEDBACK
xrsp out_p ocm vss sky130_fd_pr__res_high_po w=0.5 l=36    $ 25 kohm, light next to R_F
xrsn out_n ocm vss sky130_fd_pr__res_high_po w=0.5 l=36
xcsp out_p ocm sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ 32 fF feed-forward over the sense resistors
xcsn out_n ocm sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmc1a dc1 ocm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16    $ 10 uA each half, weak inversion for a small CM offset
xmc1b dc3 ocm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmc2 dc2 vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmc3 dc1 dc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ short L keeps the pole at dc1 high
xmc4 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 dc3 dc3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ long L so xmf copies it at a 0.7 V higher drain

* LOAD BIAS
* The load gates need about 1 V, above the CMFB pair's drain range, so the slow half of the CMFB current is folded
* to a PMOS mirror. It must come from the CMFB: with a fixed load bias the outputs latch at vdd, where the inputs
* follow them up and cut the pair off.
xmf fold dc3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpf fold fold vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpl vbref fold vdda vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=3 ad=4.35 as=4.35 pd=31.45 ps=31.45    $ 3 x xmpf, so the load gates charge within about 50 ns of wake-up
xmlb vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68    $ 1/7.8 of a load, balances the CMFB pair at tt
xrfilt vbref vbload vss sky130_fd_pr__res_high_po w=0.5 l=77    $ 50 kohm with the 0.47 pF of load gates, near 7 MHz
.ends ota
