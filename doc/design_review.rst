Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan added four cases (R1 to R4 below), and a review of the first cut, reading its
netlists, benches, logs and waveforms, added cases 11 to 20. We keep every finding here with the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Separate high-pass sections on a1, a3 and low-pass sections on a2, a4, each loaded by R_S into the OTA
       virtual ground, load the I and Q arms differently. That is an I/Q phase error of several degrees at the
       typical corner, which the trim cannot remove since it only scales R1.
     - fatal
     - The combiner is a first-order RC polyphase stage. Node o_k takes R1 from a_k and C1 from a_(k-1), and all
       four nodes drive equal R_S (o1 and o3 into the virtual grounds, o2 and o4 into vcm). Every arm sees the
       same load, and the image nulls at w R1 C1 = 1 whatever the load.
     - ``irr`` at every corner (``image_rejection``), ``irr_mismatch``, and the project row
       ``arm_admittance_match`` from the combiner AC run inside ``irr``
   * - 2
     - The summer gain was taken as R_F/R_S, but each node drives R_S through R1/(1 + j). At ff_hot this left
       12.5 dB against the 15 dB gain row.
     - serious
     - R_F (6.1 kohm at tt) is sized against |R_S + R1/(1 + j)| = 2.87 kohm, for +6.6 dB in the summer before
       the pole of C_F.
     - ``function`` at every corner (``conversion_gain``), ``model`` (``model_agreement``)
   * - 3
     - With C_H returned to vcm, the RF current that leaves the switches flows through the vcm buffer, costing
       1 to 2 dB of gain and putting RF on vcm.
     - serious
     - C_H returns to vss and R_H to vcm. vcm carries at least 20 pF of MIM, and its buffer's loop is in the
       stability bench.
     - ``function``, ``compression``, ``stability`` (``pm_vcm_deg``)
   * - 4
     - R1 C1 reaches 0.72 of nominal with res and cap low at -40 C, below the old trim range, and 8% steps did
       not span it.
     - serious
     - Eight codes from 0.72 to 1.38 of nominal, with a code on the typical R1 C1 (see R4). The trim search
       reports a code at an end of the range (``trim_at_end``).
     - ``irr``; the crossing run recorded in ``doc/crossings.md``
   * - 5
     - Powering up with en high never clears a counter-based sequencer, so its outputs stay unknown in Icarus
       and could raise ready early on silicon.
     - serious
     - The sequence is a shift register fed by the synchronised en, each output the AND of every stage up to
       its own, so any power-up state is flushed within the sequence length.
     - ``function`` (the RTL acting through d_cosim); ``logic`` (``logic_reset``, and the power-up sweep of
       case 31)
   * - 6
     - At 125 C the added noise grows by 398/300 and a fixed mirror current lets gm fall by a fifth, so the hot
       noise figure reached the 10 dB row; a bench with its source resistor at the corner temperature hides
       1.3 dB of it.
     - serious
     - The noise bench holds the source resistor at 290 K. Half of ib_gm comes from a constant-gm core, so it
       rises with temperature (see R3).
     - ``noise`` at tt, ss_hot and ff_hot; ``function`` at ff_hot
   * - 7
     - The locked figures stability.pm_min_deg and flow.derate_pct had no bench that printed them.
     - serious for CI
     - The stability bench prints every loop's margin and the worst one. The flow script prints the derate it
       applied.
     - ``stability``; ``flow`` (``flow_derate``)
   * - 8
     - A 1.2 us compression sweep from -45 to -15 dBm has steps too coarse to place P1dB.
     - minor
     - A -40 dBm reference, then -29 to -17 dBm in 2 dB steps of 175 ns, each fitted over its last IF period.
     - ``compression``
   * - 9
     - A start-up run during a supply ramp cannot hold the OTA outputs at the rails, and 60 ns is short for the
       33 pC that vcm needs.
     - minor
     - Start-up runs with the supply up and bias_en low, from all nodes at 0 V and again from the OTA outputs at
       vdd. Bias and vcm get 100 ns in the sequence.
     - ``startup``, ``function`` (``wake_ns``)
   * - 10
     - ss_cold has the highest gain, so the OTA output nears its swing limit before -22 dBm there.
     - minor
     - The OTA is designed linear to +-0.35 V a side and the gain spread over corners is watched.
     - ``compression`` at ss_cold
   * - R1
     - The binding rows are judged on schematics, while the requirements hold them on the extracted core.
       Unequal wiring on a1 to a4 or o1 to o4 could cost 3 dB of image rejection that no row would see.
     - serious
     - Once switch_bank and combiner are drawn, every whole-circuit deck of a binding row takes their extracted
       netlists.
     - every whole-circuit bench of ``signoff/porphase.toml`` with both layout keys set
   * - R2
     - ready comes from a fixed count, and no row compares it with the settled IF, so ready could rise before
       the output has settled at a slow corner.
     - serious
     - The function bench prints ``ready_margin_ns`` (ready less wake-up) and the project row
       ``ready_after_settling`` fails at any corner where it is negative. The ready count is set from the
       slowest corner.
     - ``function`` at every corner (``ready_after_settling``)
   * - R3
     - A bias block of plain mirrors from a fixed 20 uA copies a flat current, so gm falls 20 to 25% from 27 to
       125 C and the hot noise figure passes 10 dB.
     - serious
     - The transconductor's current is now set by a replica (case 14), so ib_gm only needs to hold the inverter
       within 25% of tt. A copy of the constant-gm core swung too far over the corners, so ib_gm is a copy of iref
       alone, which still rises 3 to 21% at the hot corners. The constant-gm core sets the cascode gate, and its
       start-up circuit is in the start-up bench.
     - ``transconductor`` (``transconductor_gm``, ``transconductor_current``), ``startup``, ``noise``
   * - R4
     - Eight equal steps over 0.72 to 1.38 put the typical R1 C1 on an edge between codes, about 4% from the
       nearest, which caps image rejection near 34 dB at the typical corner.
     - serious
     - One code sits on the typical R1 C1 (case 19 gives the spacing).
     - ``irr`` at tt (``search_irr_code3_db``), ``irr_mismatch``
   * - 11
     - The noise estimate divided the baseband noise by 2 k T R_s G^2, as if the source's noise reached the IF
       through both sidebands at the wanted gain. The combiner rejects the image by 35 to 50 dB, so the figures
       read 2 dB low. Corrected, the first cut was 9.1 dB at tt, 11.2 dB at ss_hot and 10.05 dB at ff_hot.
     - serious
     - The bench takes F = N_out / (k T0 B (G_usb + G_lsb)) with both sideband gains measured from the source
       EMF at the corner's shipped code, and prints nf_dsb_db, nf_ssb_db and the image gain. The combiner's
       impedance went down by a third and R_H up to 1 kohm.
     - ``noise`` at tt, ss_hot and ff_hot (``noise_figure``); known answers in ``tests/test_measure.py``,
       one of them an image-reject case
   * - 12
     - function, compression and noise ran at code 4 at every corner, while the part ships with the search's code.
     - serious
     - One committed table, ``cells/trim_codes.csv``, holds the shipped code of each corner. Every bench applies
       it through generated trim sources and refuses a run whose applied code differs; only irr_untrimmed uses
       the nominal code.
     - ``irr`` (``trim_code_shipped``), the post scripts of ``function``, ``compression`` and ``irr_mismatch``,
       ``tests/test_trim.py``
   * - 13
     - The LO pre-drivers (3 um nfet into 66 um of gate) gave 57 ps rises, and a phase spent 22.1% of the period
       above the switch conduction level at tt.
     - serious
     - The drivers are skewed towards the phase start (svt final pull-ups on a rail of their own behind one hvt
       header, weaker pre-driver pull-ups), so neighbouring phases meet at the conduction level with 7 to 22 ps
       between them. The LO block bench at each corner, with a 2 ps step, gives 23.8 to 24.8% of the period
       above that level, edges of 25 to 47 ps and 6.8 mW at tt. The re-enable deck's 20 ps step reads the same
       figure up to 0.6% low (23.1 to 24.1% in the CI run), so it gates only the phase order.
     - ``lo_generator`` block bench at each corner, ``reenable``
   * - 14
     - The transconductor's diode and inverter fell in different model bins at different drain voltages, so the
       current ratio ran from 85 at ss_cold to 138 at ff_hot.
     - serious
     - One PMOS unit of the inverter, diode-connected, carries 4.8 ib_gm, and an error amplifier sets the NMOS
       gate so that the inverter's output sits at the replica's drain. gm is 47 to 55 mS and the current 0.81 to
       1.21 of tt.
     - ``transconductor`` (``transconductor_gm``, ``transconductor_current``), ``stability``
       (``pm_gm_replica_deg``)
   * - 15
     - The start-up bench started both runs with uic, so the constant-gm core began conducting.
     - serious
     - Both runs start from the operating point with bias_en low, the power-down state (vbp at vdd, n1 at 0); the
       first holds it for 50 ns of transient, the second starts with the OTA outputs at vdd. A planted fault moves
       the kick device's gate to n1.
     - ``startup`` (``bias_startup``, ``startup_from_zero_current``), fault ``startup_kick_gate``
   * - 16
     - arm_admittance_match was 0 by construction, since the search drove identical ideal arms into summing
       nodes held by 0 V sources.
     - serious
     - The trim search now feeds the switch bank's own arms with quadrature currents into the extracted
       combiner with the OTA in its loop. The admittances then differ by 8 to 14% and the arm impedances by 2 to
       5%, because o1 and o3 see the OTA's virtual ground, about 170 ohm of reactance at 10 MHz, while o2 and o4
       see vcm. The search trims against the whole output, so this error is inside every image rejection figure;
       the row could not be met in any form that still measures the arms, and it was dropped. The spreads are
       printed.
     - ``irr`` (``arm_admittance_spread_pct``, ``arm_impedance_spread_pct``, ``image_rejection``)
   * - 17
     - The compression sweep ended at -17 dBm before the gain had fallen 1 dB at tt and ff_hot.
     - minor
     - The sweep runs from -28 to -10 dBm in 3 dB steps of 175 ns. A run to -5 dBm (sign-off run of commit
       b532891) put the 1 dB point between -16 and -13 dBm at every corner, so the steps above -10 dBm were
       dropped to shorten the run; ``p1db_reached`` is printed at every corner.
     - ``compression`` (``input_p1db``)
   * - 18
     - The output common mode rang at wake-up near 22 MHz. The OTA's first-stage common-mode loop and its load
       bias loop were not in the stability bench.
     - minor
     - Cut on its own at vbload, the load-bias loop had a gain of 14 and 22 to 30 deg of margin: the whole load
       current came from the slow half of the CMFB. About 70% of it now comes from a replica of the tail, so the
       CMFB only trims it (loop gain 2.3 to 2.7), the fast path is stronger, and a detector pulls both outputs
       down if the CMFB pair is starved, which releases the state with both outputs near vdd. Every loop has 62
       deg or more; the output common mode settles within 10 mV 100 ns after en at tt.
     - ``stability`` (``ota_first_cm_peak_gain``, ``pm_ota_load_bias_deg``)
   * - 19
     - The upper trim codes stepped 9.8%, so ff_hot fell between two codes; the text described the steps the
       other way round.
     - minor
     - Code 3 sits on the typical R1 C1 with three steps of 9.6% below and four of 7.6% above, for a worst
       residual of 4.6% at R1 C1 of 1.38 (about 32.6 dB of image rejection from the trim alone).
     - ``irr`` at every corner, ``combiner`` configuration (``polyphase_null``)
   * - 20
     - Only one enable was simulated, so the phase order after re-enables, short en pulses and en falling during
       the divider release was not shown.
     - serious
     - The re-enable bench runs the co-simulated sequencer and the LO generator into the switch bank with en
       pulsed at different clk_seq and LO phases (clk_seq runs 1/24 of an LO period slow each cycle), including
       a 70 ns pulse shorter than the sequence and en falling during the div_rst release. It counts a phase out
       of turn, two phases above the conduction level at once and a phase above it with sw_en low: none at any
       corner over eight checked enables.
     - ``reenable`` (``reenable_phase_order``)

