.subckt ota vdd vss in_p in_n out_p out_n vcm ib_ota bias_en

* POWER-DOWN CONTROL
xinvp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L so it leaks nothing while enabled
xinvn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Every PMOS source hangs from this hvt header, so lvt leakage cannot reach an on pull-down in power-down.
xhdr vdda enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 nf=24 ad=37.7 as=37.7 pd=267.54 ps=267.54    $ about 35 mV drop at 2.2 mA
xpdxp x_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdxn x_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc1 dc1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc2 dc2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc3 dc3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvb vbload enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vdda and the nodes that hang from it are held at vss too. Left to leakage they stalled the whole circuit's
* power-down operating point in dynamic gmin stepping. ib_ota follows vdda, not vdd, so that xmpd has no voltage
* across it in power-down.
xpuib ib_ota bias_en vdda vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdvdda vdda enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdtail tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdct ctail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfold fold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdrep replica enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdlat latched enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpddm dc3_mid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdfm fold_mid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdft fold_top enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvt vbload_top enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS MIRROR
* lvt keeps ib_ota near vdd - 0.9 V at ss_cold, which leaves room for the cascoded sink in bias.
xmpd ib_ota ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ unit, 20 uA at 3.3 uA/um keeps vdsat low for the tail at ss_cold
xmpt tail ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=312 l=0.5 nf=52 ad=46.98 as=46.98 pd=339.66 ps=339.66    $ 52 units, 1.04 mA, about 800 uA of it in the pair
xmpc ctail ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=3 ad=4.35 as=4.35 pd=31.45 ps=31.45    $ 3 units, 60 uA CMFB tail
xmp2p out_p ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.5 nf=21 ad=20.01 as=20.01 pd=144.67 ps=144.67    $ 21 units, about 500 uA output
xmp2n out_n ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.5 nf=21 ad=20.01 as=20.01 pd=144.67 ps=144.67

* INPUT STAGE
xm1p x_p in_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=72.5 as=72.5 pd=514.5 ps=514.5    $ near weak inversion at 400 uA; sets the input noise
xm1n x_n in_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=48 ad=72.5 as=72.5 pd=514.5 ps=514.5
xmlp x_p vbload vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=7.25 as=7.25 pd=51.45 ps=51.45    $ Vov near 0.45 V for a quarter of the pair's gm; L = 2 um trades 1/f against gate charge at wake-up
xmln x_n vbload vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=7.25 as=7.25 pd=51.45 ps=51.45

* FIRST-STAGE COMMON MODE
* The long loads leave the first-stage common mode nearly floating, and through Cc a floating node made the CMFB
* loop unstable on its own. The replica of xm2p below, driven from the mean of x_p and x_n, bleeds tail current
* and pins that common mode to about 1/gm without touching the differential signal.
xrxp x_p xcm vss sky130_fd_pr__res_high_po w=0.5 l=100    $ 67 kohm, far above the first-stage load
xrxn x_n xcm vss sky130_fd_pr__res_high_po w=0.5 l=100
xcxp x_p xcm sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12    $ 75 fF, keeps the xcm pole out of the CM loop
xcxn x_n xcm sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12
xmxcm tail xcm vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58    $ 1/16 of xm2p, about 33 uA
xmsink tail dc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48    $ fast CMFB path, 13 x xmc3, about 200 uA

* OUTPUT STAGE
xm2p out_p x_p vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=24 ad=18.85 as=18.85 pd=137.54 ps=137.54    $ vdsat near 0.1 V for the 0.2 V low swing
xm2n out_n x_n vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=24 ad=18.85 as=18.85 pd=137.54 ps=137.54
xrzp x_p zp vss sky130_fd_pr__res_high_po w=1 l=1.33    $ LHP zero near the DM crossover; more costs CM margin at ss_cold
xrzn x_n zn vss sky130_fd_pr__res_high_po w=1 l=1.33
xccp0 out_p zp sky130_fd_pr__cap_mim_m3_1 w=21.65 l=21.65    $ two units, 1.875 pF, about 360 MHz of gain-bandwidth in band
xccp1 out_p zp sky130_fd_pr__cap_mim_m3_1 w=21.65 l=21.65
xccn0 out_n zn sky130_fd_pr__cap_mim_m3_1 w=21.65 l=21.65
xccn1 out_n zn sky130_fd_pr__cap_mim_m3_1 w=21.65 l=21.65

