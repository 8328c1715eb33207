.subckt transconductor vdd vss rf_in lx ib_gm bias_en

* INPUT COUPLING
* 3 x 0.82 pF a side, about ten times the gate it feeds, so the divider loses under 1 dB
xcin_n1 rf_in gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_n2 rf_in gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_n3 rf_in gate_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_p1 rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_p2 rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_p3 rf_in gate_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* REPLICA BIAS
* One PMOS unit of the inverter, diode-connected as the inverter's PMOS is at DC, carries 4.8 ib_gm. The error
* amplifier moves the NMOS gate until the inverter's output sits at the replica's drain, so every PMOS unit of the
* inverter carries the replica's current at the same V_SG and V_SD, in the same model bin, at every corner.
xmref ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16    $ ib_gm diode
xmrsink rep ib_gm vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=4 ad=11.14 as=11.14 pd=77.96 ps=77.96    $ 4.8 x ib_gm, about 215 uA at tt
xmrep rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8    $ one of the sixteen inverter units

* ERROR AMPLIFIER
* Senses the inverter output at gate_p, where rbias_p has already filtered the RF, against the replica. A PMOS
* pair, because its inputs sit 0.55 to 1.27 V up while the NMOS gate it drives needs 0.8 to 0.9 V. The tail has
* only 0.3 to 0.37 V across it at the hot corners, so it and its diode run near 1 uA/um, where they need
* 0.1 to 0.15 V. At L = 1 um and 11 uA/um the diode took 1.5 V of V_SG at 1.62 V and left the tail in triode.
xmafeed apbias ib_gm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16    $ one ib_gm
xmapd apbias apbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=97.16 ps=97.16
xmatail atail apbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=97.16 ps=97.16    $ one ib_gm; at two the pair's gm took the replica loop under 45 deg
xmain amir gate_p atail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xmaref nbias rep atail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xmamir amir amir vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ W/L = 2 puts amir near the gate_n voltage, so out sits within 3 mV of rep
xmaout nbias amir vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20    $ dominant pole of the bias loop
xrbias_n nbias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=5     $ about 5 kohm: its noise at the gate is 3% of the source's
xmoff_n gate_n bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_b nbias bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff_d ib_gm bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN INVERTER
xmen_p bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmen_n bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INVERTER
* NMOS 200 x 1 um fingers; near moderate inversion the pair gives about 50 mS at 3.4 mA.
xmn1 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn2 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn3 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn4 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn5 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn6 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn7 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
xmn8 out gate_n vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=25 ad=3.63 as=3.92 pd=7.25 ps=9.83
* PMOS 320 um as sixteen units of the replica's size, so its self-biased V_SG leaves out near 0.9 V and adds
* about as much gm as the nfet.
xmp1 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp2 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp3 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp4 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp5 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp6 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp7 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp8 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp9 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp10 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp11 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp12 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp13 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp14 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp15 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
xmp16 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.8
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
