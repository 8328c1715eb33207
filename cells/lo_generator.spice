.subckt lo_generator vdd vss lo_p lo_n lo_en div_rst sw_en ph1 ph2 ph3 ph4

* GATED RECEIVERS
* The flops evaluate on the rising edge of the NAND output, that is on the falling edge of their LO input.
Xrcv1_plo clk1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ clock rise into about 70 fF
Xrcv1_pen clk1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static hold only
Xrcv1_nlo clk1 lo_p rcv1_mid vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xrcv1_nen rcv1_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ off in power-down, so the LO draws no supply current

Xrcv2_plo clk2 lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xrcv2_pen clk2 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrcv2_nlo clk2 lo_n rcv2_mid vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xrcv2_nen rcv2_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* RESET SYNCHRONISER
* div_rst asserts rst at once. rst falls only after a rising edge of clk1 has sampled div_rst low, so the
* cores are released while the clk1 input latches are closed and all four start on the same clock edge.
* The flop samples div_rst_b, so after release it holds a low output, which this flop type keeps without
* a glitch at every edge.
Xrstb_p div_rst_b div_rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, holds the supply in power-down
Xrstb_n div_rst_b div_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsync_p1 sync_s1 div_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsync_p2 sync_x clk1 sync_s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsync_n1 sync_x div_rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsync_xhi sync_x div_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the latch static in power-down
Xsync_p3 sync_y clk1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsync_n3 sync_y clk1 sync_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsync_n2 sync_s2 sync_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsync_p4 sync_q sync_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsync_n4 sync_q clk1 sync_s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsync_n5 sync_s3 sync_y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsync_dp vdd clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clk2 copy of the synchroniser clock load
Xsync_dn vss clk2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrstn_pa rstn_s div_rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrstn_pb rst_b sync_q rstn_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrstn_na rst_b div_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstn_nb rst_b sync_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrst_p rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrst_n rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIVIDER FLOPS
* Each flop is a pair of true single-phase cores on one clock, one sampling d and one sampling not d, so q
* and qb leave it through identical stages. A core gives out = not in after its rising clock edge; d1 = q2b
* and d2 = q1, so the loop steps (q1, q2) through 00, 10, 11, 01 and an edge that arrives out of turn leaves
* the state alone. The four cores form one ring that keeps whatever pattern it holds, so the two halves of a
* flop agree only because reset forces them together and releases them on one edge. rst holds 00 by
* forcing the input latches. Every core carries the same reset devices, tied off where unused.

