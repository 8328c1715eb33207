import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure  # noqa: E402

CODES = range(8)
NOMINAL_CODE = 4
SEARCH_DECK = """trim search on a second combiner
.include {header}
.include {netlist}
.param trim_code={nominal}
vdd vdd 0 {{vdd}}
vcm_ref vcm 0 0.55
vtrim0 trim0 0 {{vdd*(trim_code-2*floor(trim_code/2))}}
vtrim1 trim1 0 {{vdd*(floor(trim_code/2)-2*floor(trim_code/4))}}
vtrim2 trim2 0 {{vdd*floor(trim_code/4)}}

* ARM EQUIVALENTS
* Each arm is driven from a quadrature source through R_H and loaded by C_H, as the switch bank presents it;
* vprobe reads the current that the combiner takes from the arm.
{arms}

* VIRTUAL GROUNDS
* The null of the polyphase stage does not depend on its load, so the summing nodes are held at vcm here.
vground_p vg_p vcm 0
vground_n vg_n vcm 0
vout_p out_p vcm 0
vout_n out_n vcm 0
xcombiner vdd 0 c1 c2 c3 c4 vcm vg_p vg_n out_p out_n trim0 trim1 trim2 combiner

.control
foreach code {codes}
  alterparam trim_code=$code
  reset
  ac lin 1 {f_if} {f_if}
  let node = abs(v(xcombiner.o1)-v(xcombiner.o3))
  let y1 = abs(i(vprobe1)/v(c1))
  let y2 = abs(i(vprobe2)/v(c2))
  let y3 = abs(i(vprobe3)/v(c3))
  let y4 = abs(i(vprobe4)/v(c4))
  echo "code $code node $&node y $&y1 $&y2 $&y3 $&y4"
  destroy all
end
.endc
.end
"""
ARM = """varm{k} s{k} vcm dc 0 ac 1 {phase}
xrh{k}a s{k} a{k} 0 sky130_fd_pr__res_high_po w=4 l=17.21
xrh{k}b s{k} a{k} 0 sky130_fd_pr__res_high_po w=4 l=17.21
xch{k}a a{k} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch{k}b a{k} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch{k}c a{k} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch{k}d a{k} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch{k}e a{k} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch{k}f a{k} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vprobe{k} a{k} c{k} 0"""
TONE_BODY = """.param trim_code={code}
.param t_en=2n
.include {two_tone}"""


def search(corner):
    """Image rejection at the polyphase nodes for every code, upper against lower sequence drive."""
    found = {}
    for sequence, sign in (("upper", 1), ("lower", -1)):
        arms = "\n".join(ARM.format(k=k, phase=(sign * 90 * (k - 1)) % 360) for k in range(1, 5))
        text = SEARCH_DECK.format(header=corner.header, netlist=corner.netlist, nominal=NOMINAL_CODE, arms=arms,
                                  codes=" ".join(map(str, CODES)), f_if=corner.number("f_if"))
        log = bench.run(corner.folder, f"search_{sequence}", text)
        for line in log.split("\n"):
            if line.startswith("code "):
                words = line.split()
                found.setdefault(int(words[1]), {})[sequence] = (float(words[3]), [float(word) for word in words[5:9]])
    if sorted(found) != list(CODES) or any(len(entry) != 2 for entry in found.values()):
        raise bench.SimulationError("the trim search did not report every code in both sequences")
    return found


def tone_gains(corner, code):
    """Wanted and image gains at one trim code, from one run whose tone moves to the image half way."""
    folder = corner.folder
    text = bench.whole_circuit(corner, "irr tone run", TONE_BODY.format(code=code, two_tone=bench.ROOT / "benches/two_tone.spice"))
    bench.run(folder, f"tones_code{code}", text)
    (folder / "two_tone.txt").replace(folder / f"two_tone_code{code}.txt")
    return measure.two_tone_gains(folder / f"two_tone_code{code}.txt", corner.number("f_lo"), corner.number("f_if"))


def main():
    corner = bench.Corner()
    table = search(corner)
    rejection = {code: measure.gain_db(entry["upper"][0], entry["lower"][0]) for code, entry in table.items()}
    code = measure.best_code(rejection)
    spread = max(measure.spread(entry["upper"][1]) for entry in table.values())
    for each in CODES:
        print(f"search_irr_code{each}_db = {rejection[each]:.3f}")
    print(f"trim_code = {code}")
    print(f"trim_at_end = {int(code in (CODES[0], CODES[-1]))}")
    if code in (CODES[0], CODES[-1]):
        print(f"note: the trim search ended at code {code}, an end of the range", file=sys.stderr)
    print(f"arm_admittance_spread_pct = {spread * 100:.5f}")

    gains = {each: tone_gains(corner, each) for each in dict.fromkeys([code, NOMINAL_CODE])}
    print(f"wanted_gain_db = {gains[code][0]:.4f}")
    print(f"irr_db = {measure.image_rejection_db(*gains[code]):.3f}")
    print(f"irr_untrimmed_db = {measure.image_rejection_db(*gains[NOMINAL_CODE]):.3f}")


if __name__ == "__main__":
    bench.main(main, "irr")
