* sequencer co-simulated in Icarus through d_cosim

.subckt sequencer vdd vss clk_seq en bias_en lo_en div_rst sw_en ready

* INPUT BUFFERS
* Kit buffers load the pins as a cell input would and hand the bridge a clean edge.
xbuf_clk clk_seq vss vss vdd vdd clk_seq_int sky130_fd_sc_hd__buf_1
xbuf_en en vss vss vdd vdd en_int sky130_fd_sc_hd__buf_1

* BRIDGES AND RTL
* Give the transient a maximum step of about 20 ps. With free step control, runs at the ss
* corners stopped on 'timestep too small' at a clock edge, with trap and with gear alike.
ainput [%vd(clk_seq_int vss) %vd(en_int vss)] [clk_seq_d en_d] sequencer_adc
acore [clk_seq_d en_d] [bias_en_d lo_en_d div_rst_d sw_en_d ready_d] sequencer_rtl
aoutput [bias_en_d lo_en_d div_rst_d sw_en_d ready_d]
+ [%vd(bias_en_int vss) %vd(lo_en_int vss) %vd(div_rst_int vss) %vd(sw_en_int vss) %vd(ready_int vss)]
+ sequencer_dac

.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* The RTL delay stands in for clock-to-Q and the decode gates of the synthesised netlist.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=400p
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT DRIVERS
* div_rst leaves through div_rst | !bias_en, which equals the RTL's div_rst in every state.
* d_cosim starts every output at zero and Icarus takes en low at time zero as no edge, so
* without the gate div_rst would read low until the first clock edge clears the flops.
xbuf_bias bias_en_int vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_lo lo_en_int vss vss vdd vdd lo_en sky130_fd_sc_hd__buf_2
xhold_rst div_rst_int bias_en_int vss vss vdd vdd div_rst sky130_fd_sc_hd__or2b_2
xbuf_sw sw_en_int vss vss vdd vdd sw_en sky130_fd_sc_hd__buf_2
xbuf_ready ready_int vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends sequencer
