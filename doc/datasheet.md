# porphase datasheet

porphase is a 900 MHz current-driven passive mixer front end for the receive path of a sub-GHz radio in SKY130,
delivered as a hard macro. An inverter transconductor drives RF current through an off-chip LC tank into a
four-phase passive mixer with 25% LO phases. An RC polyphase stage and a fully differential OTA combine the four
mixer arms so that the upper sideband (LO + IF) reaches the differential IF output and the image at LO - IF
cancels. With a 3-bit trim of the polyphase resistors set for the temperature and supply of use, the image
rejection stays above 30 dB at a 10 MHz IF from -40 to 125 C on a 1.62 to 1.98 V supply. A wake-up sequencer
clocked at 50 MHz brings the macro out of power-down in a fixed order and raises READY once the IF output has
settled.

## Block diagram

```
rf_in --[transconductor]--Cc--+-- lx --(10 nH, Q 10, off chip)-- vss
                              |
                        [switch_bank]  Cx, 4 x nfet_01v8, arms R_H to vcm, C_H to vss
                          a1 a2 a3 a4
                           |  |  |  |
                        [combiner]  RC polyphase, R1 trim, R_S, R_F <-- sel0..7 --[trim_decoder]<-- trim0..2
                              |
                            [ota] ------------------------------> if_p, if_n
lo_p, lo_n --[lo_generator]--> ph1..ph4 (25%, 900 MHz)
clk_seq, en --[sequencer]--> bias_en lo_en div_rst sw_en ready
iref --[bias]--> ib_gm, ib_ota, vcm
```

The LO generator divides the 1.8 GHz LO by two in a Johnson loop of two TSPC flip-flops, one clocked on each LO
edge, and NOR gating makes four 25% phases. Every baseband node (arms, polyphase nodes, OTA inputs and output
common mode) sits at vcm, about 0.55 V, so no DC current flows in any signal resistor. The tank node lx is held
at 0 V by the external inductor and is coupled to the transconductor and to the switches through MIM capacitors.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| rf_in | input | RF input from a 50 ohm source, AC-coupled inside the macro |
| lx | analog | tank node; the external inductor (10 nH, Q 10) connects from lx to vss |
| lo_p, lo_n | input | differential 1.8 GHz LO, rail to rail |
| clk_seq | input | 50 MHz sequencer clock, CMOS levels |
| iref | input | 20 uA reference current into the pin |
| en | input | enable, active high; power-down when low |
| trim0, trim1, trim2 | input | image-rejection trim code, trim2 the most significant bit |
| if_p, if_n | output | differential IF, common mode about 0.55 V, for a load of up to 1 pF per pin |
| ready | output | high once the IF output has settled after en |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| LO frequency at lo_p, lo_n (twice the RF carrier) | | 1.8 | | GHz |
| RF frequency (wanted, upper sideband) | | 910 | | MHz |
| IF frequency | | 10 | | MHz |
| sequencer clock | | 50 | | MHz |
| reference current iref | | 20 | | uA |
| RF source impedance | | 50 | | ohm |
| IF load capacitance per pin | | | 1 | pF |
| external inductor at lx | | 10 nH, Q 10 | | |

Every figure below was simulated with these conditions. The LO and clk_seq were driven from 50 ohm with 30 ps and
100 ps edges. The plots are drawn by `scripts/datasheet_plots.py` from the sign-off run that made the results
table, except the IF sweep, whose run is named beside it.

## Power-down and wake-up

With en low the sequencer holds bias_en, lo_en and sw_en low and div_rst high. Every bias gate is pulled to its
rail, the LO phases are held low, so every switch is off, and the iref pin is opened, so the reference's own
compliance takes it to its rail. The LO and clk_seq may keep running.

en is synchronised to clk_seq by two flip-flops. The sequence then runs in clk_seq cycles:

| clk_seq edge after en is synchronised | event |
|---|---|
| 1 | bias_en and lo_en rise: bias, vcm buffer and LO receivers start |
| 6 | div_rst falls: the divider starts with ph1 first |
| 7 | sw_en rises: the four phases reach the switches |
| 14 | ready rises |

At 50 MHz ready rises 300 to 320 ns after en. en low clears every output at once, and the next enable runs the
same sequence with the same phase order, so the wanted sideband never flips. en must be low while vdd ramps up:
a power-up state that the sequence itself passes through carries on from that point, and every other state holds
each output off until the sequence runs from its start.

![Wake-up at tt](wakeup.png)

## Trim

