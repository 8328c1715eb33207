.subckt combiner vss a1 a2 a3 a4 vcm vg_p vg_n out_p out_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* POLYPHASE
* Node o_k takes R1 from a_k and C1 from a_(k-1), the arm switched on just before it, which passes the upper
* sideband. C1 = 6 x 0.784 pF plus about 45 fF of wiring, 4.75 pF, so R1 = 3.35 kohm at the nominal code.
xr1 a1 o1 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1
xr2 a2 o2 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1
xr3 a3 o3 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1
xr4 a4 o4 vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trimmed_r1

xc1a a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1b a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1c a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1d a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1e a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc1f a4 o1 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2a a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2b a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2c a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2d a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2e a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc2f a1 o2 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3a a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3b a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3c a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3d a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3e a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc3f a2 o3 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4a a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4b a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4c a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4d a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4e a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65
xc4f a3 o4 sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65

* SUMMER
* o2 and o4 see the same R_S as o1 and o3, into vcm, so all four nodes and arms are loaded alike.
xrs1 o1 vg_p vss sky130_fd_pr__res_high_po w=2.85 l=4.53     $ R_S = 660 ohm
xrs2 o2 vcm vss sky130_fd_pr__res_high_po w=2.85 l=4.53
xrs3 o3 vg_n vss sky130_fd_pr__res_high_po w=2.85 l=4.53
xrs4 o4 vcm vss sky130_fd_pr__res_high_po w=2.85 l=4.53
* R_F = 6.1 kohm, +6.6 dB over |R_S + R1/(1 + j)| = 2.87 kohm at tt, less the 1.6 dB that C_F in the OTA takes
* at 10 MHz. Its own noise at the output falls against the signal as it grows, so it is as large as the OTA swing
* at -22 dBm and ss_cold allows.
xrfp out_n vg_p vss sky130_fd_pr__res_high_po w=2.85 l=52.4
xrfn out_p vg_n vss sky130_fd_pr__res_high_po w=2.85 l=52.4

.ends combiner


.subckt trimmed_r1 a o vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* TAPPED STRING
* Codes 0 to 7 give R1 = 0.759 0.832 0.912 1.000 1.076 1.157 1.245 1.339 of nominal with code 3 on the typical
* R1 C1. Three steps of 9.6% below it and four of 7.6% above cover a needed R1 of 0.725 to 1.389 of nominal
* (R1 C1 from 1.38 down to 0.72) with a worst residual of 4.6%, at the low end. Each value includes the 70 ohm
* select switch; w = 5.73 keeps the short steps well above their contact heads.
xseg0 a t0 vss sky130_fd_pr__res_high_po w=5.73 l=42.292    $ 2472 ohm
xseg1 t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=3.034    $ 245 ohm
xseg2 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=3.453    $ 269 ohm
xseg3 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=3.908    $ 294 ohm
xseg4 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=3.187    $ 254 ohm
xseg5 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=3.530    $ 273 ohm
xseg6 t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=3.890    $ 293 ohm
xseg7 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=4.286    $ 316 ohm

* TAP SELECT
* Exactly one switch conducts, so every code carries the same on-resistance; W = 20 um keeps it near 70 ohm at
* V_GS = vdd - vcm.
xsel0 t0 sel0 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel1 t1 sel1 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel2 t2 sel2 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel3 t3 sel3 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel4 t4 sel4 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel5 t5 sel5 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel6 t6 sel6 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xsel7 t7 sel7 o vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9

.ends trimmed_r1
