.subckt transconductor vdd vss rf_in lx ib_gm bias_en

* INPUT COUPLING
* 3 x 0.82 pF a side, about ten times the gate it feeds, so the divider loses under 1 dB
xcin_n1 rf_in gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_n2 rf_in gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_n3 rf_in gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_p1 rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_p2 rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_p3 rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* NMOS BIAS
* ib_gm comes from the bias block and rises with temperature; the 1:67 mirror carries it into the inverter.
* Unit fingers of 1 um on both sides keep the ratio.
xmdiode ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=0.87 ps=3.45
xrbias_n ib_gm gate_n vss sky130_fd_pr__res_high_po w=0.35 l=5     $ about 5 kohm: settles the 2.8 pF on gate_n in 3 x 14 ns, and its noise at the gate is 3% of the source's
xmoff_n gate_n bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_d ib_gm bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN INVERTER
xmen_p bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmen_n bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INVERTER
* NMOS 200 x 1 um fingers against the 3 x 1 um diode; near moderate inversion the pair gives 51 mS at 3.4 mA.
xmn1 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn2 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn3 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn4 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn5 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn6 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn7 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn8 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
* PMOS 320 um, so its self-biased V_SG leaves out near 0.9 V and adds about as much gm as the nfet.
xmp1 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp2 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp3 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp4 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp5 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp6 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp7 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
xmp8 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.09 pd=5.8 ps=10.09
* Self-bias feed: the pfet is diode-connected at DC only.
xrbias_p out gate_p vss sky130_fd_pr__res_high_po w=0.35 l=5
* Pulls the pfet gate up in power-down, so the floating output cannot bias it on through the feed.
xmoff_p gate_p bias_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT COUPLING
xcc1 out lx sky130_fd_pr__cap_mim_m3_1 w=20 l=20     $ Cc = 6 x 0.82 pF, a short at 900 MHz beside the 3 pF tank
xcc2 out lx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc3 out lx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc4 out lx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc5 out lx sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc6 out lx sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends transconductor