The trim pins scale every R1 of the polyphase stage together. The codes give R1 of 0.759, 0.832, 0.912, 1.000,
1.076, 1.157, 1.245 and 1.339 of nominal, for R1 C1 from 0.72 to 1.38 of nominal with a worst residual of 4.6%,
which alone limits the image rejection to about 32.6 dB. The code is chosen by applying the image tone at the
temperature and supply of use and taking the code of highest image rejection, and is chosen again when they move.
A code chosen at one end of the temperature range and held at the other can fall below 30 dB, as it does at the
slow and fast corners. In simulation the `irr` bench does the same by an AC search of
the combiner with the OTA in its loop, fed from the switch bank's own arms, and the shipped code of each corner is
the one it finds:

| corner | process | vdd | temperature | R and C | code |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 3 |
| ss_cold | ss | 1.62 V | -40 C | high | 1 |
| ss_hot | ss | 1.62 V | 125 C | high | 0 |
| ff_hot | ff | 1.98 V | 125 C | low | 6 |

![Image rejection against trim code](trim.png)

## Performance

Every row of the specification at every corner, from the sign-off run named in the table. The switch bank and
the combiner are simulated from their extracted layouts and every other block as transistors. Conversion gain is
from the RF pin to the differential IF output at 10 MHz, with the corner's shipped trim code on the trim pins.

<!-- RESULTS: generated by scripts/results_table.py -->

Figures from `.ci/run` (`signoff run signoff/porphase.toml`) in a fresh clone of commit 8e1106d on 2026-12-25, which ended SIGNOFF OPEN with oob_iip3_model_error alone open, as listed in `signoff/pending`. The last column says which netlists were simulated. The logic and flow rows have no corner and stand in the first column.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| function_typical | >= 15 | dB | 22.4 |  |  |  | switch bank and combiner extracted, other blocks schematic |
| conversion_gain | >= 15 | dB | 22.4 | 23.39 | 22.39 | 20.69 | switch bank and combiner extracted, other blocks schematic |
| image_rejection | >= 30 | dB | 55.27 | 35.72 | 34.6 | 51.2 | switch bank and combiner extracted, other blocks schematic |
| image_rejection_untrimmed (stretch) | reported | dB | 55.27 | 20.2 | 17.41 | 19.74 | switch bank and combiner extracted, other blocks schematic |
| input_p1db | >= -25 | dBm | -16.34 | -21.51 | -18.65 | -14.27 | switch bank and combiner extracted, other blocks schematic |
| noise_figure | <= 10 | dB | 7.05 |  | 8.372 | 9.098 | switch bank and combiner extracted, other blocks schematic |
| supply_power | <= 24 | mW | 18.57 |  |  |  | switch bank and combiner extracted, other blocks schematic |
| powerdown_current | <= 50 | uA |  |  |  | 10.31 | switch bank and combiner extracted, other blocks schematic |
| wakeup_time | <= 400 | ns | 215 | 235 | 230 | 215 | switch bank and combiner extracted, other blocks schematic |
| loop_stability | >= 45 | deg | 58.36 | 48.23 | 60.74 | 53.43 | switch bank and combiner extracted, other blocks schematic |
| bias_startup | <= 200 | ns | 31.39 | 35.24 | 43.4 | 45.51 | switch bank and combiner extracted, other blocks schematic |
| model_agreement | <= 1 | dB | 0.092 | 0.3357 | 0.2163 | 0.0128 | model against the transistors (switch bank and combiner extracted, other blocks schematic) |
| image_rejection_mismatch (stretch) | >= 35 | dB | 46.96, 59.24, 48.27, 55.56, 44.13, 59.47, 42.45, 45.38 |  |  |  | switch bank and combiner extracted, other blocks schematic |
| oob_iip3 (stretch) | >= -5 | dBm | -1.544 | -1.558 | 0.053 | -2.289 | model, with the transconductor's and the OTA's third-order terms from block runs |
| logic_failures | <= 0 |  | 0 |  |  |  | RTL in Icarus |
| logic_checks | >= 10 |  | 1682063 |  |  |  | RTL in Icarus |
| logic_reset | <= 0 |  | 0 |  |  |  | RTL in Icarus |
| flow_setup_slack | >= 0 | ns | 4.716 |  |  |  | sequencer routed by OpenROAD |
| flow_hold_slack | >= 0 | ns | 0.2687 |  |  |  | sequencer routed by OpenROAD |
| flow_derate | >= 5 | % | 5.1 |  |  |  | sequencer routed by OpenROAD |
| flow_violations | <= 0 |  | 0 |  |  |  | sequencer routed by OpenROAD |
| logic_power_up_states | >= 65536 |  | 65536 |  |  |  | RTL in Icarus |
| ready_after_settling | >= 0 | ns | 90.58 | 70.62 | 75.62 | 90.55 | switch bank and combiner extracted, other blocks schematic |
| transconductor_gm | >= 40 | mS | 54.07 | 54.71 | 47.29 | 52.33 | bias and transconductor schematic |
| transconductor_current | >= 3.04 <= 5.07 | mA | 4.028 | 3.283 | 4.226 | 4.876 | bias and transconductor schematic |
| startup_from_zero_current | >= 1 |  | 1 | 1 | 1 | 1 | switch bank and combiner extracted, other blocks schematic |
| irr_wanted_gain | >= 15 | dB | 22.4 | 23.38 | 22.39 | 20.69 | switch bank and combiner extracted, other blocks schematic |
| irr_mismatch_wanted_gain | >= 15 | dB | 22.7, 22.58, 22.07, 22.59, 22.76, 22.33, 22.71, 22.07 |  |  |  | switch bank and combiner extracted, other blocks schematic |
| compression_reached | >= 1 |  | 1 | 1 | 1 | 1 | switch bank and combiner extracted, other blocks schematic |
| ota_first_cm_loop | <= 0.8 |  | 0.163 | 0.236 | 0.147 | 0.109 | switch bank and combiner extracted, other blocks schematic |
| ota_cmfb_margin | >= 45 | deg | 59.83 | 67.78 | 61.24 | 53.43 | switch bank and combiner extracted, other blocks schematic |
| ota_cmfb_margin_bare | >= 45 | deg | 63.88 | 72.11 | 64.92 | 57.34 | switch bank and combiner extracted, other blocks schematic |
| gm_bias_loop | <= 0.8 |  | 0.589 | 0.564 | 0.595 | 0.628 | switch bank and combiner extracted, other blocks schematic |
| trim_code_shipped | >= 1 |  | 1 | 1 | 1 | 1 | switch bank and combiner extracted, other blocks schematic |
| reenable_phase_order | <= 0 |  | 0 | 0 | 0 | 0 | switch bank extracted, LO generator schematic, sequencer RTL |
| im3_slope | >= 2.6 <= 3.4 |  | 3.178 | 3.278 | 2.995 | 2.612 | switch bank and combiner extracted, other blocks schematic |
| oob_iip3_transistors (stretch) | >= -5 | dBm | -5.522 | -10.49 | -8.81 | -5.129 | switch bank and combiner extracted, other blocks schematic |
| oob_iip3_model_error | <= 2 | dB | 3.978 | 8.929 | 8.863 | 2.84 | model against the transistors (switch bank and combiner extracted, other blocks schematic) |
| op_margin | >= 100 | mV | 187.6 | 124.6 | 129.7 | 125.3 | switch bank and combiner extracted, other blocks schematic |
| vcm_level | >= 0.5 <= 0.75 | V | 0.5881 | 0.5278 | 0.527 | 0.6514 | switch bank and combiner extracted, other blocks schematic |

