import json
from pathlib import Path

import pytest

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import Bench
from vettedlatch.char.criteria import crossed, moved
from vettedlatch.char.latch import Latch

ROOT = Path(__file__).resolve().parents[1]

# arcs items of the signoff run of 2026-12-21 that call a hold table too long: cell, corner, D edge, CLK slew, D slew,
# the hold at which signoff finds the cell working, and the storage nodes that cross mid-rail there
TOO_LONG = [
    ("ve_latq_x1", "ss", 1, 174e-12, 1263e-12, -361.9e-12, {"b"}),
    ("ve_sehpl_x1", "tt", 0, 18.6e-12, 516.36e-12, -324.4e-12, {"b1", "c1", "b2"}),
    ("ve_sehpl_x1", "tt", 1, 18.6e-12, 516.36e-12, -275.7e-12, {"b1"}),
    ("ve_sehpl_x1", "ss", 0, 18.6e-12, 516.36e-12, -438.2e-12, {"b1", "c1", "b2"}),
    ("ve_sehpl_x1", "ss", 1, 174e-12, 18.6e-12, -264.3e-12, {"b1", "c1", "b2"}),
]


def table_hold(name, corner, value, clock_slew, data_slew, timing):
    """The hold of the Liberty table just built, at the point given."""
    path = ROOT / "build/char" / corner / f"{name}.json"
    data = json.loads(path.read_text())
    row = min(range(len(timing.constraint_slews)), key=lambda index: abs(timing.constraint_slews[index] - data_slew))
    column = min(range(len(timing.pulse_slews)), key=lambda index: abs(timing.pulse_slews[index] - clock_slew))
    return data["constraints"][f"hold_{value}"][row][column]


@pytest.mark.parametrize("name, corner, value, clock_slew, data_slew, accepted, nodes", TOO_LONG)
def test_at_the_hold_that_signoff_accepts_a_storage_node_crosses_mid_rail(tmp_path, name, corner, value, clock_slew, data_slew, accepted, nodes):
    """At the shorter hold the capture is right and the output hardly moves, which is all that signoff judges, but the
    named storage nodes cross mid-rail. At the table's hold none does."""
    cell = cells.load(ROOT / "cells" / name / f"{name}.toml")
    bench = Bench(cell, cells.corners()[corner], ROOT / "build/extracted" / f"{name}.spice", tmp_path)
    latch = Latch(bench)
    table = table_hold(name, corner, value, clock_slew, data_slew, cell.timing)
    assert table > accepted
    key = ("hold", value)
    blocks = [(gap, latch.racer(key, gap, data_slew, clock_slew)) for gap in (accepted, table)]
    verdicts, waves, marks = latch.probe(blocks, lambda waves, gap, mark: latch.judge(waves, key, mark, {}, data_slew))
    bench.session.close()
    shorter = marks[accepted]
    assert bench.holds(waves, shorter.check, shorter.expected)
    assert not moved(waves, [bench.output], shorter.start, shorter.check, bench.vdd)
    assert {node.removeprefix("xdut.") for node in crossed(waves, bench.nodes, shorter.start, shorter.check, bench.vdd)} == nodes
    assert verdicts == {accepted: False, table: True}
