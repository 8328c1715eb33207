import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

FREQUENCY = np.logspace(2, 10, 2001)
Z_OUT, Z_LOAD = 100.0, 10e3


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain, first, second):
    """180 - atan(fc/p1) - atan(fc/p2), with fc found by bisection on |T| = 1."""
    def magnitude(f):
        return gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


def probe_runs(differential, common):
    """Both Tian runs of two breaks: driver a_k = Thevenin of the two controlling voltages behind Z_OUT, load Z_LOAD at b_k.

    Rows are v(driving), v(loaded) and i(vprobe), which flows from the load side to the driving side, as ngspice gives it.
    """
    runs = {}
    for name, signs in (("dm", (1, -1)), ("cm", (1, 1))):
        for kind in ("voltage", "current"):
            parts = [np.zeros((3, len(FREQUENCY)), complex) for _ in range(2)]
            for index in range(len(FREQUENCY)):
                dm, cm = differential[index], common[index]
                # Unknowns: va_p va_n vb_p vb_n j_p j_n, with j the current from a to b through the probe.
                matrix = np.zeros((6, 6), complex)
                right = np.zeros(6, complex)
                for k, sign in enumerate(signs):
                    matrix[k, 2 + k], matrix[k, k] = 1, -1
                    right[k] = sign if kind == "voltage" else 0
                for k, polarity in enumerate((1, -1)):
                    row = 2 + k
                    matrix[row, k] = -1 / Z_OUT
                    matrix[row, 4 + k] = -1
                    matrix[row, 2] += -(polarity * dm / 2 + cm / 2) / Z_OUT
                    matrix[row, 3] += -(-polarity * dm / 2 + cm / 2) / Z_OUT
                    row = 4 + k
                    matrix[row, 4 + k] = 1
                    matrix[row, 2 + k] = -1 / Z_LOAD
                    right[row] = -signs[k] if kind == "current" else 0
                solved = np.linalg.solve(matrix, right)
                for k in range(2):
                    parts[k][:, index] = solved[k], solved[2 + k], -solved[4 + k]
            runs[name, kind] = parts
    return runs


def test_two_pole_loop_margin_matches_the_analytic_one():
    loop = two_pole(1000, 1e4, 1e7)
    runs = probe_runs(loop, np.zeros_like(loop))
    measured = stability.tian_loop_gain(runs["dm", "voltage"], runs["dm", "current"], (1, -1))
    assert np.allclose(measured, loop * Z_LOAD / (Z_OUT + Z_LOAD), rtol=1e-9)
    margin = stability.phase_margin(FREQUENCY, measured)
    assert margin == pytest.approx(analytic_margin(1000 * Z_LOAD / (Z_OUT + Z_LOAD), 1e4, 1e7), abs=0.1)
    assert margin == pytest.approx(52.1, abs=0.3)


def test_common_and_differential_projections_are_not_mixed():
    differential, common = two_pole(1000, 1e4, 1e7), two_pole(30, 1e5, 3e8)
    runs = probe_runs(differential, common)
    dm = stability.tian_loop_gain(runs["dm", "voltage"], runs["dm", "current"], (1, -1))
    cm = stability.tian_loop_gain(runs["cm", "voltage"], runs["cm", "current"], (1, 1))
    share = Z_LOAD / (Z_OUT + Z_LOAD)
    assert np.allclose(dm, differential * share, rtol=1e-9)
    assert np.allclose(cm, common * share, rtol=1e-9)
    assert stability.phase_margin(FREQUENCY, cm) > stability.phase_margin(FREQUENCY, dm) + 30


def test_doubled_gain_lowers_the_margin():
    single = stability.phase_margin(FREQUENCY, two_pole(1000, 1e4, 1e7))
    double = stability.phase_margin(FREQUENCY, two_pole(2000, 1e4, 1e7))
    assert single - double > 3


def test_worst_margin_in_both_orders():
    assert stability.worst({"pm_ota_dm_deg": 62.0, "pm_vcm_deg": 48.5}) == 48.5
    assert stability.worst({"pm_vcm_deg": 48.5, "pm_ota_dm_deg": 62.0}) == 48.5
    assert stability.worst({"pm_ota_cm_deg": 71.0, "pm_ota_dm_deg": 70.9}) == 70.9


def test_no_margin_fails():
    with pytest.raises(stability.BenchError):
        stability.worst({})
    with pytest.raises(stability.BenchError):
        stability.worst({"pm_ota_dm_deg": float("nan")})


