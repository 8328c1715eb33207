import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from porphase import measure, trim  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
codes = measure.read_table(folder / "two_tone.txt", ["v(trim_code)"])["v(trim_code)"]
print(f"trim_code = {trim.check_shipped(codes, os.environ['SIGNOFF_CORNER'])}")
wanted, image = measure.two_tone_gains(folder / "two_tone.txt", float(os.environ["SIGNOFF_F_LO"]), float(os.environ["SIGNOFF_F_IF"]))
print(f"wanted_gain_db = {wanted:.4f}")
print(f"image_gain_db = {image:.4f}")
print(f"irr_db = {measure.image_rejection_db(wanted, image):.3f}")
