# Mismatch

CI runs `irr_mismatch`: the wanted and image tones at the typical code over 8 fixed-seed samples at tt, a stretch
row of at least 35 dB. Outside CI, `make mismatch` (configuration `studies/mismatch.toml`) trims every sample as
a part is trimmed on the tester: the trim search runs on the sample, and the tones then run at the code it found.
It covers the hot corners, which sit nearest the ends of the trim range. The switch bank and the combiner are
taken from their extracted layouts.

## Trimmed image rejection at the hot corners

Run of `signoff sim studies/mismatch.toml irr_trimmed --samples 8` on 2026-12-24 at commit 7f9b204:

| sample | ff_hot code | ff_hot irr (dB) | ss_hot code | ss_hot irr (dB) |
|---|---|---|---|---|
| 1 | 6 | 55.963 | 0 | 33.021 |
| 2 | 6 | 44.922 | 0 | 34.887 |
| 3 | 6 | 50.590 | 0 | 33.652 |
| 4 | 6 | 44.157 | 0 | 34.843 |
| 5 | 6 | 54.214 | 0 | 33.584 |
| 6 | 6 | 47.565 | 0 | 35.828 |
| 7 | 6 | 46.254 | 0 | 35.591 |
| 8 | 6 | 41.582 | 0 | 34.891 |

Every sample's search found the corner's shipped code (6 at ff_hot, 0 at ss_hot). Every sample meets the 30 dB
of the image rejection row; the worst is 33.0 dB at ss_hot, where code 0, the bottom of the trim range, leaves a
residual of about 2.4% before any mismatch. ff_hot spreads from 41.6 to 56.0 dB.

## What was not run

- The study was planned at 16 samples a corner. We ran 8 a corner: the first run of 16 shared the machine with
  the CI run and would not have finished in the time left, so it was stopped, and its partial results were not
  kept.
- The LO generator's quadrature error and duty over 16 samples at tt and ss_cold were not run. The re-enable
  bench and the LO block benches were run without mismatch only.
