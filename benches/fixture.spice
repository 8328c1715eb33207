* SETTINGS
* The default solver, Sparse. KLU took the function run at tt from 8.6 to 6.7 minutes, but at ss_cold it stopped
* on 'timestep too small' at lo_p where a step ended a few attoseconds short of an LO edge.
.param t_en=20n
.param l_ext=10n r_ext={2*3.14159265*f_lo/2*l_ext/q_ext}

* SUPPLY AND REFERENCE
* The 20 uA reference comes from its own rail, so i(vdd) is the macro's supply current alone.
vdd vdd 0 {vdd}
vreference reference 0 {vdd}
.include reference.spice
xreference reference iref reference_current

* LO AND SEQUENCER CLOCKS
* Complementary rail-to-rail LO from 50 ohm with 30 ps edges; clk_seq and en as logic edges from 50 ohm.
vlo_p lo_p_src 0 pulse(0 {vdd} 0 30p 30p {0.5/f_lo-30p} {1/f_lo})
vlo_n lo_n_src 0 pulse({vdd} 0 0 30p 30p {0.5/f_lo-30p} {1/f_lo})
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
