.subckt combiner vdd vss a1 a2 a3 a4 vcm vg_p vg_n out_p out_n trim0 trim1 trim2

* TRIM DECODE
xdecode vdd vss trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder

* POLYPHASE
* Node o_k takes R1 from a_k and C1 from a_(k-1), the arm switched on just before it, which passes the upper
* sideband. C1 = 4 x 0.80 pF = 3.18 pF, so R1 = 5.0 kohm at the nominal code.
xr1 a1 o1 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1
xr2 a2 o2 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1
xr3 a3 o3 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1
xr4 a4 o4 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1

xc1a a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1b a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1c a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1d a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2a a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2b a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2c a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2d a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3a a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3b a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3c a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3d a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4a a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4b a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4c a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4d a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65

* SUMMER
* o2 and o4 see the same R_S as o1 and o3, into vcm, so all four nodes and arms are loaded alike.
xrs1 o1 vg_p vss sky130_fd_pr__res_high_po w=4 l=11.05     $ R_S = 1 kohm
xrs2 o2 vcm vss sky130_fd_pr__res_high_po w=4 l=11.05
xrs3 o3 vg_n vss sky130_fd_pr__res_high_po w=4 l=11.05
xrs4 o4 vcm vss sky130_fd_pr__res_high_po w=4 l=11.05
* R_F = 8.1 kohm, +5.5 dB over |R_S + R1/(1 + j)| = 4.3 kohm. Its own noise at the output falls against the
* signal as it grows, so it is as large as the OTA swing at -25 dBm allows.
xrfp out_n vg_p vss sky130_fd_pr__res_high_po w=4 l=98.55
xrfn out_p vg_n vss sky130_fd_pr__res_high_po w=4 l=98.55

.ends combiner


.subckt trimmed_r1 a o vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* TAPPED STRING
* Codes 0 to 7 give R1 = 0.751 0.807 0.867 0.931 1.000 1.098 1.206 1.325 of nominal: code 4 sits on the
* typical R1 C1, three steps of 9.4% reach 0.72 below it and four of 7.2% reach 1.38 above it.
* Segment lengths include the 103 ohm contact head of each w = 4 um strip and the 70 ohm select switch.
xseg0 a t0 vss sky130_fd_pr__res_high_po w=4 l=44.15     $ 3686 ohm
xseg1 t0 t1 vss sky130_fd_pr__res_high_po w=4 l=2.160    $ 279 ohm
xseg2 t1 t2 vss sky130_fd_pr__res_high_po w=4 l=2.412    $ 299 ohm
xseg3 t2 t3 vss sky130_fd_pr__res_high_po w=4 l=2.689    $ 322 ohm
xseg4 t3 t4 vss sky130_fd_pr__res_high_po w=4 l=2.985    $ 346 ohm
xseg5 t4 t5 vss sky130_fd_pr__res_high_po w=4 l=4.790    $ 492 ohm
xseg6 t5 t6 vss sky130_fd_pr__res_high_po w=4 l=5.382    $ 540 ohm
xseg7 t6 t7 vss sky130_fd_pr__res_high_po w=4 l=6.060    $ 595 ohm

* TAP SELECT
* Exactly one switch conducts, so every code carries the same on-resistance; W = 20 um keeps it near 70 ohm at
* V_GS = vdd - vcm.
xsel0 t0 sel0 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel1 t1 sel1 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel2 t2 sel2 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel3 t3 sel3 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel4 t4 sel4 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel5 t5 sel5 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel6 t6 sel6 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xsel7 t7 sel7 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

.ends trimmed_r1


.subckt trim_decoder vdd vss trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* PIN BUFFERS
xinv0 vdd vss trim0 trim0_b trim_inverter
xinv1 vdd vss trim1 trim1_b trim_inverter
xinv2 vdd vss trim2 trim2_b trim_inverter

* ONE-HOT SELECTS
xnor0 vdd vss trim2 trim1 trim0 sel0 trim_nor3
xnor1 vdd vss trim2 trim1 trim0_b sel1 trim_nor3
xnor2 vdd vss trim2 trim1_b trim0 sel2 trim_nor3
xnor3 vdd vss trim2 trim1_b trim0_b sel3 trim_nor3
xnor4 vdd vss trim2_b trim1 trim0 sel4 trim_nor3
xnor5 vdd vss trim2_b trim1 trim0_b sel5 trim_nor3
xnor6 vdd vss trim2_b trim1_b trim0 sel6 trim_nor3
xnor7 vdd vss trim2_b trim1_b trim0_b sel7 trim_nor3

.ends trim_decoder


.subckt trim_inverter vdd vss in out
* Static pins, so minimum devices; hvt pfet keeps leakage low at ff 125 C.
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_inverter


.subckt trim_nor3 vdd vss in_a in_b in_c out
* Drives four 20 um switch gates with a static level, so speed does not matter.
xmpa mid_a in_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb mid_b in_b mid_a vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc out in_c mid_b vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna out in_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb out in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc out in_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim_nor3
