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