<!-- END RESULTS -->

- The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices
  are silent in transient. The RF part is taken with switch 1 held on at its on-resistance and the baseband with
  every switch off. Both sideband gains come from a transient of the whole circuit at the shipped code, and the
  double-sideband factor is F = N_out / (k T0 B (G_usb + G_lsb)) with the source resistor at 290 K. The
  specification holds it at tt and the hot corners only, so ss_cold was not simulated.
- The power-down current is the current into vdd with the LO and clk_seq running. The iref pin is open in
  power-down; the power-down run also prints the current the reference delivers into it. The sequencer's kit
  cells are simulated from the kit's schematic netlists, without junction areas or wiring capacitance, so the
  flops' clock power, which is most of this current, is understated.
- irr and irr_mismatch hold the wanted gain of their own tone runs at 15 dB, and the compression sweep must reach
  1 dB of compression, with its reference fitted after READY.
- Wake-up is timed from en to the centre of the first one-period sine fit of the IF that lies within 1 dB of the
  final amplitude, with every later fit.

The image rejection is trimmed at 10 MHz. The IF sweep below keeps the shipped code of each corner and moves the
wanted tone and its image together; its run is named below the plot. Each polyphase node takes its own arm
through R1 and the preceding arm through C1, so the two add as 1 + w R1 C1 for the wanted sequence and subtract
as 1 - w R1 C1 for the image. The rejection, ((1 + w R1 C1) / (1 - w R1 C1))^2, therefore peaks where the
trimmed R1 C1 puts the null and stays above 30 dB only within about 6% of it, and the conversion gain rises with
the IF, by 4.7 to 4.8 dB from 5 to 15 MHz in that sweep. At ss_cold and ss_hot the trimmed null lies a little below 10 MHz, so 9 MHz also
meets 30 dB there.

