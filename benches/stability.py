#!/usr/bin/env python3

import fnmatch
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase import bench, trim  # noqa: E402

# LOOP TABLE
# Each break moves the listed devices' terminals from the net to net_break, and the probe sits between
# net_break and net. side says whether the listed devices drive the net or are driven from it.


@dataclass
class Loop:
    figure: str
    cell: str
    nets: list            # (net, sign of the injection at that net)
    devices: list         # instance names or patterns moved to net_break
    side: str = "driving"
    kind: str = "margin"  # margin; crossings, for a loop under unity at DC; near_unity; inverted, near -1 at DC; peak_gain
    c_load: str = "{c_load}"  # capacitance from each IF pin to vss


LOOPS = [
    Loop("pm_ota_dm_deg", "ota", [("in_p", 1), ("in_n", -1)], ["xm1p", "xm1n"], side="loaded"),
    # The output stage's Miller loops close through a cut at the outputs as well and dominate the return ratio
    # there, so the CMFB loop is also cut at its sense, with the IF pins loaded and bare. With the sense cut, the
    # input common-mode path through R_F and C_F is a positive loop above unity, and the return ratio at the sense
    # starts near 180 deg, so its margin is the angle from -1 at the crossing.
    Loop("pm_ota_cm_deg", "ota", [("out_p", 1), ("out_n", 1)], ["xm2p", "xmp2p", "xm2n", "xmp2n"]),
    Loop("pm_ota_cmfb_deg", "ota", [("ocm", 1)], ["xmc1a", "xmc1b"], side="loaded", kind="inverted"),
    Loop("pm_ota_cmfb_bare_deg", "ota", [("ocm", 1)], ["xmc1a", "xmc1b"], side="loaded", kind="inverted", c_load="0"),
    # The first-stage common-mode loop (sense resistors, xcm, xmxcm, tail) closes inside the OTA, and the load
    # bias loop (CMFB slow half, fold, load diode) reaches the loads' gates through vbload; each is cut on its own.
    Loop("ota_first_cm_peak_gain", "ota", [("xcm", 1)], ["xmxcm"], side="loaded", kind="peak_gain"),
    # With the CMFB's fast path closed, the load bias loop sits near unity gain at DC, above it at some corners and
    # under it at others. A loop that stays under unity cannot reach -1 at any phase, so it reads 180 deg, and its
    # peak gain is printed beside it.
    Loop("pm_ota_load_bias_deg", "ota", [("vbload", 1)], ["xmlp", "xmln"], side="loaded", kind="near_unity"),
    Loop("pm_vcm_deg", "bias", [("vcm", 1)], ["xmefb"], side="loaded"),
    Loop("gm_bias_peak_gain", "bias", [("n1", 1)], ["xm3"], kind="peak_gain"),
    # The replica loop holds the inverter output at DC, so the self-bias loop inside it rises above unity only
    # between about 5 and 40 MHz; its margin is taken at both crossings.
    Loop("pm_gm_selfbias_deg", "transconductor", [("gate_p", 1)], ["xmp*"], side="loaded", kind="crossings"),
    Loop("pm_gm_replica_deg", "transconductor", [("nbias", 1)], ["xrbias_n"], side="loaded"),
]

FREQUENCIES = "dec 40 1e3 20e9"
# The OTA with its feedback network has a second operating point with both outputs near vdd and the input pair cut
# off, and ngspice's stepping landed there or failed at ss_cold, depending on the loop cut and the options. So each
# deck is first powered up in a transient from every node at 0 V, and its final node voltages become the guess for
# the operating point of the AC runs.
SUPPLY_RAMP = "pwl(0 0 100n {vdd})"
SETTLE = "tran 1n 3u uic"

KIT_CELLS = bench.KIT_CELLS
NETWORK = ["bias", "ota", "transconductor", "switch_bank", "combiner"]


class BenchError(Exception):
    pass


# NETLIST HANDLING

def subcircuits(text):
    """{name: (port list, body lines)} with continuation lines joined."""
    found, current = {}, None
    for line in bench.logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def has_content(body):
    return any(line.split() and line.split()[0][0].lower() not in "*$;" for line in body)


def element_nodes(words):
    """Indices of the node tokens of an element line."""
    name = words[0].lower()
    plain = [index for index, word in enumerate(words) if "=" not in word and index > 0]
    if name.startswith("x"):
        return plain[:-1]
    if name[0] in "mq":
        return plain[:4] if name[0] == "m" else plain[:3]
    return plain[:2]


