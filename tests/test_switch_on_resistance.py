import re
from pathlib import Path

import pytest

from porphase import bench

DECK = Path(__file__).resolve().parents[1] / "benches/blocks/switch_on_resistance.sp"

# A switch bank of plain resistors, with the cell's R_H, keeper and capacitors, in which every switch conducts
# whatever its gate. The bench must still read each switch alone.
STAND_IN = """.param vdd=1.8
.subckt switch_bank vss lx ph1 ph2 ph3 ph4 a1 a2 a3 a4 vcm
rsw1 {node} a1 {r1}
rsw2 {node} a2 {r2}
rsw3 {node} a3 {r3}
rsw4 {node} a4 {r4}
rh1 a1 vcm 1k
rh2 a2 vcm 1k
rh3 a3 vcm 1k
rh4 a4 vcm 1k
rkeep {node} vcm 10k
cx lx {node} 5p
ch1 a1 vss 5p
ch2 a2 vss 5p
ch3 a3 vss 5p
ch4 a4 vss 5p
.ends
"""


def on_resistances(folder, resistances, node="sw"):
    title, rest = DECK.read_text().split("\n", 1)
    values = dict(zip(("r1", "r2", "r3", "r4"), resistances))
    log = bench.run(folder, "switch_on_resistance", "\n".join([title, STAND_IN.format(node=node, **values), rest]))
    return [float(value) for value in re.findall(r"(?m)^r_on_ohm\s*=\s*(\S+)", log)]


@pytest.mark.parametrize("resistances", [(11.0, 23.0, 17.0, 31.0), (31.0, 17.0, 23.0, 11.0)])
def test_each_switch_is_read_alone(tmp_path, resistances):
    assert on_resistances(tmp_path, resistances) == pytest.approx(resistances, rel=1e-3)


def test_an_open_switch_reads_far_above_the_limit(tmp_path):
    found = on_resistances(tmp_path, (12.0, 1e9, 12.0, 12.0))
    assert found[1] > 1e6 and found[0] == pytest.approx(12.0, rel=1e-3)


def test_a_bank_without_the_switch_node_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        on_resistances(tmp_path, (12.0, 12.0, 12.0, 12.0), node="mid")
