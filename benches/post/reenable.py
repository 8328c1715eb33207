import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from porphase import measure, phases  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
period = 2 / float(os.environ["SIGNOFF_F_LO"])
clock = 1 / float(os.environ["SIGNOFF_F_SEQ"])
names = ["v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(sw_en)", "v(en)"]
wave = measure.read_table(folder / "reenable.txt", ["time", *names])
level = phases.printed((folder / "run.log").read_text(), "conduction_v")
time = wave["time"]

# PHASES
report = phases.check(time, [wave[name] for name in names[:4]], wave["v(sw_en)"], level, vdd / 2, period)

# SEQUENCE
# sw_en needs eight clk_seq edges after the one that first samples en, so en held for nine periods must raise
# it and a pulse of under seven must not.
sequence = phases.enable_errors(time, wave["v(en)"], wave["v(sw_en)"], vdd / 2, 9 * clock + 2e-9, 7 * clock)

for at, words in sorted(report.errors + sequence):
    print(f"fault at {at * 1e9:.3f} ns: {words}")
print(f"first phase after each enable: {', '.join(f'ph{number}' for number in report.first_phases)}")
print(f"phase_order_errors = {len(report.errors) + len(sequence)}")
print(f"enables_checked = {report.enables}")
if report.duty_min is None or report.gap_min is None:
    raise measure.MeasureError("no whole pulse in any enable, so duty and gap can't be given")
print(f"duty_above_conduction_min_pct = {100 * report.duty_min:.3f}")
print(f"gap_min_ps = {report.gap_min * 1e12:.2f}")
