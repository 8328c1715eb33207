import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, measure, trim  # noqa: E402

VCM = 0.55
ARM_CURRENT = 1e-4
VIRTUAL_GROUND = 10.0  # ohm, stands in for the OTA's closed-loop input

DECK = """combiner polyphase null, trimmed and at the nominal code
.include {header}
.include {netlist}
vcm vcm 0 {vcm}
{copies}
.control
set num_threads=1
ac lin 1 {f_if} {f_if}
{prints}
.endc
.end
"""

# The arm as the switch bank draws it: R_H = 1 kohm as two strips, C_H = 4.9 pF as six MIM units to vss.
ARM = """i{copy}{k} vcm {copy}_a{k} dc 0 ac {current} {phase}
x{copy}rh{k}a {copy}_a{k} vcm 0 sky130_fd_pr__res_high_po w=2.85 l=16.28
x{copy}rh{k}b {copy}_a{k} vcm 0 sky130_fd_pr__res_high_po w=2.85 l=16.28
""" + "".join(f"x{{copy}}ch{{k}}{unit} {{copy}}_a{{k}} 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n" for unit in "abcdef")

PRINT = """let {copy}_out = mag(v({copy}_vg_p) - v({copy}_vg_n))
echo "{copy} $&{copy}_out"
"""


def ports(netlist, cell="combiner"):
    """The port order of the cell in a SPICE netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read {netlist}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not found:
        raise measure.MeasureError(f"{netlist} has no subcircuit {cell}")
    return found[1].split()


def arm_phase(k, upper):
    """Phase in degrees of the drive on arm k (1 to 4): the upper sequence leads by 90 degrees from arm to arm."""
    return (90 * (k - 1) * (1 if upper else -1)) % 360


def copy_lines(copy, upper, code, vdd, order):
    """One combiner with its four arms, its select levels and its virtual-ground loads."""
    if code not in trim.CODES:
        raise trim.TrimError(f"code {code} is outside 0 to 7")
    lines = [f"* {copy.upper()}"]
    lines += [f"v{copy}sel{i} {copy}_sel{i} 0 {vdd if i == code else 0}" for i in trim.CODES]
    lines += [ARM.format(copy=copy, k=k, current=ARM_CURRENT, phase=arm_phase(k, upper)) for k in range(1, 5)]
    nets = {"vss": "0", "vcm": "vcm", "out_p": "vcm", "out_n": "vcm", "vg_p": f"{copy}_vg_p", "vg_n": f"{copy}_vg_n"}
    nets |= {f"a{k}": f"{copy}_a{k}" for k in range(1, 5)} | {f"sel{i}": f"{copy}_sel{i}" for i in trim.CODES}
    missing = [port for port in order if port not in nets]
    if missing or len(order) != len(nets):
        raise measure.MeasureError(f"the combiner's ports {' '.join(order)} are not the ones this bench drives")
    lines.append(f"x{copy} {' '.join(nets[port] for port in order)} combiner")
    lines.append(f"r{copy}p {copy}_vg_p vcm {VIRTUAL_GROUND}")
    lines.append(f"r{copy}n {copy}_vg_n vcm {VIRTUAL_GROUND}")
    return "\n".join(lines)


def deck(corner, code):
    order = ports(corner.netlist)
    copies = [("wanted", True, code), ("image", False, code),
              ("wanted_nominal", True, trim.NOMINAL_CODE), ("image_nominal", False, trim.NOMINAL_CODE)]
    return DECK.format(header=corner.header, netlist=corner.netlist, vcm=VCM, f_if=corner.number("f_if"),
                       copies="\n".join(copy_lines(name, upper, each, corner.vdd, order) for name, upper, each in copies),
                       prints="".join(PRINT.format(copy=name) for name, _, _ in copies))


def amplitudes(log, names):
    """The echoed output amplitude of each copy."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} ([-+0-9.eE]+|nan|inf)\s*$", log)
        if not values:
            raise measure.MeasureError(f"the run printed no amplitude for {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise measure.MeasureError(f"{name} reads {values[-1]}, not a number") from None
    return found


def null_db(wanted, image):
    """Upper-sequence response over lower-sequence response, in dB. Negative when the combiner passes the image."""
    if not all(math.isfinite(value) and value > 0 for value in (wanted, image)):
        raise measure.MeasureError(f"a null needs two positive finite amplitudes, not {wanted} and {image}")
    return 20 * math.log10(wanted / image)


def search(corner):
    """The null at every code, for corners that the trim table does not hold (the crossing runs)."""
    order = ports(corner.netlist)
    copies = [(f"{sequence}{code}", sequence == "wanted", code) for code in trim.CODES for sequence in ("wanted", "image")]
    text = DECK.format(header=corner.header, netlist=corner.netlist, vcm=VCM, f_if=corner.number("f_if"),
                       copies="\n".join(copy_lines(name, upper, each, corner.vdd, order) for name, upper, each in copies),
                       prints="".join(PRINT.format(copy=name) for name, _, _ in copies))
    found = amplitudes(bench.run(corner.folder, "search", text), [name for name, _, _ in copies])
    nulls = {code: null_db(found[f"wanted{code}"], found[f"image{code}"]) for code in trim.CODES}
    code = measure.best_code(nulls)
    print(f"code = {code}")
    print(f"null_db = {nulls[code]:.3f}")
    print(f"null_nominal_db = {nulls[trim.NOMINAL_CODE]:.3f}")


def main():
    corner = bench.Corner()
    if os.environ.get("COMBINER_NULL_SEARCH") == "1":
        search(corner)
        return
    code = trim.shipped_code(corner.name)
    log = bench.run(corner.folder, "null", deck(corner, code))
    found = amplitudes(log, ["wanted", "image", "wanted_nominal", "image_nominal"])
    print(f"code = {code}")
    print(f"null_db = {null_db(found['wanted'], found['image']):.3f}")
    print(f"null_nominal_db = {null_db(found['wanted_nominal'], found['image_nominal']):.3f}")


if __name__ == "__main__":
    bench.main(main, "combiner_null")