Review of the signed-off circuit
--------------------------------

A review of the signed-off circuit (netlists, layout scripts, benches, model and RTL, with added runs) found cases
21 to 33, and a review of the plan for the blockers work found cases 34 to 38. Figures named "README" are those
of the sign-off run in the README's results table; the others name their runs. The layout cases belong to the
next drawing work and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The model's out-of-band IIP3 (+3.6 dBm at tt) was the transconductor's in-band short-circuit intercept. The
       whole circuit gave -17.0 dBm at tt with tones at 960 and 1010 MHz (hand run), because the OTA's open-loop
       gain is only about 6 at the 60 MHz beat and its input pair saw 41 and 37 mV at -36 dBm a tone.
     - serious
     - The intercept is measured on the transistors (case 37). C_F = 2 pF across each R_F, in the OTA, puts a
       pole near 13 MHz on the summer. The OTA's currents are scaled by 1.5 for more gain at the beats and less
       input noise, with xcin for its margin, and R_F is 15% higher to return the noise figure. The pair's error
       voltage at the beats falls to about 9 and 7 mV. The intercept rose by about 11 dB at tt, but the mixer
       switches then set it, lowest at the slow corners, and the -5 dBm stretch row is not met (README); three
       attempts are recorded in ``doc/attempts/oob_iip3.md``.
     - ``model`` (``oob_iip3_transistors``, ``im3_slope``, ``oob_iip3_model_error``); the stretch row stays unmet
       at the slow corners
   * - 22
     - The switch on-resistance row passes only on a capacitance-only extraction; with wire and contact
       resistance it reads 30.2 to 31.7 ohm at ss_hot.
     - serious
     - Belongs to the drawing work that repairs the switch bank. Not built yet.
     - not built: the switch bank's configuration with ``parasitics = "rc"``
   * - 23
     - The transconductor's error-amplifier tail was in triode at every corner and several bias devices kept 58
       to 90 mV of saturation margin; vcm read 0.495 V at ss_cold.
     - serious
     - The error amplifier's tail and diode are svt at L 0.5 um and about 1 uA/um with one ib_gm, its pair lvt
       over a W/L 2 mirror, and the ib_gm diode twice as wide. In the bias block the cascodes are wider with a
       16 kohm drop, xmq sinks straight from vcm, and the vcm buffer has a 1.75x mirror. The least margin is
       120 mV or more and vcm 0.527 V or more at every corner (README).
     - ``op_margin`` (``op_margin``, ``vcm_level``), ``transconductor``, ``stability``, ``startup``
   * - 24
     - irr and irr_mismatch fitted the image in the last 400 ns, so a circuit that stopped would read a high
       rejection.
     - moderate
     - Every two-tone run puts the image first and the wanted tone last in the same 1 us transient, and rows hold
       that run's wanted gain at 15 dB. The fit refuses a record whose pin does not hold the expected tone.
     - ``irr`` (``irr_wanted_gain``), ``irr_mismatch`` (``irr_mismatch_wanted_gain``); measure tests
   * - 25
     - compression printed p1db_reached with no row, and its reference window lay before READY.
     - moderate
     - A row holds p1db_reached at 1. The reference is fitted from 345 to 445 ns after en, after READY, and
       refused if it starts earlier; the steps are 165 ns, so the run keeps its length.
     - ``compression`` (``compression_reached``); measure tests
   * - 26
     - The OTA's first-stage common-mode loop and the gm bias loop were printed with no row, and stability and
       start-up hard-wired code 3.
     - minor
     - Rows hold both peak loop gains at 0.8 or less. Both benches take the corner's shipped code.
     - ``stability`` (``ota_first_cm_loop``, ``gm_bias_loop``), ``startup``
   * - 27
     - C_H, Cx and the tank capacitor take the generator's full metal-4 top plate, which Magic counts as wiring
       capacitance.
     - moderate
     - Belongs to the next drawing work. Not built yet.
     - not built
   * - 28
     - The four R1 strings, and R_S and R_F, stand side by side, so a linear gradient becomes image leakage.
     - moderate
     - Belongs to the next drawing work. Not built yet; the README and datasheet say what is drawn.
     - not built
   * - 29
     - Switch gates fed through one narrow line and via, long guard-ring straps, R_F far from a substrate tie,
       pins inside the cells, a1 to a4 in opposite orders in the two blocks.
     - moderate
     - Belongs to the next drawing work. Not built yet.
     - not built
   * - 30
     - The model bench's measurement code had no tests, and the combiner entered the model as one gain at f_IF.
     - moderate
     - The combiner enters from R1 at the code, C1, R_S, R_F and C_F, each simulated alone at the corner, and the
       OTA as a four-terminal admittance over frequency. The parser, the cubic fit, the RF network, the level
       fits and the two-tone figures have known-answer tests.
     - ``model`` (``model_agreement``); ``tests/test_model_bench.py``
   * - 31
     - A corrupted power-up state could raise sw_en with div_rst released, and all ones raised ready; the
       testbench tried four states and checked ready only.
     - moderate
     - The synchroniser and the stages form one register. A state that no wake-up passes through holds every
       output off and is cleared at the next edge. A state that a wake-up passes through carries on from there,
       which no logic can tell apart, so en must be low while vdd ramps. Every one of the 65536 power-up states
       is tried in Icarus with every output checked.
     - ``logic`` (``logic_failures``, ``logic_power_up_states``); pytest with the old decode
   * - 32
     - The flow's early derate read 4.99994% and passed the 5% row by rounding; the libraries' range and the
       single extraction were not stated.
     - minor
     - 5.1% is applied early and late and printed cut to five places (5.10001%). The bench and the datasheet
       state one nominal extraction and the libraries' end at 100 C and 1.95 V.
     - ``flow`` (``flow_derate``); ``tests/test_flow_reports.py``
   * - 33
     - At ss_cold the whole-circuit transient stopped under KLU at IFs away from 10 MHz: a step ended a few
       attoseconds short of an LO pulse breakpoint.
     - moderate
     - The whole-circuit runs use the default solver, Sparse, at about a quarter more run time. A smooth LO
       (tanh of a cosine) set no breakpoints and ran every IF through under KLU, but it moved the two-tone run's
       IM3 slope out of its row, so it was not kept (``doc/failures/klu-solver.md``).
     - every whole-circuit bench at ss_cold in the sign-off run
   * - 34
     - A fit resampled at 64 points an IF period reads the 1910 MHz term on every arm as 10 MHz.
     - serious
     - The two-tone fit integrates the simulator's waveform on a 10 ps grid, on which nothing below 50 GHz
       folds onto the IF.
     - ``tests/test_intercept.py`` (a 1910 MHz term 20 dB above the IM3 moves it by under 1%)
   * - 35
     - The plan put the intercept on the OTA's output swing; it is set by the pair's error voltage
       v_out / A(jw) at the beats.
     - serious
     - The model applies the OTA's cubic term, from a block run at the beats, to its own error voltage, and
       the bench prints the error voltage at both beats from the transistors. The two agree within 11% at
       every corner (README).
     - ``model`` (``ota_error_60_level1_mv``, ``model_ota_error_60_mv``)
   * - 36
     - The poles were budgeted against the gain margin, not the noise figure at ff_hot.
     - serious
     - The OTA's currents were scaled by 1.5 and R_F raised by 15% with C_F, so the noise figure at ff_hot is
       lower than before C_F (README). The arm pole was tried last and left, since it lowered the intercept
       (``doc/attempts/oob_iip3.md``).
     - ``noise`` at tt, ss_hot and ff_hot
   * - 37
     - A separate two-tone bench and added irr windows would take the CI run past its budget.
     - serious
     - The blockers share the model bench's whole-circuit transient: both levels from en, then the wanted tone,
       800 ns in all. The irr runs keep their length with the image first.
     - ``model``; the README's run-time table
   * - 38
     - C_F could not go into the drawn combiner, whose script takes only arm-to-summing-node capacitors.
     - serious
     - C_F is in the OTA cell, in_p to out_n and in_n to out_p; the model takes it as an element of the
       feedback.
     - ``model``, ``stability`` (the differential loop closes through C_F)
   * - 39
     - Cut at its sense, the OTA's CMFB loop read 34 deg at ff_hot. The bench's cut at the outputs had hidden it.
     - serious
     - The fast path through the tail sink now carries most of the CMFB gain.
     - ``stability`` (``ota_cmfb_margin``, ``ota_cmfb_margin_bare``)
   * - 40
     - The datasheet implied one trim code holds over temperature, and its power-down figure left out the flops'
       parasitics.
     - minor
     - The documents say the code is chosen at the temperature and supply of use, and that the current is understated.
     - README and datasheet

