"""Merges the finger-by-finger transistors of an extracted netlist into one device each, for faster simulation.

usage: python3 scripts/merge_fingers.py EXTRACTED_SPICE OUTPUT_SPICE

Magic extracts every finger of a multi-finger MOSFET as a device of its own. Fingers of one transistor share gate,
bulk, model, length and finger width and connect the same two nets, in either orientation. Each such group becomes
one device with nf fingers, the summed width, and the junction areas and perimeters summed per net. Capacitors,
resistors and fingers whose drain and source are one net (dummies) are copied unchanged.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from porphase.bench import logical_lines  # noqa: E402

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "pd", "as", "ps", "w", "l")


class MergeError(ValueError):
    """A netlist line that cannot be read as the extraction writes it."""


def transistor(line):
    """(name, drain, gate, source, bulk, model, {size: value}) of an extracted MOSFET line, or None for others."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not TRANSISTOR.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"a transistor parameter is not name=value: {line}")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"a transistor parameter is not a number: {line}") from None
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise MergeError(f"a transistor lacks {', '.join(missing)}: {line}")
    if "nf" in sizes or "m" in sizes:
        raise MergeError(f"a transistor is already merged: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], sizes


def merged(fingers):
    """One device line from a group of fingers that connect the same two nets."""
    name, drain, gate, source, bulk, model, first = fingers[0]
    totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0, "w": 0.0}
    for _, finger_drain, _, _, _, _, sizes in fingers:
        same = finger_drain == drain
        totals["ad"] += sizes["ad"] if same else sizes["as"]
        totals["pd"] += sizes["pd"] if same else sizes["ps"]
        totals["as"] += sizes["as"] if same else sizes["ad"]
        totals["ps"] += sizes["ps"] if same else sizes["pd"]
        totals["w"] += sizes["w"]
    values = " ".join(f"{key}={totals[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w"))
    return f"{name} {drain} {gate} {source} {bulk} {model} {values} l={first['l']:.6g} nf={len(fingers)}"


def merge(text):
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        device = transistor(line)
        if device is None or device[1] == device[3]:
            out.append(line)
            continue
        _, drain, gate, source, bulk, model, sizes = device
        key = (model, gate, bulk, frozenset((drain, source)), sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append(device)
    if not order:
        raise MergeError("the netlist holds no transistor to merge")
    return "\n".join(merged(groups[item]) if isinstance(item, tuple) else item for item in out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        text = Path(sys.argv[1]).read_text()
    except OSError as error:
        raise SystemExit(f"can't read {sys.argv[1]}: {error}")
    try:
        result = merge(text)
    except MergeError as error:
        raise SystemExit(f"{sys.argv[1]}: {error}")
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text(result)


if __name__ == "__main__":
    main()
