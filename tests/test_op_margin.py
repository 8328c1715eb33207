import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("op_margin", ROOT / "benches" / "op_margin.py")
op_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op_margin)

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
DEVICES = {"xbias.xmref": NFET, "xbias.xm6": PFET, "xota.xm1p": PFET}


def line(path, model, quantity, value):
    return f"@m.{path}.m{model}[{quantity}] = {value}"


def log(values, order=None):
    """A print log of (vds, vdsat) per device, in the given device order."""
    lines = ["Circuit: op_margin", "No. of Data Rows : 1"]
    for path in order or list(values):
        vds, vdsat = values[path]
        lines.append(line(path, DEVICES[path], "vds", f"{vds:e}"))
        lines.append(line(path, DEVICES[path], "vdsat", f"{vdsat:e}"))
    lines.append("v(vcm) = 5.600000e-01")
    return "\n".join(lines) + "\n"


# MARGINS

def test_least_margin_is_picked_in_either_order():
    values = {"xbias.xmref": (0.30, 0.12), "xbias.xm6": (0.40, 0.31), "xota.xm1p": (0.35, 0.10)}
    for order in (list(values), list(reversed(values))):
        margins = op_margin.read_margins(log(values, order), DEVICES)
        path, margin = op_margin.least(margins)
        assert path == "xbias.xm6"
        assert margin == pytest.approx(0.09)


def test_known_margin_in_volts():
    margins = op_margin.read_margins(log({"xbias.xmref": (0.30, 0.12), "xbias.xm6": (0.9, 0.2),
                                          "xota.xm1p": (0.7, 0.1)}), DEVICES)
    assert margins["xbias.xmref"] == pytest.approx((0.30, 0.12))
    assert op_margin.least(margins) == ("xbias.xmref", pytest.approx(0.18))


def test_block_minimum_looks_only_at_its_block():
    values = {"xbias.xmref": (0.30, 0.25), "xbias.xm6": (0.40, 0.10), "xota.xm1p": (0.35, 0.30)}
    margins = op_margin.read_margins(log(values), DEVICES)
    assert op_margin.least(margins, "xota.") == ("xota.xm1p", pytest.approx(0.05))
    assert op_margin.least(margins, "xbias.") == ("xbias.xmref", pytest.approx(0.05))
    assert op_margin.least(margins, "xbias.")[0] != "xota.xm1p"
    with pytest.raises(op_margin.MarginError):
        op_margin.least(margins, "xgm.")


def test_pfet_reads_in_its_own_frame():
    # ngspice prints a conducting pfet's V_SD and V_DSAT as positive numbers; a pfet whose drain sits above its
    # source reads a negative vds and must come out as the worst device, not as a large margin.
    values = {"xbias.xmref": (0.30, 0.12), "xbias.xm6": (0.45, 0.20), "xota.xm1p": (0.35, 0.10)}
    margins = op_margin.read_margins(log(values), DEVICES)
    assert op_margin.least(margins) == ("xbias.xmref", pytest.approx(0.18))
    values["xbias.xm6"] = (-0.45, 0.20)
    margins = op_margin.read_margins(log(values), DEVICES)
    assert op_margin.least(margins) == ("xbias.xm6", pytest.approx(-0.65))


def test_a_missing_device_fails():
    values = {"xbias.xmref": (0.30, 0.12), "xbias.xm6": (0.40, 0.31)}
    with pytest.raises(op_margin.MarginError, match="xm1p"):
        op_margin.read_margins(log(values), DEVICES)


def test_a_missing_vdsat_fails():
    text = log({"xbias.xmref": (0.3, 0.1), "xbias.xm6": (0.4, 0.2), "xota.xm1p": (0.5, 0.1)})
    text = "\n".join(row for row in text.splitlines() if "xm6" not in row or "[vds]" in row)
    with pytest.raises(op_margin.MarginError, match="vdsat"):
        op_margin.read_margins(text, DEVICES)


