import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from porphase import measure, trim  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
f_if = float(os.environ["SIGNOFF_F_IF"])
f_rf = float(os.environ["SIGNOFF_F_LO"]) / 2 + f_if
vdd = float(os.environ["SIGNOFF_VDD"])
wave = measure.read_table(folder / "function.txt", ["time", "v(if_p)", "v(if_n)", "v(rf_in)", "v(ready)", "v(en)", "v(trim_code)"])
print(f"trim_code = {trim.check_shipped(wave['v(trim_code)'], os.environ['SIGNOFF_CORNER'])}")
time = wave["time"]
output = wave["v(if_p)"] - wave["v(if_n)"]

# FINAL AMPLITUDE
start, stop = measure.last_periods(time[-1], f_if, 4)
if_amplitude, _ = measure.sine_fit(time, output, f_if, start, stop)
rf_amplitude, _ = measure.sine_fit(time, wave["v(rf_in)"], f_rf, start, stop)
print(f"if_gain_db = {measure.gain_db(if_amplitude, rf_amplitude):.4f}")
print(f"if_amplitude_mv = {if_amplitude * 1e3:.4f}")

# WAKE-UP
enable = measure.crossing_time(time, wave["v(en)"], vdd / 2)
wake = measure.wake_time(time, output, f_if, if_amplitude, enable)
ready = measure.crossing_time(time, wave["v(ready)"], vdd / 2, after=enable) - enable
print(f"wake_ns = {wake * 1e9:.3f}")
print(f"ready_ns = {ready * 1e9:.3f}")
print(f"ready_margin_ns = {(ready - wake) * 1e9:.3f}")
