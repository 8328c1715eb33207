import subprocess
from pathlib import Path

import pytest

from porphase import trim

CASES = Path(__file__).parent / "cases/trim"


def test_table_reads_each_corner():
    table = trim.read_table(CASES / "two_corners.csv")
    assert table == {"hot": (1.62, 125.0, 0), "cold": (1.62, -40.0, 5)}
    assert trim.shipped_code("cold", table) == 5
    assert trim.shipped_code("hot", table) == 0


@pytest.mark.parametrize("name", ["code_out_of_range", "no_code_column", "same_conditions", "garbled", "absent"])
def test_bad_tables_fail(name):
    with pytest.raises(trim.TrimError):
        trim.read_table(CASES / f"{name}.csv")


def test_unknown_corner_fails():
    with pytest.raises(trim.TrimError):
        trim.shipped_code("nokit_corner", trim.read_table(CASES / "two_corners.csv"))


def test_code_at_matches_supply_and_temperature():
    table = trim.read_table(CASES / "two_corners.csv")
    assert trim.code_at(1.62, -40, table) == 5
    assert trim.code_at(1.62, 125, table) == 0
    assert trim.code_at(1.621, -40.2, table) == 5
    for vdd, temp in ((1.8, 27), (1.62, 27), (1.8, -40)):
        with pytest.raises(trim.TrimError):
            trim.code_at(vdd, temp, table)


def test_applied_code_must_be_one_whole_code():
    assert trim.applied_code([5.0, 5.0, 5.0004]) == 5
    for samples in ([], [5.0, 4.0], [2.5, 2.5], [-1.0], [8.0]):
        with pytest.raises(trim.TrimError):
            trim.applied_code(samples)


def test_check_shipped_refuses_another_code():
    table = trim.read_table(CASES / "two_corners.csv")
    assert trim.check_shipped([5.0] * 3, "cold", table) == 5
    with pytest.raises(trim.TrimError):
        trim.check_shipped([0.0] * 3, "cold", table)


def spice_code(tmp_path, table_lines, vdd, temp, override=None):
    """The code that the generated trim sources give in ngspice at one supply and temperature."""
    deck = ["trim pins", f".temp {temp}", f".param vdd={vdd}", *table_lines]
    if override is not None:
        deck.append(f".param trim_override={override}")
    deck += ["r0 trim0 0 1k", "r1 trim1 0 1k", "r2 trim2 0 1k", "rc trim_code 0 1k", ".control", "op",
             "print v(trim_code) v(trim0) v(trim1) v(trim2)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v(")}
    bits = [values[f"v(trim{k})"] / vdd for k in range(3)]
    return values["v(trim_code)"], bits


def test_spice_lines_give_each_corner_its_code(tmp_path):
    lines = trim.spice_lines(trim.read_table(CASES / "two_corners.csv"))
    assert spice_code(tmp_path, lines, 1.62, -40) == (5.0, [1.0, 0.0, 1.0])
    assert spice_code(tmp_path, lines, 1.62, 125) == (0.0, [0.0, 0.0, 0.0])
    assert spice_code(tmp_path, lines, 1.8, 27)[0] == -1.0
    assert spice_code(tmp_path, lines, 1.62, 125, override=6) == (6.0, [0.0, 1.0, 1.0])


def test_committed_trim_pins_match_the_table():
    done = subprocess.run(["python3", "scripts/trim_pins.py", "--check"], cwd=Path(__file__).parents[1], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
