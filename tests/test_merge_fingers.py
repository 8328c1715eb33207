import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8
+ as=1 ps=4 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 a b vss sky130_fd_pr__res_high_po_2p85 l=10
X4 b b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X5 a vss b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
C0 a b 1e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_merge_with_areas_per_net():
    found = devices(merge_fingers.merge(NETLIST))
    assert set(found) == {"X0", "X3", "X4", "X5"}
    words = dict(word.split("=") for word in found["X0"].split()[6:])
    assert found["X0"].split()[1:4] == ["a", "g", "b"]
    # X1 is turned round: its source area 1 lies on a, its drain area 3 on b.
    assert float(words["ad"]) == pytest.approx(1 + 1 + 1)
    assert float(words["as"]) == pytest.approx(2 + 3 + 1)
    assert float(words["pd"]) == pytest.approx(4 + 4 + 4)
    assert float(words["ps"]) == pytest.approx(6 + 8 + 4)
    assert float(words["w"]) == pytest.approx(15) and words["nf"] == "3"


def test_other_lines_and_unlike_fingers_stay():
    text = merge_fingers.merge(NETLIST)
    assert "C0 a b 1e-15" in text and ".ends cell" in text
    found = devices(text)
    assert "nf=" not in found["X4"] and "nf=1" in found["X5"]


@pytest.mark.parametrize("bad", ["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 w=5 l=0.15",
                                 "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=x pd=4 as=2 ps=6 w=5 l=0.15",
                                 "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15 nf=2",
                                 "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd 4 as=2 ps=6 w=5 l=0.15",
                                 "C0 a b 1e-15"])
def test_garbled_or_empty_netlists_fail(bad):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(f".subckt cell a b g vss\n{bad}\n.ends cell\n")
