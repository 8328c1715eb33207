# Crossings

Before the corners count as closed, each block's shortest bench is run once at the crossings that the specified
ranges allow, outside CI, by `make crossings` (configuration `studies/crossings.toml`). The switch bank and the
combiner are taken from their extracted layouts.

| crossing | transistors | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_slow_passives | ss | 1.62 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 125 C | low |
| ss_cold_fast_passives | ss | 1.62 V | -40 C | low (R1 C1 near 0.72) |
| tt_cold_fast_passives | tt | 1.8 V | -40 C | low (R1 C1 near 0.72) |
| ff_hot_slow_passives | ff | 1.98 V | 125 C | high |

The benches are `transconductor` (gm and current), `stability` (every feedback loop), `startup` (both starts
from the power-down state) and the combiner's null at the best code, since the trim table holds no code for
these conditions. The LO generator and the whole-circuit benches were not run at the crossings.

## Results

Run of `make crossings` on 2026-12-25 with the OTA whose CMFB fast path carries most of its gain, and the
stability and start-up benches run again after its last change
(`doc/failures/ota-cmfb-margin.md`):

| Row | Limit | Unit | ss_cold_slow_passives | ff_hot_low_supply | ss_cold_fast_passives | tt_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|---|---|---|
| transconductor_gm | >= 40 | mS | 54.71 | 50.3 | 53.76 | 56.73 | 53.42 |
| transconductor_current | 3.04 to 5.07 | mA | 3.283 | 4.683 | 3.423 | 3.676 | 4.677 |
| loop_stability | >= 45 | deg | 48.12 | 54.12 | 55.64 | | 48.82 |
| bias_startup | <= 200 | ns | 37.72 | 40.98 | 41.03 | | 44.07 |
| polyphase_null | >= 30 | dB | 34.42 | 52.97 | 43.46 | 36.67 | 41.18 |

The worst loops were the OTA's common mode cut at its outputs (48.12 deg), its CMFB loop cut at its sense (54.12
and 55.64 deg) and the transconductor's replica loop (48.82 deg). At ff_hot_low_supply the OTA's load bias loop
stays under unity gain (peak 0.934), so it has no crossing. The stability and start-up benches have no trim code
at tt_cold_fast_passives and were not run there. The transconductor and null rows come from the run before the
last OTA change, which touches neither bench's cells.

The best codes were 1, 6, 7, 7 and 0. Both fast-passive cold crossings end at code 7, the top of the range, and
still null at 36.7 dB or more.

## Failures met

The first run, before the OTA was mended, stopped at ff_hot_low_supply. The OTA's output common mode settled at
0.39 V against vcm at 0.50 V, because the CMFB pair and its diodes ran out of headroom at 1.62 V with fast hot
transistors, and the stability bench found the load-bias loop under unity there. The diodes under the CMFB pair
are now lvt devices (doc/failures/ota-low-supply-hot.md), and the table above is the run after the mend. That
case is held at every sign-off corner by the start-up and stability rows, not by a row of its own, because the
crossing's corner is not one of the sign-off corners.
