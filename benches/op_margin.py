#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
INSTANCES = {"bias": "xbias", "transconductor": "xgm", "ota": "xota"}

# SATURATED DEVICES
SATURATED = {
    "bias": [
        "xmcref", "xmref", "xmcota", "xmota", "xmcpf", "xmpf", "xmpfd",
        "xm1", "xm2a", "xm2b", "xm2c", "xm2d", "xm3", "xm4",
        "xm6", "xm5c",
        "xmtail", "xmeref", "xmefb", "xmedr", "xmedf", "xmemir", "xmesrc",
        "xmrsrc", "xmrep", "xmfol", "xmq",
    ],
    "transconductor": [
        "xmref", "xmrsink", "xmrep",
        "xmafeed", "xmapd", "xmatail", "xmain", "xmaref", "xmamir", "xmaout",
        "xmn1", "xmn2", "xmn3", "xmn4", "xmn5", "xmn6", "xmn7", "xmn8",
        "xmp1", "xmp2", "xmp3", "xmp4", "xmp5", "xmp6", "xmp7", "xmp8",
        "xmp9", "xmp10", "xmp11", "xmp12", "xmp13", "xmp14", "xmp15", "xmp16",
    ],
    "ota": [
        "xmpd", "xmpt", "xmpc", "xmp2p", "xmp2n",
        "xm1p", "xm1n", "xmlp", "xmln", "xmxcm", "xmsink", "xm2p", "xm2n",
        "xmc1a", "xmc1b", "xmc2", "xmc3", "xmc4",
        "xmrs", "xmrt", "xmc5c", "xmfc", "xmpfc", "xmplc", "xmlb",
    ],
}

# EXCLUDED DEVICES
# Every other MOSFET of the three blocks must stand here with its reason, so that a device added later is
# classified before the bench runs.
POWER_DOWN = "power-down switch, off while bias_en is high"
LOGIC = "power-down inverter, a logic gate at a rail"
HEADER = "supply header, fully on in triode"
SELF_CASCODE = "lower device of a self-cascode, in triode by design under its wider upper device"
EXCLUDED = {
    "bias": {
        "xinvp": LOGIC, "xinvn": LOGIC, "xhdr": HEADER,
        "xpdvbn": POWER_DOWN, "xpdn1": POWER_DOWN, "xpdst": POWER_DOWN,
        "xpddr": POWER_DOWN, "xpdrep": POWER_DOWN, "xpdvcm": POWER_DOWN, "xpdg": POWER_DOWN,
        "xpuvbp": POWER_DOWN, "xpuvcp": POWER_DOWN, "xpuvbf": POWER_DOWN,
        "xenref": "reference pin switch, fully on in triode while bias_en is high",
        "xdivsw": "divider switch, fully on in triode while bias_en is high",
        "xsupu": "start-up pull-up, a weak resistor in triode",
        "xsusn": "start-up sense, holds the start node at vss in triode once the core runs",
        "xsukick": "start-up kick, off once the core runs",
    },
    "transconductor": {
        "xmoff_n": POWER_DOWN, "xmoff_b": POWER_DOWN, "xmoff_d": POWER_DOWN, "xmoff_p": POWER_DOWN,
        "xmen_p": LOGIC, "xmen_n": LOGIC,
    },
    "ota": {
        "xinvp": LOGIC, "xinvn": LOGIC, "xhdr": HEADER,
        "xpdxp": POWER_DOWN, "xpdxn": POWER_DOWN, "xpdc1": POWER_DOWN, "xpdc2": POWER_DOWN,
        "xpdc3": POWER_DOWN, "xpdvb": POWER_DOWN, "xpuib": POWER_DOWN, "xpdvdda": POWER_DOWN,
        "xpdtail": POWER_DOWN, "xpdct": POWER_DOWN, "xpdfold": POWER_DOWN, "xpdrep": POWER_DOWN,
        "xpdlat": POWER_DOWN, "xpddm": POWER_DOWN, "xpdfm": POWER_DOWN, "xpdft": POWER_DOWN,
        "xpdvt": POWER_DOWN,
        "xmc5": SELF_CASCODE, "xmf": SELF_CASCODE, "xmpf": SELF_CASCODE, "xmpl": SELF_CASCODE,
        "xmlsense": "latch-release sense, holds latched near vss in triode in normal operation",
        "xmlref": "latch-release reference, a pull-up overpowered into triode in normal operation",
        "xmrelp": "latch release, off in normal operation",
        "xmreln": "latch release, off in normal operation",
    },
}