def test_right_half_plane_poles_fail():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(stability.BenchError, match="right-half-plane"):
        stability.phase_margin(FREQUENCY, 1000 / ((1 - s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e9))))


def test_positive_feedback_and_no_crossing_fail():
    with pytest.raises(stability.BenchError, match="not negative feedback"):
        stability.phase_margin(FREQUENCY, -two_pole(1000, 1e4, 1e7))
    with pytest.raises(stability.BenchError, match="never reaches unity"):
        stability.phase_margin(FREQUENCY, two_pole(0.5, 1e4, 1e7))


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(stability.BenchError, match="missing"):
        stability.read_run(tmp_path / "absent.txt", 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(stability.BenchError):
        stability.read_run(empty, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency v(a) v(b)\n1e3 0.5 oops\n")
    with pytest.raises(stability.BenchError):
        stability.read_run(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("header\n" + "\n".join("1e3 1 0 1 0" for _ in range(20)))
    with pytest.raises(stability.BenchError, match="columns"):
        stability.read_run(short, 1)
    infinite = tmp_path / "infinite.txt"
    infinite.write_text("header\n" + "\n".join("1e3 1 0 nan 0 1 0" for _ in range(20)))
    with pytest.raises(stability.BenchError, match="finite"):
        stability.read_run(infinite, 1)


def test_break_moves_only_the_listed_terminals():
    cells = stability.subcircuits(
        ".subckt amp vdd vss in out\n"
        "xdrive out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "xload vdd bias out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        "xres out in vss sky130_fd_pr__res_high_po w=1 l=10\n"
        ".ends amp\n")
    name, ports, extra, text = stability.broken_copy("amp", cells, [("out", 1)], ["xdrive"])
    assert extra == ["out_break"]
    assert "xdrive out_break in vss vss" in text
    assert "xload vdd bias out vdd" in text and "xres out in vss" in text
    assert text.startswith(f".subckt {name} vdd vss in out out_break")
    with pytest.raises(stability.BenchError):
        stability.broken_copy("amp", cells, [("out", 1)], ["xmissing"])
    with pytest.raises(stability.BenchError):
        stability.broken_copy("amp", cells, [("bias", 1)], ["xdrive"])


def test_crossing_margin_known_answer():
    # A single-pole loop under unity at DC cannot cross; a gain that rises through unity at +90 deg and falls
    # through it at -90 deg has 90 deg of margin at each.
    s = 2j * np.pi * FREQUENCY
    band = 30 * (s / (2 * np.pi * 1e6)) / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 1e6)) + 1e-9)
    assert stability.crossing_margin(FREQUENCY, band + 1e-3) == pytest.approx(90, abs=6)
    with pytest.raises(stability.BenchError):
        stability.crossing_margin(FREQUENCY, 0.5 / (1 + s / (2 * np.pi * 1e6)))


def test_crossing_margin_takes_the_worse_crossing():
    s = 2j * np.pi * FREQUENCY
    rising = 30 * (s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 1e6)) ** 2
    late_pole = 1 / (1 + s / (2 * np.pi * 3e7))
    worse = stability.crossing_margin(FREQUENCY, rising * late_pole + 1e-3)
    assert worse < stability.crossing_margin(FREQUENCY, rising + 1e-3) - 10
    with pytest.raises(stability.BenchError):
        stability.crossing_margin(FREQUENCY, two_pole(10, 1e4, 1e8))


def test_final_voltages_take_the_last_row_and_skip_currents(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time vdd xota.x_p vsup#branch\n0 0 0 0\n3e-6 1.8 0.75 -0.004\n")
    assert stability.final_voltages(path) == {"vdd": 1.8, "xota.x_p": 0.75}
    lines = stability.nodeset_lines({"vdd": 1.8, "v(xota.x_p)": 0.75}).splitlines()
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xota.x_p)=0.75"]