* q1b = not q2b, high in reset
Xq1b_pser q1b_s0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ input latch, transparent while the clock is low
Xq1b_p1 q1b_s1 q2b q1b_s0 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1b_p2 q1b_x clk1 q1b_s1 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1b_n1 q1b_x q2b q1b_s2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq1b_nser q1b_s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq1b_xhi q1b_x rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset forces the latch, so a release counts only at an edge
Xq1b_xlo q1b_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1b_p3 q1b_y clk1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ precharge within half an LO period at 2.3 GHz
Xq1b_n3 q1b_y clk1 q1b_s3 vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ clock next to y; y fall starts every phase
Xq1b_n2 q1b_s3 q1b_x vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq1b_yhi q1b_y vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps y static in power-down
Xq1b_p4 q1b q1b_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8.8 l=0.15 nf=2 ad=1.914 as=1.914 pd=14.07 ps=14.07 $ hvt, holds the supply in power-down in the low cores
Xq1b_n4 q1b clk1 q1b_s4 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1b_n5 q1b_s4 q1b_y vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* q1 = not q2, low in reset
Xq1_pser q1_s0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1_p1 q1_s1 q2 q1_s0 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1_p2 q1_x clk1 q1_s1 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1_n1 q1_x q2 q1_s2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq1_nser q1_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq1_xhi q1_x vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1_xlo q1_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1_p3 q1_y clk1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1_n3 q1_y clk1 q1_s3 vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq1_n2 q1_s3 q1_x vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq1_yhi q1_y rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1_p4 q1 q1_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8.8 l=0.15 nf=2 ad=1.914 as=1.914 pd=14.07 ps=14.07
Xq1_n4 q1 clk1 q1_s4 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq1_n5 q1_s4 q1_y vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* q2b = not q1, high in reset
Xq2b_pser q2b_s0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2b_p1 q2b_s1 q1 q2b_s0 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2b_p2 q2b_x clk2 q2b_s1 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2b_n1 q2b_x q1 q2b_s2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq2b_nser q2b_s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq2b_xhi q2b_x rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_xlo q2b_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_p3 q2b_y clk2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2b_n3 q2b_y clk2 q2b_s3 vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq2b_n2 q2b_s3 q2b_x vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq2b_yhi q2b_y vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_p4 q2b q2b_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8.8 l=0.15 nf=2 ad=1.914 as=1.914 pd=14.07 ps=14.07
Xq2b_n4 q2b clk2 q2b_s4 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2b_n5 q2b_s4 q2b_y vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* q2 = not q1b, low in reset
Xq2_pser q2_s0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2_p1 q2_s1 q1b q2_s0 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2_p2 q2_x clk2 q2_s1 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2_n1 q2_x q1b q2_s2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq2_nser q2_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xq2_xhi q2_x vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_xlo q2_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_p3 q2_y clk2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2_n3 q2_y clk2 q2_s3 vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq2_n2 q2_s3 q2_x vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
Xq2_yhi q2_y rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_p4 q2 q2_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8.8 l=0.15 nf=2 ad=1.914 as=1.914 pd=14.07 ps=14.07
Xq2_n4 q2 clk2 q2_s4 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xq2_n5 q2_s4 q2_y vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* SWITCH ENABLE
Xswoff_p sw_off sw_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the sequencer pin
Xswoff_n sw_off sw_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswon_p sw_on sw_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, holds the supply in power-down; eight gate pairs
Xswon_n sw_on sw_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATE COPIES
* A falling late copy starts a phase and a rising one ends the phase before it. Starts come two stages
* after the clock edge (core output rise), ends one stage after it (core output fall). Each copy is a NAND
* with sw_on, so all four sit high while sw_en is low and every NOR output is held low without a third pfet
* in its pull-up.
Xq1_late_p q1_late q1b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ hvt and narrow: the phase end slows most at ss_cold, where the conduction level is highest
Xq1_late_pen q1_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static hold only
Xq1_late_n q1_late q1b q1_late_s vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28 $ data next to the output; the enable is static
Xq1_late_nen q1_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28

Xq1b_late_p q1b_late q1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xq1b_late_pen q1b_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1b_late_n q1b_late q1 q1b_late_s vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28
Xq1b_late_nen q1b_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28

Xq2_late_p q2_late q2b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xq2_late_pen q2_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_late_n q2_late q2b q2_late_s vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28
Xq2_late_nen q2_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28

Xq2b_late_p q2b_late q2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xq2b_late_pen q2b_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_late_n q2b_late q2 q2b_late_s vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28
Xq2b_late_nen q2b_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28

* NOR GATING
* The input that starts the phase sits next to the output. In power-down both pfets are off in series.
Xnor1_pa nor1_s q1_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor1_pb nor1 q2_late nor1_s vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ svt two-stack
Xnor1_na nor1 q1_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ phase end
Xnor1_nb nor1 q2_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

Xnor2_pa nor2_s q2_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor2_pb nor2 q1b_late nor2_s vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor2_na nor2 q2_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
Xnor2_nb nor2 q1b_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

Xnor3_pa nor3_s q1b_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor3_pb nor3 q2b_late nor3_s vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor3_na nor3 q1b_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
Xnor3_nb nor3 q2b_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

Xnor4_pa nor4_s q2b_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor4_pb nor4 q1_late nor4_s vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xnor4_na nor4 q2b_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
Xnor4_nb nor4 q1_late vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