Minor points of the first-cut review:

- Power-down takes the 20 uA of iref to vss. The power-down bench prints the current into vdd alone
  (``idd_ua``, the row) and with iref (``idd_with_iref_ua``).
- vcm read 0.500 V at ss_cold against a 0.521 V reference, because xmemir's drain voltage differs from its
  diode's. The follower's pull-down is now 50 uA (vcm 0.513 V at ss_cold in the start-up bench); the offset is
  left, since vcm may lie anywhere from 0.5 to 0.75 V.
- xmq, xmref, xmpf, xmota and xmc1b kept 71 to 78 mV of saturation margin at ff_hot. They were not resized.
- The tank's loaded Q is near 1, so no figure relies on its selectivity until the model quantifies it.

Minor points of the review of the signed-off circuit:

- Power-down sank iref's 20 uA to vss. The iref pin is now fed through a pfet switch that opens in power-down,
  and the benches' reference is a kit pfet mirror on its own rail (40 pA into the pin at ff_hot in the
  power-down run).
- The combiner's comment gave R_F and |R_S + R1/(1 + j)| wrongly; it now gives 6.1 and 2.87 kohm at tt.
- The README said the mismatch study ran 16 samples where 8 ran; it now says what ran.

Cases worked through that hold: the Johnson loop keeps its phase order from any of its four states, so
releasing div_rst at any LO phase cannot flip the sideband; en low as an asynchronous clear meets recovery,
because every cleared flop but the first synchroniser stage already has its clear value at D; the gated LO
receivers draw no supply current from a running LO; the power budget closes near 15 mW against 24 mW.
