import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure, trim  # noqa: E402

SEARCH_DECK = """trim search with the OTA in its loop
.include {header}
.include {netlist}
.param trim_code={nominal}
vdd vdd 0 {{vdd}}
vreference reference 0 {{vdd}}
""" + f".include {bench.ROOT / 'benches/reference.spice'}\n" + """xreference reference iref reference_current
ven bias_en 0 {{vdd}}
vtrim0 trim0 0 {{vdd*(trim_code-2*floor(trim_code/2))}}
vtrim1 trim1 0 {{vdd*(floor(trim_code/2)-2*floor(trim_code/4))}}
vtrim2 trim2 0 {{vdd*floor(trim_code/4)}}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias

* ARMS
* The switch bank's own arms, every switch off, each fed the IF current that its switch would deliver: one
* sequence or the other at f_IF. vprobe reads the current that the combiner takes from the arm.
xswitch 0 lx 0 0 0 0 s1 s2 s3 s4 vcm switch_bank
lext lx lx_r 10n
rext lx_r 0 {{2*3.14159265*f_lo/2*10n/q_ext}}
{arms}

* COMBINER, OTA AND LOAD
xdecoder vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder
xcombiner 0 c1 c2 c3 c4 vcm vg_p vg_n out_p out_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
xota vdd 0 vg_p vg_n out_p out_n vcm ib_ota bias_en ota
cload_p out_p 0 {{c_load}}
cload_n out_n 0 {{c_load}}

.control
foreach code {codes}
  alterparam trim_code=$code
  reset
  ac lin 1 {f_if} {f_if}
  let output = abs(v(out_p)-v(out_n))
  let y1 = abs(i(vprobe1)/v(c1))
  let y2 = abs(i(vprobe2)/v(c2))
  let y3 = abs(i(vprobe3)/v(c3))
  let y4 = abs(i(vprobe4)/v(c4))
  let z1 = abs(v(c1))
  let z2 = abs(v(c2))
  let z3 = abs(v(c3))
  let z4 = abs(v(c4))
  echo "code $code output $&output y $&y1 $&y2 $&y3 $&y4 z $&z1 $&z2 $&z3 $&z4"
  destroy all
end
.endc
.end
"""
ARM = """iarm{k} vcm s{k} dc 0 ac 1e-4 {phase}
vprobe{k} s{k} c{k} 0"""
TONE_BODY = """.param t_en=2n
.include {two_tone}
.param trim_override={code}"""


def search(corner):
    """Output amplitude, the four admittances that the combiner presents and the four arm voltages at every code,
    for the upper and the lower sequence. The arms are fed equal currents, so the arm voltages are in proportion
    to the arm impedances that the switches see."""
    found = {}
    for sequence, sign in (("upper", 1), ("lower", -1)):
        arms = "\n".join(ARM.format(k=k, phase=(sign * 90 * (k - 1)) % 360) for k in range(1, 5))
        text = SEARCH_DECK.format(header=corner.header, netlist=corner.netlist, nominal=trim.NOMINAL_CODE, arms=arms,
                                  codes=" ".join(map(str, trim.CODES)), f_if=corner.number("f_if"))
        log = bench.run(corner.folder, f"search_{sequence}", text)
        for line in log.split("\n"):
            if line.startswith("code "):
                words = line.split()
                found.setdefault(int(words[1]), {})[sequence] = (float(words[3]), [float(word) for word in words[5:9]],
                                                                 [float(word) for word in words[10:14]])
    if sorted(found) != list(trim.CODES) or any(len(entry) != 2 for entry in found.values()):
        raise bench.SimulationError("the trim search did not report every code in both sequences")
    return found


def tone_gains(corner, code):
    """Wanted and image gains at one trim code, from one run whose tone moves from the image to the wanted sideband."""
    folder = corner.folder
    text = bench.whole_circuit(corner, "irr tone run", TONE_BODY.format(code=code, two_tone=bench.ROOT / "benches/two_tone.spice"))
    bench.run(folder, f"tones_code{code}", text)
    (folder / "two_tone.txt").replace(folder / f"two_tone_code{code}.txt")
    applied = trim.applied_code(measure.read_table(folder / f"two_tone_code{code}.txt", ["v(trim_code)"])["v(trim_code)"])
    if applied != code:
        raise bench.SimulationError(f"the tone run at code {code} applied code {applied}")
    return measure.two_tone_gains(folder / f"two_tone_code{code}.txt", corner.number("f_lo"), corner.number("f_if"))


def main():
    corner = bench.Corner()
    shipped = trim.shipped_code(corner.name)
    table = search(corner)
    rejection = {code: measure.gain_db(entry["upper"][0], entry["lower"][0]) for code, entry in table.items()}
    code = measure.best_code(rejection)
    spread = max(measure.spread(entry["upper"][1]) for entry in table.values())
    impedance_spread = max(measure.spread(entry["upper"][2]) for entry in table.values())
    for each in trim.CODES:
        print(f"search_irr_code{each}_db = {rejection[each]:.3f}")
    print(f"trim_code = {code}")
    print(f"shipped_code = {shipped}")
    print(f"trim_code_matches = {int(code == shipped)}")
    print(f"trim_at_end = {int(code in (trim.CODES[0], trim.CODES[-1]))}")
    if code in (trim.CODES[0], trim.CODES[-1]):
        print(f"note: the trim search ended at code {code}, an end of the range", file=sys.stderr)
    print(f"arm_admittance_spread_pct = {spread * 100:.5f}")
    print(f"arm_impedance_spread_pct = {impedance_spread * 100:.5f}")

    # A mismatch sample is trimmed as a part on the tester is: the tones run at the code its own search found.
    if os.environ.get("IRR_TRIM_EACH_SAMPLE") == "1":
        wanted, image = tone_gains(corner, code)
        print(f"wanted_gain_db = {wanted:.4f}")
        print(f"irr_db = {measure.image_rejection_db(wanted, image):.3f}")
        return
    gains = {each: tone_gains(corner, each) for each in dict.fromkeys([shipped, trim.NOMINAL_CODE])}
    print(f"wanted_gain_db = {gains[shipped][0]:.4f}")
    print(f"wanted_gain_untrimmed_db = {gains[trim.NOMINAL_CODE][0]:.4f}")
    print(f"irr_db = {measure.image_rejection_db(*gains[shipped]):.3f}")
    print(f"irr_untrimmed_db = {measure.image_rejection_db(*gains[trim.NOMINAL_CODE]):.3f}")


if __name__ == "__main__":
    bench.main(main, "irr")
