* SETTINGS
* KLU took the function run at tt from 8.6 to 6.7 minutes, with the same figures to the last printed digit. It
* cannot place a .nodeset on a node outside its matrix, so the AC and loop decks, which use them, keep Sparse.
.options klu
.param t_en=20n
.param l_ext=10n r_ext={2*3.14159265*f_lo/2*l_ext/q_ext}

* SUPPLY AND REFERENCE
* The 20 uA reference comes from its own rail, so i(vdd) is the macro's supply current alone.
vdd vdd 0 {vdd}
vreference reference 0 {vdd}
.include reference.spice
xreference reference iref reference_current

* LO AND SEQUENCER CLOCKS
* Complementary rail-to-rail LO from 50 ohm, each edge 24 ps from 10% to 90% (tanh of 8 cos). The LO is a smooth
* function of time rather than a pulse, because a pulse sets four breakpoints a period, and under KLU a step that
* stopped a few attoseconds short of one left the ss_cold runs at 'timestep too small' on lo_p.
* clk_seq and en are logic edges from 50 ohm.
blo_p lo_p_src 0 v={vdd/2}*(1-tanh(8*cos(2*3.14159265358979*{f_lo}*time)))
blo_n lo_n_src 0 v={vdd/2}*(1+tanh(8*cos(2*3.14159265358979*{f_lo}*time)))
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {0.5/f_seq-100p} {1/f_seq})
rclk clk_src clk_seq 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_src en 50

* TRIM PINS
* The corner's shipped code from the trim table; a deck sets trim_override after this line to force a code.
.include trim_pins.spice

* OFF-CORE TANK AND LOADS
lext lx lx_r {l_ext}
rext lx_r 0 {r_ext}
cload_p if_p 0 {c_load}
cload_n if_n 0 {c_load}

xtop vdd 0 rf_in lx lo_p lo_n clk_seq iref en trim0 trim1 trim2 if_p if_n ready porphase