@pytest.mark.parametrize("garbled", ["nan", "1.2e-01x", "failed"])
def test_a_garbled_value_fails(garbled):
    text = log({"xbias.xmref": (0.3, 0.1), "xbias.xm6": (0.4, 0.2), "xota.xm1p": (0.5, 0.1)})
    text = text.replace(line("xbias.xm6", PFET, "vds", f"{0.4:e}"), line("xbias.xm6", PFET, "vds", garbled))
    with pytest.raises(op_margin.MarginError):
        op_margin.read_margins(text, DEVICES)


def test_a_negative_vdsat_fails():
    text = log({"xbias.xmref": (0.3, -0.1), "xbias.xm6": (0.4, 0.2), "xota.xm1p": (0.5, 0.1)})
    with pytest.raises(op_margin.MarginError, match="negative"):
        op_margin.read_margins(text, DEVICES)


def test_an_empty_log_fails():
    with pytest.raises(op_margin.MarginError):
        op_margin.read_margins("", DEVICES)
    with pytest.raises(op_margin.MarginError):
        op_margin.node_value("", "v(vcm)")


# DEVICE LISTS

NETLIST = """.subckt bias vdd vss iref
xmref xref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xm6 xgm vbpf vddb vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
+ nf=2
xpdvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrcasc iref vbn vss sky130_fd_pr__res_high_po w=0.5 l=23
.ends bias
"""


def test_listed_devices_get_their_model():
    found = op_margin.classified(NETLIST, {"bias": ["xmref", "xm6"]}, {"bias": {"xpdvbn": "power-down"}})
    assert found == {"xbias.xmref": NFET, "xbias.xm6": PFET}


def test_an_unclassified_device_fails():
    with pytest.raises(op_margin.MarginError, match="xpdvbn"):
        op_margin.classified(NETLIST, {"bias": ["xmref", "xm6"]}, {"bias": {}})


def test_a_listed_device_missing_from_the_netlist_fails():
    with pytest.raises(op_margin.MarginError, match="xmq"):
        op_margin.classified(NETLIST, {"bias": ["xmref", "xm6", "xmq"]}, {"bias": {"xpdvbn": "power-down"}})


def test_a_device_both_listed_and_excluded_fails():
    with pytest.raises(op_margin.MarginError, match="both"):
        op_margin.classified(NETLIST, {"bias": ["xmref", "xm6", "xpdvbn"]}, {"bias": {"xpdvbn": "power-down"}})


def test_a_cell_missing_from_the_netlist_fails():
    with pytest.raises(op_margin.MarginError, match="ota"):
        op_margin.classified(NETLIST, {"bias": ["xmref", "xm6"], "ota": ["xm1p"]}, {"bias": {"xpdvbn": "power-down"}})


def test_the_committed_cells_are_classified():
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in op_margin.SATURATED)
    found = op_margin.classified(text)
    assert "xgm.xmatail" in found and "xbias.xmq" in found and "xota.xm1p" in found


# SETTLING FILE

def test_final_voltages_keep_node_voltages_only(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time vdd xbias.vbn vdd#branch @m.xgm.xmref[id]\n0 0 0 0 0\n3e-06 1.8 0.78 -0.004 4e-05\n")
    assert op_margin.final_voltages(path) == {"vdd": 1.8, "xbias.vbn": 0.78}
    assert op_margin.nodeset({"xbias.vbn": 0.78}) == ".nodeset v(xbias.vbn)=0.78"


@pytest.mark.parametrize("text", ["", "time vdd\n", "time vdd\n0 0\n3e-06\n", "time vdd\n0 zero\n"])
def test_a_garbled_settling_file_fails(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(op_margin.MarginError):
        op_margin.final_voltages(path)


def test_a_missing_settling_file_fails(tmp_path):
    with pytest.raises(op_margin.MarginError):
        op_margin.final_voltages(tmp_path / "settle.txt")


# OTA STATE

def test_the_latched_state_fails_above_or_below_vcm():
    op_margin.check_working_point(0.56, 0.58)
    for output_cm in (0.62, 0.50, 1.78, float("nan")):
        with pytest.raises(op_margin.MarginError):
            op_margin.check_working_point(0.56, output_cm)