@pytest.mark.parametrize("text", ["", "time vdd\n", "time vdd\n0 0\n3e-6 nan\n", "time vdd\n0 0\n3e-6\n", "vdd time\n1 2\n"])
def test_final_voltages_refuse_bad_files(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(stability.BenchError):
        stability.final_voltages(path)
    with pytest.raises(stability.BenchError):
        stability.final_voltages(tmp_path / "absent.txt")


def test_settle_deck_ramps_both_supplies():
    deck = "t\nvsup vdd 0 {vdd}\nvref_supply vddref 0 {vdd}\n{nodeset}\n.control\nac dec 1 1 2\n.endc\n.end\n"
    settled = stability.settle_deck(deck)
    assert "vsup vdd 0 pwl(0 0 100n {vdd})" in settled and "vref_supply vddref 0 pwl(0 0 100n {vdd})" in settled
    assert "ac dec" not in settled and stability.SETTLE in settled and "{nodeset}" not in settled
    with pytest.raises(stability.BenchError):
        stability.settle_deck("t\nvsup vdd 0 1.8\n.control\n.endc\n")


def test_select_pins_follow_the_code():
    assert stability.select_pins(3) == "0 0 0 vdd 0 0 0 0"
    assert stability.select_pins(1) == "0 vdd 0 0 0 0 0 0"
    assert stability.select_pins(6) == "0 0 0 0 0 0 vdd 0"
    for code in (-1, 8):
        with pytest.raises(stability.BenchError):
            stability.select_pins(code)


def test_environment_applies_the_code_given():
    cells = {cell: (["vdd"], ["m1 a b c d nfet"]) for cell in stability.NETWORK}
    loop = stability.LOOPS[0]
    text = stability.environment(cells, loop, "ota_break", [], 1)
    assert "out_p out_n 0 vdd 0 0 0 0 0 0 combiner" in text
    assert "out_p out_n 0 0 0 vdd 0 0 0 0 combiner" not in text
    with pytest.raises(stability.BenchError):
        stability.environment({}, loop, "ota_break", [], 1)


def inverted_loop(gain, right_half_plane, second, third):
    s = 2j * np.pi * FREQUENCY
    return -gain / ((1 - s / (2 * np.pi * right_half_plane)) * (1 + s / (2 * np.pi * second)) * (1 + s / (2 * np.pi * third)))


def analytic_inverted_margin(gain, right_half_plane, second, third):
    """Angle from -1 at |T| = 1 of -A / ((1 - s/pr)(1 + s/p2)(1 + s/p3)): the right-half-plane pole's lead less
    the other poles' lag, with the crossing found by bisection."""
    def magnitude(f):
        return gain / np.sqrt((1 + (f / right_half_plane) ** 2) * (1 + (f / second) ** 2) * (1 + (f / third) ** 2))
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return np.degrees(np.arctan(low / right_half_plane) - np.arctan(low / second) - np.arctan(low / third))


def test_inverted_margin_known_answer():
    loop = inverted_loop(11, 3e6, 1.5e7, 1.2e8)
    margin = stability.inverted_margin(FREQUENCY, loop)
    assert margin == pytest.approx(analytic_inverted_margin(11, 3e6, 1.5e7, 1.2e8), abs=0.2)
    assert margin == pytest.approx(19.5, abs=0.3)
    assert stability.inverted_margin(FREQUENCY, inverted_loop(22, 3e6, 1.5e7, 1.2e8)) < margin - 8


def test_inverted_margin_refuses_other_loops():
    with pytest.raises(stability.BenchError, match="not near 180"):
        stability.inverted_margin(FREQUENCY, -inverted_loop(11, 3e6, 1.5e7, 1.2e8))
    with pytest.raises(stability.BenchError, match="never reaches unity"):
        stability.inverted_margin(FREQUENCY, inverted_loop(0.5, 3e6, 1.5e7, 1.2e8))


def test_worst_margin_holds_the_cmfb_loop_in_both_orders():
    assert stability.worst({"pm_ota_cm_deg": 80.6, "pm_ota_cmfb_deg": 47.2}) == 47.2
    assert stability.worst({"pm_ota_cmfb_deg": 47.2, "pm_ota_cm_deg": 80.6}) == 47.2


def test_near_unity_margin_on_both_sides_of_unity():
    above = two_pole(1.3, 3e6, 3e7)
    assert stability.near_unity_margin(FREQUENCY, above) == pytest.approx(analytic_margin(1.3, 3e6, 3e7), abs=0.3)
    assert stability.near_unity_margin(FREQUENCY, above) == pytest.approx(stability.phase_margin(FREQUENCY, above), abs=0.1)
    assert stability.near_unity_margin(FREQUENCY, two_pole(0.95, 3e6, 3e7)) == 180.0
    s = 2j * np.pi * FREQUENCY
    peaking = 0.9 / (1 + s / (2 * np.pi * 1e7) + (s / (2 * np.pi * 1e7)) ** 2 * 4)
    assert np.max(np.abs(peaking)) > 1
    assert stability.near_unity_margin(FREQUENCY, peaking) < 90


def test_near_unity_margin_refuses_positive_feedback():
    with pytest.raises(stability.BenchError, match="not negative feedback"):
        stability.near_unity_margin(FREQUENCY, -two_pole(1.3, 3e6, 3e7))
