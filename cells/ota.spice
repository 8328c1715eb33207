.subckt ota vdd vss in_p in_n out_p out_n vcm ib_ota bias_en

* POWER-DOWN CONTROL
xinvp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L so it leaks nothing while enabled
xinvn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Every PMOS source hangs from this hvt header, so lvt leakage cannot reach an on pull-down in power-down.
xhdr vdda enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=120 l=0.15 nf=12 ad=20.3 as=20.3 pd=144.1 ps=144.1    $ about 40 mV drop at ss_cold
xpuib ib_ota bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdxp x_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdxn x_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc1 dc1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc2 dc2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS MIRROR
* lvt keeps ib_ota near vdd - 0.9 V at ss_cold, which leaves room for the cascoded sink in bias.
xmpd ib_ota ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ unit, 20 uA at 3.3 uA/um keeps vdsat low for the tail at ss_cold
xmpt tail ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=10 ad=10.44 as=10.44 pd=75.48 ps=75.48    $ 10 units, 200 uA tail
xmpc ctail ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16    $ 2 units, 40 uA CMFB tail
xmp2p out_p ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=16 ad=15.66 as=15.66 pd=113.2 ps=113.2    $ 16 units, 320 uA output
xmp2n out_n ib_ota vdda vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=16 ad=15.66 as=15.66 pd=113.2 ps=113.2

* INPUT STAGE
xm1p x_p in_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=10.44 as=10.44 pd=75.48 ps=75.48    $ weak inversion, lowest Vsg for tail headroom at ss_cold
xm1n x_n in_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=10.44 as=10.44 pd=75.48 ps=75.48
xmlp x_p dc1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74    $ 100 uA, 5 x the CMFB diode
xmln x_n dc1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* OUTPUT STAGE
xm2p out_p x_p vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22    $ 320 uA, 4 x load, vdsat near 0.1 V for the 0.2 V low swing
xm2n out_n x_n vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
xrzp x_p zp vss sky130_fd_pr__res_high_po w=1 l=1    $ 0.7 kohm puts the Miller zero in the left half plane; more costs CM margin
xrzn x_n zn vss sky130_fd_pr__res_high_po w=1 l=1
xccp out_p zp sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2    $ 0.4 pF, GBW above 300 MHz with 60 deg at ff_hot
xccn out_n zn sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2

* COMMON-MODE FEEDBACK
xrsp out_p ocm vss sky130_fd_pr__res_high_po w=0.5 l=36    $ 25 kohm, light next to R_F
xrsn out_n ocm vss sky130_fd_pr__res_high_po w=0.5 l=36
xcsp out_p ocm sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ 32 fF feed-forward over the sense resistors
xcsn out_n ocm sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmc1 dc1 ocm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16    $ 20 uA each side
xmc2 dc2 vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmc3 dc1 dc1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ mirror master of the first-stage loads
xmc4 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota
