import shutil
import subprocess
from pathlib import Path

import pytest

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import Bench, settled
from vettedlatch.char.latch import Latch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CLOCK_SLEW = 18.6e-12
DATA_SLEW = 18.6e-12
GAP = -160e-12
SCHEMATIC = CASES / "extracted/ve_sehpl_x1.spice"


def race(tmp_path, netlist):
    """D falls 160 ps before CLK closes at tt, with the latch holding 1."""
    cell = cells.load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml")
    bench = Bench(cell, cells.corners()["tt"], netlist, tmp_path)
    latch = Latch(bench)
    verdicts, waves, marks = latch.probe([("hold", latch.racer(("hold", 0), GAP, DATA_SLEW, CLOCK_SLEW))])
    bench.session.close()
    check, kept = marks["hold"].check, marks["hold"].expected
    return bench, verdicts, waves, check, bench.expected(kept), kept


def test_a_capture_that_leaves_the_loops_disagreeing_is_not_a_hold(tmp_path):
    """With the loops closed on themselves, the normal loop takes the new value, the filtered loop keeps the old one,
    the C-element holds and Q_N shows the old value, which a judge of the output alone would take as a hold."""
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copy(SCHEMATIC, copy / "ve_sehpl_x1.spice")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "upset" / "loops_self_closed.patch")], cwd=copy, check=True)
    bench, verdicts, waves, check, expected, kept = race(tmp_path, copy / "ve_sehpl_x1.spice")
    assert kept == 1
    assert settled(waves, check, {name: expected[name] for name in (bench.output, "xdut.m", "xdut.mb", "xdut.b2", "xdut.c2")}, bench.vdd)
    assert waves.at("xdut.b1", check) > 0.9 * bench.vdd
    assert waves.at("xdut.c1", check) < 0.1 * bench.vdd
    assert verdicts == {"hold": False}


def test_the_guard_gate_returns_the_normal_loop_to_the_value_held(tmp_path):
    """The same race on the drawn schematic: X3 sees c2 and mb agree on the old value and drives loop 1 back to it."""
    bench, verdicts, waves, check, expected, kept = race(tmp_path, SCHEMATIC)
    assert kept == 1
    assert settled(waves, check, expected, bench.vdd)
    assert verdicts == {"hold": True}


def test_a_race_gives_one_answer_after_a_failing_and_after_a_passing_neighbour(tmp_path):
    """A rising D 195 ps before the closing edge, near the setup of the schematic at tt, after a write that D makes
    too late (100 ps) and after one that it makes in good time (800 ps). Each race starts from a fresh write, so the
    floating nets carry nothing from the neighbour. Before that was so, the two delays differed by 4 ps."""
    cell = cells.load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml")
    bench = Bench(cell, cells.corners()["tt"], SCHEMATIC, tmp_path)
    latch = Latch(bench)
    answers = []
    for gap, written in ((100e-12, False), (800e-12, True)):
        blocks = [("before", latch.racer(("setup", 1), gap, DATA_SLEW, CLOCK_SLEW)),
                  ("target", latch.racer(("setup", 1), 195e-12, DATA_SLEW, CLOCK_SLEW))]
        verdicts, waves, marks = latch.probe(blocks)
        assert verdicts["before"] is written
        answers.append((verdicts["target"], latch.output_delay(waves, marks["target"], DATA_SLEW)))
    bench.session.close()
    assert answers[0][0] is answers[1][0] is True
    assert answers[0][1] == pytest.approx(answers[1][1], abs=0.5e-12)
