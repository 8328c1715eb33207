# Conversion gain of 12.6 dB at ss_cold

The first whole-circuit run at every corner gave 17.9 dB at tt but 12.6 dB at ss_cold (ss, 1.62 V, -40 C)
against the 15 dB row.

Cause: two losses of about 3 dB each. The LO phases shrank to 16% duty at ss_cold, because the phase starts went
through the divider's two-stage rise, a three-pfet NOR3 pull-up and two hvt pull-ups while the phase ends did
not; a 16% window converts sin(0.16 pi)/pi against 0.225 for 25%. And ib_gm, a copy of the constant-gm core
alone, fell from 48 uA to 28 uA there (res high and the cold mobility both cut the core current), so the
transconductor's gm fell from 44 to 31 mS.

Fix: the LO generator gates sw_en in the late copies, uses a two-input NOR and hvt pull-ups on both paths, so
duty stays 22.7 to 24.5% at the four corners. Half of ib_gm is now a copy of iref, which holds 33 uA at ss_cold.
The function bench then gave 16.0 dB at ss_cold.
