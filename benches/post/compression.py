import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from porphase import measure, trim  # noqa: E402

REFERENCE_END = 445e-9
STEP = 165e-9
LEVELS = [-28, -25, -22, -19, -16, -13, -10]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
f_if = float(os.environ["SIGNOFF_F_IF"])
f_rf = float(os.environ["SIGNOFF_F_LO"]) / 2 + f_if
vdd = float(os.environ["SIGNOFF_VDD"])
wave = measure.read_table(folder / "compression.txt", ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(en)", "v(ready)", "v(trim_code)"])
print(f"trim_code = {trim.check_shipped(wave['v(trim_code)'], os.environ['SIGNOFF_CORNER'])}")
time, output = wave["time"], wave["v(if_p)"] - wave["v(if_n)"]

enable = measure.crossing_time(time, wave["v(en)"], vdd / 2)
ready = measure.crossing_time(time, wave["v(ready)"], vdd / 2, after=enable)
reference, gains = measure.compression_sweep(time, output, wave["v(rf_in)"], f_if, f_rf, ready, REFERENCE_END, STEP, len(LEVELS))
point, reached = measure.compression_point(LEVELS, gains, reference)
print(f"ready_ns = {(ready - enable) * 1e9:.3f}")
print(f"small_signal_gain_db = {reference:.4f}")
for level, gain in zip(LEVELS, gains):
    print(f"gain_at_{-level}dbm_db = {gain:.4f}")
print(f"p1db_reached = {int(reached)}")
print(f"p1db_dbm = {point:.3f}")
