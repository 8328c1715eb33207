# Model against the transistors on the out-of-band IIP3

The project row ``oob_iip3_model_error`` holds the model's out-of-band IIP3 within 2 dB of the transistors' at
every corner. It is missed. The model's terms and the transistor figure of each attempt are below; the figures of
attempt 3 at every corner are in the README's table.

| attempt | model | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | transconductor's cubic term from a single-tone block run, referred to the input through the input divider | 20.6 dB (+3.6 against -17.0 dBm) | not run | not run | not run |
| 2 | and the transconductor's output-side cubic term on the lx swing from the switch network, the baseband path from its element values with the OTA's admittance, the OTA's cubic term from a block run at the beats applied to the model's error voltage; on attempt 1 of the intercept (C_F alone) | 2.1 dB | not run | not run | not run |
| 3 | the same model on the shipped design (sign-off run of the README) | 4.8 dB | 8.9 dB | 9.1 dB | 3.3 dB |

In attempt 3 the model's error voltages at the beats are within 11% of the transistors' at every corner, and its
wanted gain within 0.4 dB, so the linear path and the OTA's term are right. What is missing is a term that grows at
the slow corners, traced in the record of the out-of-band IIP3 to the mixer switches' on-resistance modulated by
the blocker swing at the switch node. A frozen switch (gate held high) cannot show it, because the product needs
the commutation. A block run of the LO generator and switch bank with the blockers would, at nearly the cost of the
whole-circuit transient, so it was not added to CI. The model's figure (``oob_iip3``, a stretch row of the
specification) therefore reads 3 to 9 dB above the transistors' and is not shown as met in the datasheet.