![Conversion gain and image rejection against IF](if_response.png)

The IF sweep and its plot are of the circuit before C_F and the wider OTA, and were not run again with the
shipped baseband: a rerun was started and stopped when it could not finish before the sign-off run. C_F adds a
pole near 13 MHz, so the gain now rises less over the IF than the plot shows. The IF sweep was run on
2026-12-24 with the circuit and benches of commit 12a4e6b as `signoff sim
studies/datasheet.toml if_response --at f_if=5e6,7.5e6,9e6,1e7,1.1e7,1.25e7,1.5e7` (bench
`benches/if_response.py`). Its 11 MHz points stopped at the measurement's check that the fit window holds a
whole number of RF periods, so 11.25 MHz was run on its own (`--at f_if=1.125e7`). At ss_cold the 5 and 12.5 MHz
points stopped with "timestep too small" under the KLU solver and were run again with Sparse, the fixture of
commit b532891. The plots were drawn with `scripts/datasheet_plots.py`, those three runs given as sweeps and the
six stopped points named after `--failed`.

![Compression](compression.png)

![Noise contributions](noise.png)

## Out-of-band intercept

Two tones 50 and 100 MHz above the wanted 910 MHz (960 and 1010 MHz) give a third-order product on the wanted
channel. The model bench's own transient of the whole circuit applies them from the 50 ohm source at -36 dBm and
then -30 dBm each, after wake-up and before the wanted tone, and fits the IM3 at the 10 MHz IF on a 10 ps grid.
The input intercept is taken at the lower level, as available power of the source.

From the `model` runs of the sign-off run of the results table:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| wanted gain from the source EMF, dB | 22.09 | 23.11 | 22.16 | 20.39 |
| IIP3 on the transistors at -36 dBm, dBm | -5.92 | -10.11 | -8.77 | -5.25 |
| IIP3 on the transistors at -30 dBm, dBm | -5.73 | -11.17 | -8.72 | -3.76 |
| IM3 slope | 2.94 | 3.35 | 2.98 | 2.50 |
| blocker gain at 60 MHz, dB | 15.08 | 13.93 | 12.11 | 15.27 |
| OTA error voltage at 60 / 110 MHz, mV (transistors) | 9.1 / 6.9 | 8.2 / 5.4 | 8.5 / 5.6 | 9.8 / 8.1 |
| OTA error voltage at 60 / 110 MHz, mV (model) | 9.6 / 7.5 | 8.4 / 5.9 | 8.9 / 6.2 | 10.4 / 9.0 |
| model: transconductor input side, dBm | 2.38 | 1.75 | 4.05 | 2.03 |
| model: transconductor output side, dBm | 18.69 | 11.32 | 12.00 | 13.87 |
| model: OTA on its error voltage, dBm | 1.46 | 2.40 | 3.24 | 0.42 |
| model IIP3, dBm | -1.16 | -1.20 | 0.31 | -1.97 |
| model less transistors, dB | 4.76 | 8.91 | 9.09 | 3.28 |

The specification's stretch row asks for -5 dBm, and it is not met at any corner: the transistors give -5.3 to
-10.1 dBm. A capacitor C_F across each feedback resistor and a wider OTA first stage took the OTA's share down by
some 35 dB, and what remains is set ahead of the baseband, by the mixer switches, whose gate overdrive is lowest
at the slow corners. The model leaves the switches out and reads 3 to 9 dB high, so its own figure, which passes
-5 dBm, is not a claim of the part. At ff_hot the IM3 slope between the two levels is 2.5, so the intercept
printed there is not of a clean third-order product.

## Model

