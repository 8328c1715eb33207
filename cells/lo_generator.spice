.subckt lo_generator vdd vss lo_p lo_n lo_en div_rst sw_en ph1 ph2 ph3 ph4

* GATED RECEIVERS
* The flops evaluate on the rising edge of the NAND output, that is on the falling edge of their LO input.
Xrcv1_plo clk1 lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock rise into about 70 fF
Xrcv1_pen clk1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static hold only
Xrcv1_nlo clk1 lo_p rcv1_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrcv1_nen rcv1_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off in power-down, so the LO draws no supply current

Xrcv2_plo clk2 lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrcv2_pen clk2 lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrcv2_nlo clk2 lo_n rcv2_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrcv2_nen rcv2_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
Xq1b_pser q1b_s0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input latch, transparent while the clock is low
Xq1b_p1 q1b_s1 q2b q1b_s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1b_p2 q1b_x clk1 q1b_s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1b_n1 q1b_x q2b q1b_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1b_nser q1b_s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1b_xhi q1b_x rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset forces the latch, so a release counts only at an edge
Xq1b_xlo q1b_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1b_p3 q1b_y clk1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge within half an LO period at 2.3 GHz
Xq1b_n3 q1b_y clk1 q1b_s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock next to y; y fall starts every phase
Xq1b_n2 q1b_s3 q1b_x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq1b_yhi q1b_y vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps y static in power-down
Xq1b_p4 q1b q1b_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hvt, holds the supply in power-down in the low cores
Xq1b_n4 q1b clk1 q1b_s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1b_n5 q1b_s4 q1b_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* q1 = not q2, low in reset
Xq1_pser q1_s0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1_p1 q1_s1 q2 q1_s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1_p2 q1_x clk1 q1_s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1_n1 q1_x q2 q1_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1_nser q1_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1_xhi q1_x vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1_xlo q1_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1_p3 q1_y clk1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1_n3 q1_y clk1 q1_s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq1_n2 q1_s3 q1_x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq1_yhi q1_y rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1_p4 q1 q1_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xq1_n4 q1 clk1 q1_s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1_n5 q1_s4 q1_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* q2b = not q1, high in reset
Xq2b_pser q2b_s0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2b_p1 q2b_s1 q1 q2b_s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2b_p2 q2b_x clk2 q2b_s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2b_n1 q2b_x q1 q2b_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq2b_nser q2b_s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq2b_xhi q2b_x rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_xlo q2b_x vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_p3 q2b_y clk2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2b_n3 q2b_y clk2 q2b_s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq2b_n2 q2b_s3 q2b_x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq2b_yhi q2b_y vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_p4 q2b q2b_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xq2b_n4 q2b clk2 q2b_s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2b_n5 q2b_s4 q2b_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* q2 = not q1b, low in reset
Xq2_pser q2_s0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2_p1 q2_s1 q1b q2_s0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2_p2 q2_x clk2 q2_s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2_n1 q2_x q1b q2_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq2_nser q2_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq2_xhi q2_x vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_xlo q2_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_p3 q2_y clk2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2_n3 q2_y clk2 q2_s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq2_n2 q2_s3 q2_x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq2_yhi q2_y rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_p4 q2 q2_y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xq2_n4 q2 clk2 q2_s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2_n5 q2_s4 q2_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH ENABLE
Xswoff_p sw_off sw_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the sequencer pin
Xswoff_n sw_off sw_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswon_p sw_on sw_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, holds the supply in power-down; eight gate pairs
Xswon_n sw_on sw_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATE COPIES
* A falling late copy starts a phase and a rising one ends the phase before it. Starts come two stages
* after the clock edge (core output rise), ends one stage after it (core output fall), so neighbouring
* phases never overlap. Each copy is a NAND with sw_on, so all four sit high while sw_en is low and every
* NOR output is held low without a third pfet in its pull-up.
Xq1_late_p q1_late q1b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hvt slows phase ends at the slow cold corner as the hvt pull-ups slow phase starts
Xq1_late_pen q1_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static hold only
Xq1_late_n q1_late q1b q1_late_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data next to the output; the enable is static
Xq1_late_nen q1_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xq1b_late_p q1b_late q1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xq1b_late_pen q1b_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq1b_late_n q1b_late q1 q1b_late_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq1b_late_nen q1b_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xq2_late_p q2_late q2b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xq2_late_pen q2_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2_late_n q2_late q2b q2_late_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2_late_nen q2_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xq2b_late_p q2b_late q2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xq2b_late_pen q2b_late sw_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2b_late_n q2b_late q2 q2b_late_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xq2b_late_nen q2b_late_s sw_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NOR GATING
* The input that starts the phase sits next to the output. In power-down both pfets are off in series.
Xnor1_pa nor1_s q1_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor1_pb nor1 q2_late nor1_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ svt two-stack, so the phase start tracks the nfet stages
Xnor1_na nor1 q1_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase end, sets the tt gap with pre_n
Xnor1_nb nor1 q2_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xnor2_pa nor2_s q2_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor2_pb nor2 q1b_late nor2_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor2_na nor2 q2_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor2_nb nor2 q1b_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xnor3_pa nor3_s q1b_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor3_pb nor3 q2b_late nor3_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor3_na nor3 q1b_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor3_nb nor3 q2b_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xnor4_pa nor4_s q2b_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor4_pb nor4 q1_late nor4_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnor4_na nor4 q2b_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor4_nb nor4 q1_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE DRIVERS
* Taper of about three per stage into 0.25 pF. Every pfet in the chain is hvt, bufb and drv because they
* hold the supply in power-down, bufa and pre so that the turn-off path slows with the turn-on path at the
* slow cold corner.
Xbufa1_p bufa1 nor1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt for tracking, not leakage
Xbufa1_n bufa1 nor1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufb1_p bufb1 bufa1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ hvt
Xbufb1_n bufb1 bufa1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpre1_p pre1 bufb1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ hvt for tracking, not leakage
Xpre1_n pre1 bufb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow on purpose: delays the phase start by nearly the same time at every corner
Xdrv1_p ph1 pre1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=46 l=0.15 nf=8 ad=7.504 as=7.504 pd=54.36 ps=54.36 $ hvt, full supply across it in power-down; width sets the ff gap and rise
Xdrv1_n ph1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ switch gate 0.25 pF

Xbufa2_p bufa2 nor2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbufa2_n bufa2 nor2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufb2_p bufb2 bufa2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbufb2_n bufb2 bufa2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpre2_p pre2 bufb2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87
Xpre2_n pre2 bufb2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrv2_p ph2 pre2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=46 l=0.15 nf=8 ad=7.504 as=7.504 pd=54.36 ps=54.36
Xdrv2_n ph2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

Xbufa3_p bufa3 nor3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbufa3_n bufa3 nor3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufb3_p bufb3 bufa3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbufb3_n bufb3 bufa3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpre3_p pre3 bufb3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87
Xpre3_n pre3 bufb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrv3_p ph3 pre3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=46 l=0.15 nf=8 ad=7.504 as=7.504 pd=54.36 ps=54.36
Xdrv3_n ph3 pre3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

Xbufa4_p bufa4 nor4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbufa4_n bufa4 nor4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufb4_p bufb4 bufa4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbufb4_n bufb4 bufa4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpre4_p pre4 bufb4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87
Xpre4_n pre4 bufb4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrv4_p ph4 pre4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=46 l=0.15 nf=8 ad=7.504 as=7.504 pd=54.36 ps=54.36
Xdrv4_n ph4 pre4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

.ends lo_generator