def broken_copy(name, cells, nets, devices):
    """Text of a renamed copy of the cell with each net split at the listed devices, and its ports."""
    if name not in cells:
        raise BenchError(f"cell {name} is not in the netlist")
    ports, body = cells[name]
    moved = {net.lower(): 0 for net, _ in nets}
    matched = set()
    lines = []
    for line in body:
        words = line.split()
        comment = line.find("$")
        if words and any(fnmatch.fnmatch(words[0].lower(), pattern.lower()) for pattern in devices):
            matched.add(words[0].lower())
            for index in element_nodes(words):
                if words[index].lower() in moved:
                    moved[words[index].lower()] += 1
                    words[index] = words[index] + "_break"
            line = " ".join(words) if comment < 0 else " ".join(words) + " " + line[comment:]
        lines.append(line)
    if not matched:
        raise BenchError(f"no device of {name} matches {devices}")
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise BenchError(f"no listed device of {name} touches {missing}")
    extra = []
    for net, _ in nets:
        extra.append(net + "_break")
        if net.lower() not in [port.lower() for port in ports]:
            extra.append(net)
    renamed = f"{name}_break_{'_'.join(net for net, _ in nets)}"
    text = f".subckt {renamed} {' '.join(ports + extra)}\n" + "\n".join(lines) + f"\n.ends {renamed}\n"
    return renamed, ports, extra, text


# DECK

PORT_NODES = {
    "bias": ["vdd", "0", "iref", "bias_en", "ib_gm", "ib_ota", "vcm"],
    "ota": ["vdd", "0", "vg_p", "vg_n", "out_p", "out_n", "vcm", "ib_ota", "bias_en"],
    "transconductor": ["vdd", "0", "rf_in", "lx", "ib_gm", "bias_en"],
}
LABELS = {"bias": "bias", "ota": "ota", "transconductor": "gm"}


def break_nodes(loop, cells):
    """Per break: (top-level node on the driving side, top-level node on the load side)."""
    ports = [port.lower() for port in cells[loop.cell][0]]
    label = LABELS[loop.cell]
    nodes = []
    for net, _ in loop.nets:
        whole = PORT_NODES[loop.cell][ports.index(net.lower())] if net.lower() in ports else f"{label}_{net}"
        split = f"{label}_{net}_break"
        nodes.append((split, whole) if loop.side == "driving" else (whole, split))
    return nodes


def instance(cell, loop, renamed, extra_nodes):
    if cell == loop.cell:
        return f"x{LABELS[cell]} {' '.join(PORT_NODES[cell] + extra_nodes)} {renamed}\n"
    return f"x{LABELS[cell]} {' '.join(PORT_NODES[cell])} {cell}\n"


def select_pins(code):
    """The combiner's one-hot select pins for a trim code, as the trim decoder drives them."""
    if code not in trim.CODES:
        raise BenchError(f"trim code {code} is outside {trim.CODES[0]} to {trim.CODES[-1]}")
    return " ".join("vdd" if index == code else "0" for index in trim.CODES)


def environment(cells, loop, renamed, extra_nodes, code):
    """Top level around the cell under test: every block that the loop passes through, with its loads."""
    empty = [cell for cell in NETWORK if not has_content(cells.get(cell, ([], []))[1])]
    if empty:
        raise BenchError(f"{', '.join(empty)} missing or an empty placeholder in the netlist")
    text = f".include {bench.ROOT / 'benches/reference.spice'}\n"
    text += "vsup vdd 0 {vdd}\nvref_supply vddref 0 {vdd}\nxreference vddref iref reference_current\nven en_in 0 0\n"
    text += "xenable en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2\n"
    text += instance("bias", loop, renamed, extra_nodes)
    text += instance("ota", loop, renamed, extra_nodes)
    text += instance("transconductor", loop, renamed, extra_nodes)
    text += f"rsource rf_in 0 {{r_source}}\ncload_p out_p 0 {loop.c_load}\ncload_n out_n 0 {loop.c_load}\n"
    text += "lext lx lx_loss 10n\nrext lx_loss 0 5.65\n"
    # Every switch is off: AC analysis cannot commutate them, and the arms then see only R_H and C_H.
    text += "xswitch 0 lx 0 0 0 0 a1 a2 a3 a4 vcm switch_bank\n"
    text += f"xcombiner 0 a1 a2 a3 a4 vcm vg_p vg_n out_p out_n {select_pins(code)} combiner\n"
    return text


def kit_inverter(cells):
    """The kit inverter that drives bias_en, unless the netlist already holds it."""
    if "sky130_fd_sc_hd__inv_2" in cells:
        return ""
    found = re.search(r"(?ims)^\.subckt sky130_fd_sc_hd__inv_2 .*?^\.ends", KIT_CELLS.read_text())
    if not found:
        raise BenchError(f"{KIT_CELLS} has no sky130_fd_sc_hd__inv_2")
    return found[0] + "\n"


