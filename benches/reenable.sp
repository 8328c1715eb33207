porphase re-enable bench: phase order after every enable, sequencer and LO generator into the switch gates

.include ../cells/sequencer_cosim.spice
.include ../cells/lo_generator.spice
.include ../cells/switch_bank.spice

* SETTINGS
.options klu
* clk_seq runs 1/24 of an LO period slow each cycle, so that successive enables release the divider at
* ten different LO phases. At exactly 50 MHz every clk_seq edge would fall on the same LO phase.
.param t_lo = {1/f_lo}
.param t_seq = {1/f_seq+t_lo/24}
.func edge(n) {5n+n*t_seq}
.param l_ext=10n r_ext={2*3.14159265*f_lo/2*l_ext/q_ext}

* SUPPLY AND VCM
vdd vdd 0 {vdd}
vvcm vcm 0 0.55

* LO AND SEQUENCER CLOCK
* Complementary rail-to-rail LO and clk_seq, each from 50 ohm, as in the whole-circuit fixture.
vlo_p lo_p_src 0 pulse(0 {vdd} 0 30p 30p {0.5/f_lo-30p} {1/f_lo})
vlo_n lo_n_src 0 pulse({vdd} 0 0 30p 30p {0.5/f_lo-30p} {1/f_lo})
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {0.5*t_seq-100p} {t_seq})
rclk clk_src clk_seq 50

* ENABLE
* Each pulse names the clk_seq edge that first samples it. Full enables hold en 5 ns past the edge that raises
* sw_en and fall a further eighth of an LO period later each time. The 70 ns pulse ends with the divider still
* in reset, and two pulses end just as the edge that releases div_rst (the seventh after the first) has acted.
*   pulse   en rises              en falls
*   1       3 ns before edge 1    5 ns after edge 9
*   2       17 ns before edge 11  5 ns + 1/8 LO after edge 19
*   3       0.6 ns before edge 20 5 ns + 2/8 LO after edge 28
*   4       9.3 ns before edge 29 70 ns later
*   5       11.5 ns before edge 33 5 ns + 3/8 LO after edge 41
*   6       12.7 ns before edge 43 0.45 ns after edge 50
*   7       7.9 ns before edge 51 5 ns + 4/8 LO after edge 59
*   8       14.2 ns before edge 61 5 ns + 5/8 LO after edge 69
*   9       5.5 ns before edge 70 1.3 ns after edge 77
*   10      19.2 ns before edge 79 5 ns + 6/8 LO after edge 87
*   11      5 ns before edge 88   5 ns + 7/8 LO after edge 96
ven en_src 0 pwl(0 0
+ {edge(1)-3n} 0 {edge(1)-3n+100p} {vdd} {edge(9)+5n} {vdd} {edge(9)+5n+100p} 0
+ {edge(11)-17n} 0 {edge(11)-17n+100p} {vdd} {edge(19)+5n+t_lo/8} {vdd} {edge(19)+5n+t_lo/8+100p} 0
+ {edge(20)-0.6n} 0 {edge(20)-0.6n+100p} {vdd} {edge(28)+5n+2*t_lo/8} {vdd} {edge(28)+5n+2*t_lo/8+100p} 0
+ {edge(29)-9.3n} 0 {edge(29)-9.3n+100p} {vdd} {edge(29)+60.7n} {vdd} {edge(29)+60.7n+100p} 0
+ {edge(33)-11.5n} 0 {edge(33)-11.5n+100p} {vdd} {edge(41)+5n+3*t_lo/8} {vdd} {edge(41)+5n+3*t_lo/8+100p} 0
+ {edge(43)-12.7n} 0 {edge(43)-12.7n+100p} {vdd} {edge(50)+0.45n} {vdd} {edge(50)+0.45n+100p} 0
+ {edge(51)-7.9n} 0 {edge(51)-7.9n+100p} {vdd} {edge(59)+5n+4*t_lo/8} {vdd} {edge(59)+5n+4*t_lo/8+100p} 0
+ {edge(61)-14.2n} 0 {edge(61)-14.2n+100p} {vdd} {edge(69)+5n+5*t_lo/8} {vdd} {edge(69)+5n+5*t_lo/8+100p} 0
+ {edge(70)-5.5n} 0 {edge(70)-5.5n+100p} {vdd} {edge(77)+1.3n} {vdd} {edge(77)+1.3n+100p} 0
+ {edge(79)-19.2n} 0 {edge(79)-19.2n+100p} {vdd} {edge(87)+5n+6*t_lo/8} {vdd} {edge(87)+5n+6*t_lo/8+100p} 0
+ {edge(88)-5n} 0 {edge(88)-5n+100p} {vdd} {edge(96)+5n+7*t_lo/8} {vdd} {edge(96)+5n+7*t_lo/8+100p} 0)
ren en_src en 50

* BLOCKS
* Wired and loaded as in the top cell; the arms see only their own R_H and C_H.
xsequencer vdd 0 clk_seq en bias_en lo_en div_rst sw_en ready sequencer
xlo vdd 0 lo_p lo_n lo_en div_rst sw_en ph1 ph2 ph3 ph4 lo_generator
xswitch 0 lx ph1 ph2 ph3 ph4 a1 a2 a3 a4 vcm switch_bank
cw_ph1 ph1 0 25f
cw_ph2 ph2 0 25f
cw_ph3 ph3 0 25f
cw_ph4 ph4 0 25f
cw_lx lx 0 30f
cw_lo_en lo_en 0 10f
cw_div_rst div_rst 0 10f
cw_sw_en sw_en 0 10f
lext lx lx_r {l_ext}
rext lx_r 0 {r_ext}

* CONDUCTION LEVEL
* A copy of one switch, off, with its channel at vcm: its threshold at V_SB = vcm sets the level that the
* post script judges the phases against.
xreference vcm 0 vcm 0 sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54

* ANALYSIS
* The 20 ps step keeps a corner near five minutes. Between its samples the top of each edge is drawn straight,
* which reads the time above the conduction level up to 0.6% of the period low and the gap a few ps wide
* against a 2 ps step, so the block bench gives those two figures and this deck the order.
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(ph1) v(ph2) v(ph3) v(ph4) v(sw_en) v(en) v(vcm) @m.xreference.msky130_fd_pr__nfet_01v8[vth]
tran 5p 1940n 0 20p
let level = v(vcm)+@m.xreference.msky130_fd_pr__nfet_01v8[vth]
meas tran conduction_v avg level from=1n to=2n
wrdata reenable.txt v(ph1) v(ph2) v(ph3) v(ph4) v(sw_en) v(en)
.endc

.end
