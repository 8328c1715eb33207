import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from porphase import measure, trim

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import combiner_null  # noqa: E402

PORTS = "vss a1 a2 a3 a4 vcm vg_p vg_n out_p out_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7".split()


def test_null_known_answer_and_sign():
    assert combiner_null.null_db(1.0, 0.01) == pytest.approx(40.0, abs=1e-9)
    assert combiner_null.null_db(0.5, 0.01) == pytest.approx(33.979, abs=1e-3)
    assert combiner_null.null_db(0.01, 1.0) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("pair", [(1.0, 0.0), (0.0, 1.0), (-1.0, 0.1), (1.0, math.nan), (math.inf, 1.0)])
def test_null_refuses_amplitudes_that_are_not_positive_and_finite(pair):
    with pytest.raises(measure.MeasureError):
        combiner_null.null_db(*pair)


def test_amplitudes_read_the_last_echo_of_each_copy():
    log = "wanted 1.0e-3\nimage 2.5e-06\nnote: wanted is printed twice\nwanted 2.0e-03\n"
    assert combiner_null.amplitudes(log, ["wanted", "image"]) == {"wanted": 2e-3, "image": 2.5e-6}


@pytest.mark.parametrize("log", ["wanted 1e-3\n", "wanted 1e-3\nimage\n", "wanted 1e-3\nimage abc\n", ""])
def test_amplitudes_missing_or_garbled_fail(log):
    with pytest.raises(measure.MeasureError):
        combiner_null.amplitudes(log, ["wanted", "image"])


def test_upper_sequence_leads_from_arm_to_arm():
    assert [combiner_null.arm_phase(k, True) for k in range(1, 5)] == [0, 90, 180, 270]
    assert [combiner_null.arm_phase(k, False) for k in range(1, 5)] == [0, 270, 180, 90]


def test_copy_selects_one_tap_and_follows_the_port_order():
    text = combiner_null.copy_lines("wanted", True, 3, 1.8, PORTS)
    selects = [line.split() for line in text.splitlines() if line.startswith("vwantedsel")]
    assert [words[3] for words in selects] == ["0", "0", "0", "1.8", "0", "0", "0", "0"]
    instance = next(line.split() for line in text.splitlines() if line.startswith("xwanted "))
    assert instance[1:8] == ["0", "wanted_a1", "wanted_a2", "wanted_a3", "wanted_a4", "vcm", "wanted_vg_p"]
    assert instance[-1] == "combiner" and instance[-9] == "wanted_sel0"
    assert "iwanted2 vcm wanted_a2 dc 0 ac 0.0001 90" in text


def test_copy_refuses_a_code_or_ports_it_does_not_know():
    with pytest.raises(trim.TrimError):
        combiner_null.copy_lines("wanted", True, 8, 1.8, PORTS)
    with pytest.raises(measure.MeasureError):
        combiner_null.copy_lines("wanted", True, 3, 1.8, PORTS[:-1])
    with pytest.raises(measure.MeasureError):
        combiner_null.copy_lines("wanted", True, 3, 1.8, ["vdd"] + PORTS)


def test_ports_follow_continuation_lines(tmp_path):
    netlist = tmp_path / "combiner.spice"
    netlist.write_text(".subckt other x y\n.ends\n.subckt combiner " + " ".join(PORTS[:9]) + "\n+ " + " ".join(PORTS[9:]) + "\nr1 a1 o1 1k\n.ends\n")
    assert combiner_null.ports(netlist) == PORTS
    with pytest.raises(measure.MeasureError):
        combiner_null.ports(netlist, "missing")
    with pytest.raises(measure.MeasureError):
        combiner_null.ports(tmp_path / "absent.spice")


def test_deck_holds_trimmed_and_nominal_copies(tmp_path):
    netlist = tmp_path / "combiner.spice"
    netlist.write_text(".subckt combiner " + " ".join(PORTS) + "\n.ends\n")
    corner = SimpleNamespace(netlist=netlist, header=tmp_path / "header.spice", vdd=1.62, params={"f_if": "1e7"},
                             number=lambda name: 1e7)
    text = combiner_null.deck(corner, 0)
    assert "ac lin 1 10000000.0 10000000.0" in text
    assert "vwantedsel0 wanted_sel0 0 1.62" in text and "vimagesel0 image_sel0 0 1.62" in text
    assert f"vwanted_nominalsel{trim.NOMINAL_CODE} wanted_nominal_sel{trim.NOMINAL_CODE} 0 1.62" in text
    assert "iimage2 vcm image_a2 dc 0 ac 0.0001 270" in text