def write_deck(loop, cells, header, netlist, folder, code):
    renamed, _, extra, text = broken_copy(loop.cell, cells, loop.nets, loop.devices)
    text = kit_inverter(cells) + text
    nodes = break_nodes(loop, cells)
    extra_nodes = []
    for net, (driving, loaded) in zip([net for net, _ in loop.nets], nodes):
        split, whole = (driving, loaded) if loop.side == "driving" else (loaded, driving)
        extra_nodes.append(split)
        if net in extra:
            extra_nodes.append(whole)
    probes, quantities = [], []
    for index, ((_, sign), (driving, loaded)) in enumerate(zip(loop.nets, nodes)):
        phase = 0 if sign > 0 else 180
        probes += [f"vprobe{index} {loaded} {driving} dc 0 ac 0 {phase}", f"iprobe{index} 0 {loaded} dc 0 ac 0 {phase}"]
        quantities += [f"v({driving})", f"v({loaded})", f"i(vprobe{index})"]
    count = len(loop.nets)
    voltage_on = "\n".join(f"alter @vprobe{k}[acmag] = 1\nalter @iprobe{k}[acmag] = 0" for k in range(count))
    current_on = "\n".join(f"alter @vprobe{k}[acmag] = 0\nalter @iprobe{k}[acmag] = 1" for k in range(count))
    deck = f"""* {loop.figure}: Tian probe in {loop.cell} at {', '.join(net for net, _ in loop.nets)}
.include "{header}"
.include "{netlist}"
{text}
{environment(cells, loop, renamed, extra_nodes, code)}
{chr(10).join(probes)}
{{nodeset}}
.control
set wr_singlescale
set wr_vecnames
{voltage_on}
ac {FREQUENCIES}
wrdata {loop.figure}_voltage.txt {' '.join(quantities)}
{current_on}
ac {FREQUENCIES}
wrdata {loop.figure}_current.txt {' '.join(quantities)}
.endc
.end
"""
    return deck


def settle_deck(deck):
    """The AC deck turned into a power-up transient that writes every node voltage."""
    head, _, _ = deck.partition(".control")
    head = head.replace("{nodeset}", "")
    for source in ("vsup vdd 0 {vdd}", "vref_supply vddref 0 {vdd}"):
        if source not in head:
            raise BenchError(f"the deck has no supply line '{source}' to ramp")
        name, plus, minus, _ = source.split(" ", 3)
        head = head.replace(source, f"{name} {plus} {minus} {SUPPLY_RAMP}")
    return head + f""".control
set wr_singlescale
set wr_vecnames
{SETTLE}
wrdata settle.txt all
.endc
.end
"""


def final_voltages(path):
    """{node: volts} at the last time point of a wrdata file of every vector; branch currents are left out."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            last = None
            for line in handle:
                if line.strip():
                    last = line.split()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if last is None or len(last) != len(names) or names[0] != "time":
        raise BenchError(f"{path} holds no complete row of node voltages")
    try:
        values = [float(word) for word in last]
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    found = {name: value for name, value in zip(names[1:], values[1:]) if "#" not in name and "[" not in name}
    if not found or not all(np.isfinite(list(found.values()))):
        raise BenchError(f"{path} gives no finite node voltages")
    return found


def nodeset_lines(voltages):
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in voltages]
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in zip(names, voltages.values()))


# ARITHMETIC

def read_run(path, count):
    """Frequency and, per break, (v_driving, v_loaded, i_probe) as complex arrays."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise BenchError(f"{path.name} is missing or empty")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} cannot be read: {error}") from None
    if data.shape[1] != 1 + 6 * count or data.shape[0] < 10:
        raise BenchError(f"{path.name} has {data.shape} values, not {1 + 6 * count} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds values that are not finite")
    frequency = data[:, 0]
    columns = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, [columns[:, 3 * k:3 * k + 3].T for k in range(count)]


def project(parts, signs, slot):
    return sum(sign * part[slot] for part, sign in zip(parts, signs)) / len(signs)