* PHASE DRIVERS
* A switch conducts only above vcm plus its threshold, 75% of the supply at tt and 88% at ss_cold, so each
* phase must pass that level fast on the way up and leave it fast on the way down. The chain is skewed
* towards the start (svt drv_p, weak pre_p and drv_n), so neighbouring phases overlap below the level, by
* up to 47 ps at mid-supply at ss_cold where both switches are still off, and meet at the level with 2.5 to
* 13 ps between them at the four corners. The other pull-ups stay hvt so that the phase ends slow with the
* starts at ss_cold. The widths are set to about 2%: 10% on any one stage moves the gap by 2 to 16 ps.
Xbufa1_p bufa1 nor1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xbufa1_n bufa1 nor1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xbufb1_p bufb1 bufa1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ hvt, holds the supply in power-down
Xbufb1_n bufb1 bufa1 vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68
Xpre1_p pre1 bufb1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=22.5 l=0.15 nf=4 ad=4.078 as=4.078 pd=29.57 ps=29.57
Xpre1_n pre1 bufb1 vss vss sky130_fd_pr__nfet_01v8 w=5.95 l=0.15 ad=1.726 as=1.726 pd=12.48 ps=12.48 $ sets the phase start against the end
Xdrv1_p ph1 pre1 vdrv vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=9 ad=9.667 as=9.667 pd=69.57 ps=69.57 $ svt on the header rail
Xdrv1_n ph1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 nf=4 ad=4.785 as=4.785 pd=34.45 ps=34.45 $ switch gate and wire, about 0.25 pF

Xbufa2_p bufa2 nor2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xbufa2_n bufa2 nor2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xbufb2_p bufb2 bufa2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xbufb2_n bufb2 bufa2 vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68
Xpre2_p pre2 bufb2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=22.5 l=0.15 nf=4 ad=4.078 as=4.078 pd=29.57 ps=29.57
Xpre2_n pre2 bufb2 vss vss sky130_fd_pr__nfet_01v8 w=5.95 l=0.15 ad=1.726 as=1.726 pd=12.48 ps=12.48
Xdrv2_p ph2 pre2 vdrv vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=9 ad=9.667 as=9.667 pd=69.57 ps=69.57
Xdrv2_n ph2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 nf=4 ad=4.785 as=4.785 pd=34.45 ps=34.45

Xbufa3_p bufa3 nor3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xbufa3_n bufa3 nor3 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xbufb3_p bufb3 bufa3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xbufb3_n bufb3 bufa3 vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68
Xpre3_p pre3 bufb3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=22.5 l=0.15 nf=4 ad=4.078 as=4.078 pd=29.57 ps=29.57
Xpre3_n pre3 bufb3 vss vss sky130_fd_pr__nfet_01v8 w=5.95 l=0.15 ad=1.726 as=1.726 pd=12.48 ps=12.48
Xdrv3_p ph3 pre3 vdrv vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=9 ad=9.667 as=9.667 pd=69.57 ps=69.57
Xdrv3_n ph3 pre3 vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 nf=4 ad=4.785 as=4.785 pd=34.45 ps=34.45

Xbufa4_p bufa4 nor4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xbufa4_n bufa4 nor4 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xbufb4_p bufb4 bufa4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xbufb4_n bufb4 bufa4 vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68
Xpre4_p pre4 bufb4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=22.5 l=0.15 nf=4 ad=4.078 as=4.078 pd=29.57 ps=29.57
Xpre4_n pre4 bufb4 vss vss sky130_fd_pr__nfet_01v8 w=5.95 l=0.15 ad=1.726 as=1.726 pd=12.48 ps=12.48
Xdrv4_p ph4 pre4 vdrv vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=9 ad=9.667 as=9.667 pd=69.57 ps=69.57
Xdrv4_n ph4 pre4 vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 nf=4 ad=4.785 as=4.785 pd=34.45 ps=34.45

* DRIVER RAIL
* The svt phase pull-ups give 1.5 times the drive of hvt ones for the same gate at ss_cold, so they sit on
* a rail of their own behind one hvt header, which holds the supply in power-down. lo_en turns the header
* on long before sw_en. Only one phase rises at a time, so the header is shared, and 4 pF of MOS gate on
* the rail supply each edge. lo_off falls through a 1 um nfet to spread the charging of the rail over
* about a nanosecond.
Xlooff_p lo_off lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlooff_n lo_off lo_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhead vdrv lo_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=600 l=0.15 nf=100 ad=87.87 as=87.87 pd=635.3 ps=635.3 $ about 10 ohm at ss_cold
Xdecap0 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdecap1 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdecap2 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdecap3 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdecap4 vss vdrv vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends lo_generator