# OTA STATE
# The OTA has a second operating point with both outputs near vdd, so the output common mode must sit on vcm.
OUTPUT_CM_TOLERANCE = 0.05

DECK = """op_margin: bias, transconductor and OTA in their network
.include {header}
.include {netlist}
.include {reference}
vdd vdd 0 {supply}
vreference reference 0 {supply}
xreference reference iref reference_current
ven bias_en 0 {{vdd}}
vtrim0 trim0 0 {{vdd*{bit0}}}
vtrim1 trim1 0 {{vdd*{bit1}}}
vtrim2 trim2 0 {{vdd*{bit2}}}
xbias vdd 0 iref bias_en ib_gm ib_ota vcm bias
xgm vdd 0 rf_in lx ib_gm bias_en transconductor
rsource rf_in 0 {{r_source}}
lext lx lx_r 10n
rext lx_r 0 {{2*3.14159265*f_lo/2*10n/q_ext}}
* Every switch is off, because an operating point cannot commutate them; no DC current flows through them in
* operation either.
xswitch 0 lx 0 0 0 0 a1 a2 a3 a4 vcm switch_bank
xdecoder vdd 0 trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim_decoder
xcombiner 0 a1 a2 a3 a4 vcm vg_p vg_n if_p if_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 combiner
xota vdd 0 vg_p vg_n if_p if_n vcm ib_ota bias_en ota
cload_p if_p 0 {{c_load}}
cload_n if_n 0 {{c_load}}
{nodeset}
.control
{analysis}
.endc
.end
"""
# The operating point is sought from the end of a power-up transient from 0 V, which lands on the working state
# where plain stepping can find the latched one.
SETTLE = """set wr_singlescale
set wr_vecnames
tran 1n 3u uic
wrdata settle.txt all"""
SUPPLY_RAMP = "pwl(0 0 100n {vdd})"
VECTOR = "@m.{path}.m{model}[{quantity}]"


class MarginError(ValueError):
    """A netlist, list or log from which no margin can be taken."""


# NETLIST

