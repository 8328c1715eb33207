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

Minor points of the first-cut review:

- Power-down takes the 20 uA of iref to vss. The power-down bench prints the current into vdd alone
  (``idd_ua``, the row) and with iref (``idd_with_iref_ua``).
- vcm read 0.500 V at ss_cold against a 0.521 V reference, because xmemir's drain voltage differs from its
  diode's. The follower's pull-down is now 50 uA (vcm 0.513 V at ss_cold in the start-up bench); the offset is
  left, since vcm may lie anywhere from 0.5 to 0.75 V.
- xmq, xmref, xmpf, xmota and xmc1b kept 71 to 78 mV of saturation margin at ff_hot. They were not resized.
- The tank's loaded Q is near 1, so no figure relies on its selectivity until the model quantifies it.

Cases worked through that hold: the Johnson loop keeps its phase order from any of its four states, so
releasing div_rst at any LO phase cannot flip the sideband; en low as an asynchronous clear meets recovery,
because every cleared flop but the first synchroniser stage already has its clear value at D; the gated LO
receivers draw no supply current from a running LO; the power budget closes near 15 mW against 24 mW.