* COMMON-MODE FEEDBACK
xrsp out_p ocm vss sky130_fd_pr__res_high_po w=0.5 l=36    $ 25 kohm, light next to R_F
xrsn out_n ocm vss sky130_fd_pr__res_high_po w=0.5 l=36
xcsp out_p ocm sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ 32 fF feed-forward over the sense resistors
xcsn out_n ocm sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmc1a dc1 ocm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.45 ps=41.45    $ 15 uA each half, weak inversion for a small CM offset
xmc1b dc3 ocm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.45 ps=41.45
xmc2 dc2 vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32
* The diodes under the CMFB pair and the mirrors from them are lvt. Standard nfet diodes sat at 0.71 to 0.75 V at
* ff, 1.62 V and 125 C, too close to the pair's source, which sits only 0.3 V above vcm there. The pair and xmrt
* then fell into triode, and the CMFB ran out of range with the outputs 100 mV low.
xmc3 dc1 dc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ short L keeps the pole at dc1 high
xmc4 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOAD BIAS
* The load gates need about 1 V, above the CMFB pair's drain range, so the slow half of the CMFB current is folded
* to a PMOS mirror into the diode xmlb. Most of the diode current comes from a replica of the tail instead, so that
* the loads follow the pair current over the corners and the CMFB only trims them, which holds the loop through
* vbload to a gain near 2.5. xmrs sits at the tail's own source-drain voltage behind xmrt, whose gate is at the input
* common mode. That voltage moves from 0.4 to 1 V over the corners, and at L = 0.5 um a plain ib_ota mirror into the
* diode does not follow the tail current.
xmrs replica ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.5 ad=3.132 as=3.132 pd=22.18 ps=22.18    $ 1.8 units, 36 uA
xmrt dc3 vcm replica vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=4 ad=9.57 as=9.57 pd=67.74 ps=67.74    $ current density of xm1p
* Self-cascoded mirrors hold the drains of each pair near one voltage, so the ratios stay within 3% at every corner.
xmc5 dc3_mid dc3 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmc5c dc3 dc3 dc3_mid vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
xmf fold_mid dc3 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmfc fold dc3 fold_mid vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
xmpf fold_top fold vdda vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=3 ad=6.525 as=6.525 pd=46.45 ps=46.45
xmpfc fold fold fold_top vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 nf=3 ad=13.05 as=13.05 pd=91.45 ps=91.45
xmpl vbload_top fold vdda vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=3 ad=6.525 as=6.525 pd=46.45 ps=46.45
xmplc vbload fold vbload_top vdd sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 nf=3 ad=13.05 as=13.05 pd=91.45 ps=91.45
xmlb vbload vbload vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58    $ 1/8 of a load; this shape tracks the loads within 1% over the corners

* LATCH RELEASE
* With outputs near vdd the inputs follow them up and cut the pair off, while the replica keeps the loads on, so
* that state would hold. xmc1a then carries almost nothing: once its copy falls below the 3.3 uA of xmlref, latched
* rises and pulls both outputs down until the CMFB takes over. In normal operation it sits within 70 mV of vss. It
* also pulses for up to 10 ns at wake-up, before xmc1a conducts, while the outputs are still at vss.
xmlsense latched dc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlref latched ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrelp out_p latched vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmreln out_n latched vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* FEEDBACK CAPACITORS
* C_F across each R_F of the combiner puts a pole near 13 MHz on the summer, so the 60 and 110 MHz beats of
* out-of-band blockers reach the outputs, and the pair's error voltage, some 10 dB lower. It lies here because
* the combiner holds only arm-to-summing-node capacitors. Above the pole the feedback factor rises towards the
* ratio of C_F to the input capacitance, and xcin holds that ratio down so the loop crosses unity before the
* output pole.
xcfp0 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36    $ two units, C_F = 2 pF
xcfp1 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcfn0 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcfn1 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcin in_p in_n sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81    $ 0.5 pF; 1 pF costs 0.1 dB more noise figure
.ends ota
