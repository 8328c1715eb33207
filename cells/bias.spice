.subckt bias vdd vss iref bias_en ib_gm ib_ota vcm

* POWER-DOWN CONTROL
xinvp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long L so it leaks nothing while enabled
xinvn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Every PMOS source hangs from this hvt header, so lvt leakage has no path in power-down.
xhdr vddb enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74    $ about 20 mV at tt
xpdvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdst start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpddr dref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdrep replica enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Leakage would float vcm near vdd in power-down, and the follower cannot pull it back, so it is held at vss.
xpdvcm vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdg gate_f enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuvbp vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpuvcp vcp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpuvbf vbpf bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE INPUT
* The 20 uA through rcasc puts the cascode gate icasc 0.3 to 0.38 V above vbn, which keeps both
* the mirror device and its cascode saturated without a second bias branch. xenref opens the pin in power-down,
* so no bias flows and the reference's own compliance takes the pin to its rail.
xenref icasc enb iref iref sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.16 ps=81.16    $ 7 to 18 mV on; L = 0.35 um leaks pA off at ff_hot
xrcasc icasc vbn vss sky130_fd_pr__res_high_po w=0.5 l=23    $ 16 kohm
xmcref vbn icasc xref vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16    $ wide cascode, small vdsat
xmref xref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit, 5 uA/um

* IB_OTA SINK
xmcota ib_ota icasc xota vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmota xota vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1:1 with the reference

* PMOS REFERENCE FOR THE VCM AMPLIFIER
xmcpf vbpf icasc xpf vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmpf xpf vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpfd vbpf vbpf vddb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ unit, 20 uA

* CONSTANT-GM CORE
* gm of the matched NMOS pair is about 1/rcore, so the current rises as the mobility falls with temperature.
xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ unit, strong inversion at 25 uA
xm2a vcp n1 ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ K = 4 units
xm2b vcp n1 ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c vcp n1 ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d vcp n1 ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcore ns vss vss sky130_fd_pr__res_high_po w=1 l=11.2    $ sets 25 uA in the core at 27 C
xm3 n1 vbp vddb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ lvt leaves room for the NMOS below at 1.62 V
xm4 vbp vbp vddb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The core current through rcasp sets the output cascode gate 0.25 to 0.38 V under vbp.
xrcasp vbp vcp vss sky130_fd_pr__res_high_po w=0.5 l=13.5    $ 10 kohm

* START-UP
xsupu start enb vddb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak, under 1 uA while running
xsusn start n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsukick vbp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pulls the PMOS gates down until n1 rises

* IB_GM SOURCE
* ib_gm is a copy of iref alone. A copy of the constant-gm core swung from 14 uA at ss_cold (res high, cold
* mobility) to 41 uA at ff_hot and took the inverter current outside 25% of tt; this copy still rises by 5 to 18%
* at the hot corners, where gm per mA is lowest. The core now only sets the cascode gate vcp.
xm6 xgm vbpf vddb vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=15.9 ps=31.74    $ 2.5 units of iref, about 45 uA
xm5c ib_gm vcp xgm vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=16 ad=27.84 as=27.84 pd=193.16 ps=193.16    $ wide, so it and xm6 both fit above the 0.8 V of ib_gm at 1.62 V

* VCM REFERENCE DIVIDER
xrtop vdd vref vss sky130_fd_pr__res_high_po w=0.5 l=158    $ 17 : 8 gives vref = 0.32 vdd
xrbot vref vdiv vss sky130_fd_pr__res_high_po w=0.5 l=74
xdivsw vdiv bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ under 1% of the bottom leg

* VCM BUFFER
xmtail tail_v vbpf vddb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16    $ 2 units, 40 uA
xmeref dref vref tail_v vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16    $ weak inversion, most gm per uA
xmefb dfb vcm tail_v vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmedr dref dref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16    $ wide, so dref leaves the pair room at ff_hot
xmedf dfb dfb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmemir gate_f dref vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=4 ad=8.12 as=8.12 pd=57.16 ps=57.16    $ 1.75 x: its drain sits 0.5 V above dref, and a 2 x copy pulled vcm up to 20 mV under vref
xmesrc gate_f vbpf vddb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16    $ 2 units, carries the mirror current at balance
* rgate returns to a replica of the follower that rides on vcm, so it damps gate_f only above the
* vcm pole: the loop is an integrator with no static error, and the decap stays the dominant pole.
xrgate gate_f replica vss sky130_fd_pr__res_high_po w=0.5 l=57    $ 40 kohm, high-frequency gain near 9
xmrsrc replica vbpf vddb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ quarter unit, 5 uA
xmrep replica replica vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ one finger of the follower, same density
xmfol vdd gate_f vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74    $ lvt for headroom at ss_cold, over 1 mA while vcm charges
* xmq has no cascode, because vcm leaves no room for two saturated devices at the hot corners. The follower
* holds vcm, so the sink's output resistance does not matter.
xmq vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.9 ps=21.16    $ 50 uA, which pulls vcm back down after the outputs have lifted it through the combiner
xdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54    $ 4 x 5.8 pF, 20.8 pF at cap low
xdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xdec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xdec4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
.ends bias