def mosfets(netlist_text, cell):
    """{instance: kit model} of the MOSFETs of one subcircuit."""
    found, inside = {}, False
    for line in bench.logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            model = next((word.lower() for word in words[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", word.lower())), None)
            if model:
                found[head] = model
    if not found:
        raise MarginError(f"the netlist holds no MOSFET of cell {cell}")
    return found


def classified(netlist_text, saturated=SATURATED, excluded=EXCLUDED):
    """{top-level path: kit model} of the devices meant to be saturated, once every device is accounted for."""
    devices = {}
    for cell, names in saturated.items():
        found = mosfets(netlist_text, cell)
        listed = set(names) | set(excluded.get(cell, {}))
        missing = sorted(name for name in names if name not in found)
        if missing:
            raise MarginError(f"{cell} has no device {', '.join(missing)}")
        both = sorted(set(names) & set(excluded.get(cell, {})))
        if both:
            raise MarginError(f"{cell}: {', '.join(both)} both listed and excluded")
        unknown = sorted(name for name in found if name not in listed)
        if unknown:
            raise MarginError(f"{cell}: {', '.join(unknown)} neither listed nor excluded")
        for name in names:
            devices[f"{INSTANCES[cell]}.{name}"] = found[name]
    return devices


# LOG

def vector(path, model, quantity):
    return VECTOR.format(path=path, model=model, quantity=quantity)


def read_margins(log, devices):
    """{path: (vds, vdsat)} in volts from the print lines of an operating point.

    ngspice gives both in the device's own frame, so a pfet conducting from source to drain reads a positive vds,
    as an nfet does.
    """
    found = {}
    for path, model in devices.items():
        values = []
        for quantity in ("vds", "vdsat"):
            name = vector(path, model, quantity)
            lines = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
            if not lines:
                raise MarginError(f"the run printed no {name}")
            try:
                number = float(lines[-1])
            except ValueError:
                raise MarginError(f"{name} reads '{lines[-1]}', not a number") from None
            if not math.isfinite(number):
                raise MarginError(f"{name} is not finite")
            values.append(number)
        if values[1] < 0:
            raise MarginError(f"{path} reads a negative vdsat ({values[1]:g} V)")
        found[path] = tuple(values)
    return found


def least(margins, prefix=""):
    """(path, V_DS - V_DSAT) of the device with the least margin, among paths that start with prefix."""
    chosen = {path: vds - vdsat for path, (vds, vdsat) in margins.items() if path.startswith(prefix)}
    if not chosen:
        raise MarginError(f"no margin under {prefix or 'any device'}")
    path = min(chosen, key=chosen.get)
    return path, chosen[path]


def node_value(log, name):
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise MarginError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MarginError(f"{name} reads '{found[-1]}', not a number") from None


def check_working_point(vcm, output_cm):
    if not abs(output_cm - vcm) <= OUTPUT_CM_TOLERANCE:
        raise MarginError(f"the OTA output common mode is {output_cm:.3f} V against vcm {vcm:.3f} V, so the "
                          "operating point is not the working one")


# SETTLING

def final_voltages(path):
    """{node: volts} at the last time point of a wrdata file of every vector, device vectors left out."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MarginError(f"can't read {path}: {error}") from None
    if len(lines) < 2 or lines[0][0] != "time" or len(lines[-1]) != len(lines[0]):
        raise MarginError(f"{path} holds no complete row of node voltages")
    try:
        values = [float(word) for word in lines[-1]]
    except ValueError:
        raise MarginError(f"{path} holds a value that is not a number") from None
    return {name: value for name, value in zip(lines[0][1:], values[1:]) if not re.search(r"[#\[@]|^i\(", name)}


def nodeset(voltages):
    lines = []
    for name, value in voltages.items():
        node = name[2:-1] if name.startswith("v(") else name
        lines.append(f".nodeset v({node})={value:.6g}")
    return "\n".join(lines)


# RUN

def deck(corner, devices, code, guess=None):
    bits = {f"bit{k}": (code >> k) & 1 for k in range(3)}
    common = dict(header=corner.header, netlist=corner.netlist, reference=ROOT / "benches/reference.spice", **bits)
    if guess is None:
        return DECK.format(supply=SUPPLY_RAMP, nodeset="", analysis=SETTLE, **common)
    prints = [f"print {vector(path, model, 'vds')} {vector(path, model, 'vdsat')}" for path, model in devices.items()]
    prints.append("print v(vcm) v(if_p) v(if_n) v(iref)")
    prints.append("print @m.xreference.xmirror.msky130_fd_pr__pfet_01v8[id]")
    analysis = "op\n" + "\n".join(prints)
    return DECK.format(supply="{vdd}", nodeset=nodeset(guess), analysis=analysis, **common)


def table(margins, devices):
    rows = sorted(margins.items(), key=lambda item: item[1][0] - item[1][1])
    lines = [f"{'device':<24} {'model':<24} {'vds_v':>8} {'vdsat_v':>8} {'margin_mv':>10}"]
    for path, (vds, vdsat) in rows:
        lines.append(f"{path:<24} {devices[path]:<24} {vds:8.4f} {vdsat:8.4f} {(vds - vdsat) * 1e3:10.1f}")
    return "\n".join(lines) + "\n"


def main():
    corner = bench.Corner()
    devices = classified(Path(corner.netlist).read_text())
    code = trim.shipped_code(corner.name)

    bench.run(corner.folder, "settle", deck(corner, devices, code), minutes=10)
    guess = final_voltages(corner.folder / "settle.txt")
    log = bench.run(corner.folder, "op", deck(corner, devices, code, guess), minutes=10)

    margins = read_margins(log, devices)
    (corner.folder / "margins.txt").write_text(table(margins, devices))
    vcm = node_value(log, "v(vcm)")
    output_cm = (node_value(log, "v(if_p)") + node_value(log, "v(if_n)")) / 2
    check_working_point(vcm, output_cm)

    for cell, instance in INSTANCES.items():
        path, margin = least(margins, instance + ".")
        print(f"least margin in {cell}: {path}")
        print(f"margin_{cell}_mv = {margin * 1e3:.1f}")
    path, margin = least(margins)
    print(f"least margin: {path}")
    print(f"margin_mv = {margin * 1e3:.1f}")
    print(f"vcm_v = {vcm:.4f}")
    print(f"output_cm_v = {output_cm:.4f}")
    print(f"iref_v = {node_value(log, 'v(iref)'):.4f}")
    print(f"iref_ua = {node_value(log, '@m.xreference.xmirror.msky130_fd_pr__pfet_01v8[id]') * 1e6:.3f}")


if __name__ == "__main__":
    try:
        bench.main(main, "op_margin")
    except MarginError as error:
        sys.exit(f"op_margin: {error}")
