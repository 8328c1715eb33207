.subckt porphase vdd vss rf_in lx lo_p lo_n clk_seq iref en trim0 trim1 trim2 if_p if_n ready

* SEQUENCER
* The deck supplies the sequencer: Icarus through d_cosim, or the synthesised netlist on kit cells.
xsequencer vdd vss clk_seq en bias_en lo_en div_rst sw_en ready sequencer

* ANALOG BLOCKS
xbias vdd vss iref bias_en ib_gm ib_ota vcm bias
xgm vdd vss rf_in lx ib_gm bias_en transconductor
xlo vdd vss lo_p lo_n lo_en div_rst sw_en ph1 ph2 ph3 ph4 lo_generator
xswitch vss lx ph1 ph2 ph3 ph4 a1 a2 a3 a4 vcm switch_bank
xdecoder vdd vss trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder
xcombiner vss a1 a2 a3 a4 vcm vg_p vg_n if_p if_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
xota vdd vss vg_p vg_n if_p if_n vcm ib_ota bias_en ota

* WIRE LOADS
* Estimated from the floorplan: about 0.1 fF/um on metal 2 and 3, lengths in the comments.
cw_ph1 ph1 vss 25f     $ 250 um, LO driver to switch gate
cw_ph2 ph2 vss 25f
cw_ph3 ph3 vss 25f
cw_ph4 ph4 vss 25f
cw_a1 a1 vss 15f       $ 150 um, arm to combiner
cw_a2 a2 vss 15f
cw_a3 a3 vss 15f
cw_a4 a4 vss 15f
cw_lx lx vss 30f       $ 300 um, transconductor to tank and switch node
cw_vg_p vg_p vss 8f    $ 80 um, combiner to OTA input
cw_vg_n vg_n vss 8f
cw_if_p if_p vss 10f   $ 100 um, OTA output to feedback and pin
cw_if_n if_n vss 10f
cw_vcm vcm vss 40f     $ 400 um, vcm spine under every block
cw_ib_gm ib_gm vss 10f
cw_ib_ota ib_ota vss 10f
cw_bias_en bias_en vss 15f
cw_lo_en lo_en vss 10f
cw_div_rst div_rst vss 10f
cw_sw_en sw_en vss 10f

.ends porphase
