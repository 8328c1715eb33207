import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from porphase import measure, trim  # noqa: E402

REFERENCE_END = 375e-9
STEP = 175e-9
LEVELS = [-28, -25, -22, -19, -16, -13, -10]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
f_if = float(os.environ["SIGNOFF_F_IF"])
f_rf = float(os.environ["SIGNOFF_F_LO"]) / 2 + f_if
wave = measure.read_table(folder / "compression.txt", ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(trim_code)"])
print(f"trim_code = {trim.check_shipped(wave['v(trim_code)'], os.environ['SIGNOFF_CORNER'])}")
time, output = wave["time"], wave["v(if_p)"] - wave["v(if_n)"]


def gain_until(end):
    return measure.window_gain_db(time, output, wave["v(rf_in)"], f_if, f_rf, end - 1 / f_if, end)


reference = gain_until(REFERENCE_END)
gains = [gain_until(REFERENCE_END + STEP * (index + 1)) for index in range(len(LEVELS))]
point, reached = measure.compression_point(LEVELS, gains, reference)
print(f"small_signal_gain_db = {reference:.4f}")
for level, gain in zip(LEVELS, gains):
    print(f"gain_at_{-level}dbm_db = {gain:.4f}")
print(f"p1db_reached = {int(reached)}")
print(f"p1db_dbm = {point:.3f}")
