import sys
from pathlib import Path

import pytest

from porphase import bench

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

NOISE_PRINT = """inoise_total = 1.0e-06
onoise_total = 5.000000e-05
onoise_total.m.xgm.xmn1.msky130_fd_pr__nfet_01v8 = 3.000000e-05
onoise_total.m.xgm.xmn1.msky130_fd_pr__nfet_01v8.id = 2.900000e-05
onoise_total.m.xgm.xmn1.msky130_fd_pr__nfet_01v8.1overf = 0.500000e-05
onoise_total_r.xswitch.xrh1a.rbody = 1.000000e-05
onoise_total_r.xswitch.xrh1a.rbody_thermal = 1.000000e-05
onoise_total_r.xswitch.xrh1a.rhead = 2.000000e-05
onoise_total_rsource = 2.000000e-05
onoise_total_rsource_thermal = 2.000000e-05
"""


def test_noise_terms_group_by_block_without_sub_terms():
    found = noise.contributions(NOISE_PRINT)
    assert found["total"] == pytest.approx(5e-5)
    groups = noise.grouped(found)
    assert groups["gm"] == pytest.approx(9e-10)
    assert groups["switch"] == pytest.approx(1e-10 + 4e-10)
    assert groups["rsource"] == pytest.approx(4e-10)
    assert set(groups) == {"gm", "switch", "rsource"}


def test_noise_terms_need_a_total():
    with pytest.raises(bench.SimulationError):
        noise.contributions("onoise_total_rsource = 1e-5\n")


def test_corner_needs_every_setting():
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".", "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_F_LO": "1.8e9", "SIGNOFF_F_IF": "1e7",
                   "SIGNOFF_F_SEQ": "5e7", "SIGNOFF_R_SOURCE": "50", "SIGNOFF_Q_EXT": "10", "SIGNOFF_C_LOAD": "1e-12"}
    corner = bench.Corner(environment)
    assert corner.number("f_if") == 1e7 and corner.vdd == 1.8
    for missing in ("SIGNOFF_NETLIST", "SIGNOFF_Q_EXT"):
        with pytest.raises(bench.SimulationError):
            bench.Corner({key: value for key, value in environment.items() if key != missing})


def test_value_reads_the_last_print_and_fails_when_absent():
    assert bench.value("gain = 1.5\ngain = 2.5e-1\n", "gain") == 0.25
    with pytest.raises(bench.SimulationError):
        bench.value("other = 1\n", "gain")


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.run(tmp_path, "broken", "broken deck\nr1 a 0 undefined_model\n.op\n")


def test_a_gmin_warning_is_no_error_but_a_failed_measure_is():
    assert not bench.ERRORS.search("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    assert bench.ERRORS.search("idd_avg = failed\n")
    assert bench.ERRORS.search("Error: unknown subckt: x1\n")


def test_noise_run_integrates_the_band_it_divides_by(tmp_path):
    run = noise.NOISE_RUN.format(output="v(out)", low=10e6 - noise.BAND / 2, high=10e6 + noise.BAND / 2)
    deck = f"resistor noise\nvrf in 0 dc 0 ac 1\nr1 in out 10k\nr2 out 0 10k\n.control\n{run}\n.endc\n"
    found = noise.contributions(bench.run(tmp_path, "resistor", deck))
    # Two 10 kohm resistors in parallel at the output: 4 k T (5 kohm) per hertz.
    density = 4 * noise.BOLTZMANN * 300.15 * 5e3
    assert found["total"] ** 2 / noise.BAND == pytest.approx(density, rel=0.02)