The behavioural model (`porphase/model.py`) computes the transfer impedance from the closed-form
harmonic-transfer solution of a current-driven N-path mixer with an RLC input network ("Analysis of a
Current-Driven Passive Frequency Mixer Taking into Account the Resonant Circuit of the Input Impedance", Tran and
Korotkov, sections II and III and the appendix), with the baseband solved node by node behind the arms. The
`model` bench takes every parameter from block runs at the corner (the transconductor's gm, the shunt at lx with
the off-chip tank, the coupling and switch-node capacitance, the switch on-resistance, R_H and C_H of each arm,
R1 at the shipped code, C1, R_S, R_F and C_F, and the OTA's admittance at the IF and the beats) and compares the
model's gain with its own transient of the whole circuit. Its out-of-band IIP3 holds the transconductor's input-
and output-side cubic terms and the OTA's cubic term on its error voltage, each from a block run, added in phase.
Only model_agreement, oob_iip3 and oob_iip3_model_error come from the model.

The table below comes from the `model` runs of the sign-off run of the results table.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| transconductor gm, mS | 54.1 | 54.7 | 47.3 | 52.4 |
| switch on-resistance, ohm | 10.8 | 19.4 | 22.9 | 11.5 |
| arm R_H, ohm | 999 | 1101 | 1198 | 905 |
| arm C_H, pF | 5.47 | 6.08 | 6.09 | 4.88 |
| R1 at the shipped code, ohm | 3345 | 3122 | 3120 | 3774 |
| C1, pF | 4.70 | 5.30 | 5.30 | 4.15 |
| R_S, ohm | 659 | 728 | 784 | 595 |
| R_F, ohm | 6112 | 6736 | 7348 | 5547 |
| C_F, pF | 2.03 | 2.28 | 2.28 | 1.79 |
| OTA open-loop gain at 10 / 60 / 110 MHz | 35.7 / 6.7 / 4.4 | 31.9 / 6.3 / 4.5 | 26.3 / 5.2 / 3.7 | 36.6 / 6.7 / 4.1 |
| combiner and OTA gain, dB | 13.33 | 13.82 | 13.91 | 12.39 |
| model gain, dB | 22.31 | 23.04 | 22.17 | 20.68 |
| transistor gain (model bench), dB | 22.40 | 23.38 | 22.39 | 20.69 |
| gain_error_db | 0.09 | 0.34 | 0.22 | 0.01 |

![Model against transistors](model.png)

## Layout

The switch bank and the combiner are drawn in Magic from the kit's device generators and are simulated from
their extracted netlists (capacitance only) in every bench. C_H and C1 are common-centroid MIM arrays and the R_H
and R1 strings are interdigitated with dummies at their ends.

Both pass DRC in Magic and KLayout and match their schematics in LVS in the same sign-off run, where each has
a configuration of its own (`signoff/switch_bank.toml` and `signoff/combiner.toml`, both SIGNOFF PASS).

| block | area |
|---|---|
| switch_bank | 27,969 um2 |
| combiner | 34,331 um2 |

![Switch bank](switch_bank.png)

![Combiner](combiner.png)

## Limitations

Every binding row of the specification is met at every corner in the sign-off run of the results table. The
following limits of what was simulated remain.

- The noise figure is an estimate from `.noise` with the switches frozen, not a periodic noise analysis. Noise
  folded from LO harmonics other than the fundamental is not in it.
- The image rejection meets 30 dB only within about 6% of the IF at which the part was trimmed. In the IF sweep
  the next points, 9 and 11.25 MHz, give 23 to 31 dB. Another IF needs its own trim code, and the trim range
  was sized for a 10 MHz IF only.
- ss_hot ships at code 0, the end of the trim range, with a residual of about 2.4% in R1 C1. Its image
  rejection is 35.3 dB without mismatch; over 8 mismatch samples, each trimmed, the worst was 33.0 dB (the
  mismatch study, recorded in `doc/mismatch.md`).
- Mismatch in CI covers image rejection at tt only, over 8 fixed-seed samples at the typical code (42.5 dB worst
  against the 35 dB stretch row). The LO generator's quadrature error and duty were not run over mismatch.
- The input compression point at ss_cold is -21.5 dBm. It meets the -25 dBm row, but not the -22 dBm that the
  design aimed at.
- The out-of-band IIP3 on the transistors misses the -5 dBm stretch row at every corner, and the model, which
  leaves out the mixer switches' nonlinearity, reads 2.8 to 8.9 dB above the transistors. The project row
  oob_iip3_model_error is open in `signoff/pending`; three attempts at the intercept and at the model are
  recorded in `doc/attempts/`.
- The sequencer is timed with the kit's standard-cell Liberty corners, which end at 100 C and 1.95 V, short of
  the macro's 125 C and 1.98 V, so its timing at the hot and high-supply ends of the range is not covered by a
  library. Both flow corners are timed on one nominal extraction.
- The tank's loaded Q is near 1, so the macro gives no RF selectivity of its own.
- Only the switch bank and the combiner are drawn. The transconductor, LO generator, OTA, bias and trim decoder
  are simulated as schematics with estimated wire loads and junction areas, and the sequencer as RTL (and as kit
  cells from synthesis in the power-down run). There is no LEF or abstract of the whole macro yet.
- iref must be 20 uA at every corner, and en must be low while vdd ramps up.