def tian_loop_gain(voltage_run, current_run, signs):
    """Return ratio T from a voltage-injection run and a current-injection run (Middlebrook's combination)."""
    driving_v = project(voltage_run, signs, 0)
    loaded_v = project(voltage_run, signs, 1)
    # i(vprobe) flows from the load side to the driving side, so the driving side sends -i.
    sent = -project(current_run, signs, 2)
    t_voltage = -driving_v / loaded_v
    t_current = -sent / (sent + 1)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, gain):
    """Smallest margin over every downward unity crossing, with the phase unwrapped from the low end."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop never reaches unity from above")
    if abs(phase[0]) > 45:
        raise BenchError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, which is not negative feedback")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise BenchError("the loop gain stays above unity over the whole sweep")
    margins = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        at = phase[index] + share * (phase[index + 1] - phase[index])
        if at > 0:
            raise BenchError(f"loop phase has risen to {at:.1f} deg at the crossing, so the return ratio has right-half-plane poles and no margin can be read from it")
        margins.append(180 + at)
    return min(margins)


def angle_from_minus_one(magnitude, phase, crossings):
    """Smallest of 180 - |phase| at the listed unity crossings, phase wrapped and interpolated on log gain."""
    margins = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        step = (phase[index + 1] - phase[index] + 180) % 360 - 180
        at = (phase[index] + share * step + 180) % 360 - 180
        margins.append(180 - abs(at))
    return min(margins)


def inverted_margin(frequency, gain):
    """Smallest of 180 - |phase| over every downward unity crossing, for a return ratio near 180 deg at DC."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.angle(gain))
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop never reaches unity from above")
    if abs(phase[0]) < 135:
        raise BenchError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not near 180 deg; use the ordinary margin")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise BenchError("the loop gain stays above unity over the whole sweep")
    return angle_from_minus_one(magnitude, phase, crossings)


def near_unity_margin(frequency, gain):
    """Smallest of 180 - |phase| over every unity crossing of a loop near unity gain at DC, or 180 with no crossing."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.angle(gain))
    if abs(phase[0]) > 45:
        raise BenchError(f"loop phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, which is not negative feedback")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        if above[0]:
            raise BenchError("the loop gain stays above unity over the whole sweep")
        return 180.0
    return angle_from_minus_one(magnitude, phase, crossings)


def crossing_margin(frequency, gain):
    """Smallest of 180 - |phase| over every unity crossing, upward or downward, for a loop under unity at DC."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.angle(gain))
    if magnitude[0] >= 1:
        raise BenchError("loop gain is above unity at the low end; use the ordinary margin")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise BenchError("the loop gain never reaches unity, so it has no crossing to judge")
    return angle_from_minus_one(magnitude, phase, crossings)


def worst(margins):
    if not margins:
        raise BenchError("no loop margin was measured")
    values = list(margins.values())
    if not all(np.isfinite(values)):
        raise BenchError("a loop margin is not finite")
    return min(values)


# RUN

def measure(loop, cells, header, netlist, folder, code):
    deck = write_deck(loop, cells, header, netlist, folder, code)
    try:
        bench.run(folder, f"{loop.figure}_settle", settle_deck(deck), minutes=10)
        guess = nodeset_lines(final_voltages(Path(folder) / "settle.txt"))
        bench.run(folder, loop.figure, deck.replace("{nodeset}", guess), minutes=10)
    except bench.SimulationError as error:
        raise BenchError(f"ngspice failed: {error}") from None
    signs = [sign for _, sign in loop.nets]
    frequency, voltage_run = read_run(Path(folder) / f"{loop.figure}_voltage.txt", len(signs))
    frequency_again, current_run = read_run(Path(folder) / f"{loop.figure}_current.txt", len(signs))
    if len(frequency) != len(frequency_again) or not np.allclose(frequency, frequency_again):
        raise BenchError(f"the two runs of {loop.figure} have different sweeps")
    gain = tian_loop_gain(voltage_run, current_run, signs)
    if loop.kind == "peak_gain":
        return float(np.max(np.abs(gain)))
    if loop.kind == "crossings":
        return crossing_margin(frequency, gain)
    if loop.kind == "inverted":
        return inverted_margin(frequency, gain)
    if loop.kind == "near_unity":
        print(f"{loop.figure.removeprefix('pm_').removesuffix('_deg')}_peak_gain = {np.max(np.abs(gain)):.3f}")
        return near_unity_margin(frequency, gain)
    return phase_margin(frequency, gain)


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    # The code is matched by supply and temperature, as the decks' trim pins match it.
    try:
        code = trim.code_at(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError, trim.TrimError) as error:
        print(f"error: no shipped trim code for the corner: {error}", file=sys.stderr)
        return 2
    print(f"trim_code = {code}")
    cells = subcircuits(Path(netlist).read_text())
    margins, failed = {}, []
    for loop in LOOPS:
        try:
            value = measure(loop, cells, header, netlist, folder, code)
        except (BenchError, OSError) as error:
            failed.append(f"{loop.figure}: {error}")
            continue
        print(f"{loop.figure} = {value:.3f}")
        if loop.kind != "peak_gain":
            margins[loop.figure] = value
    for text in failed:
        print(f"error: {text}", file=sys.stderr)
    if failed:
        return 1
    try:
        print(f"pm_min_deg = {worst(margins):.3f}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
