import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure, trim  # noqa: E402

# The image runs until the output has settled from wake-up and two IF periods have been fitted, then the wanted
# tone from the same -40 dBm source until it has settled and been fitted in turn. The wanted tone comes last, so a
# run that stops converting reads a low gain rather than a high rejection.
WAKE = 300e-9

TONES = """.param t_en=2n
.param t_wanted={t_wanted}
.param f_wanted={{f_lo/2+f_if}} f_image={{f_lo/2-f_if}}
.param emf={{sqrt(8*r_source*1e-3*pwr(10,-40/10))}}
brf rf_emf 0 v={{emf*(sin(2*3.14159265358979*f_image*time)*(1-u(time-t_wanted))+sin(2*3.14159265358979*f_wanted*time)*u(time-t_wanted))}}
rsource rf_emf rf_in {{r_source}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in) v(trim_code)
tran 5p {t_stop} 0 20p
wrdata two_tone.txt v(if_p) v(if_n) v(rf_in) v(trim_code)
.endc"""


def tone_times(f_if):
    """(wanted tone's start, end of run) in seconds, rounded to 0.1 ns as the deck states them."""
    if f_if <= 0:
        raise measure.MeasureError("the IF must be positive")
    t_wanted = WAKE + measure.FIT_PERIODS / f_if
    t_stop = t_wanted + measure.SETTLE + measure.FIT_PERIODS / f_if + 10e-9
    return round(t_wanted * 1e10) / 1e10, round(t_stop * 1e10) / 1e10


def main():
    corner = bench.Corner()
    f_if = corner.number("f_if")
    t_wanted, t_stop = tone_times(f_if)
    body = TONES.format(t_wanted=f"{t_wanted * 1e9:.1f}n", t_stop=f"{t_stop * 1e9:.1f}n")
    bench.run(corner.folder, "tones", bench.whole_circuit(corner, "wanted and image tones at one IF", body))

    wave = corner.folder / "two_tone.txt"
    code = trim.applied_code(measure.read_table(wave, ["v(trim_code)"])["v(trim_code)"])
    if code != trim.shipped_code(corner.name):
        raise bench.SimulationError(f"the run applied code {code}, not the corner's shipped code")
    wanted, image = measure.two_tone_gains(wave, corner.number("f_lo"), f_if, wanted_start=t_wanted)
    print(f"trim_code = {code}")
    print(f"f_if_mhz = {f_if / 1e6:.3f}")
    print(f"wanted_gain_db = {wanted:.4f}")
    print(f"image_gain_db = {image:.4f}")
    print(f"irr_db = {measure.image_rejection_db(wanted, image):.3f}")


if __name__ == "__main__":
    bench.main(main, "if_response")
