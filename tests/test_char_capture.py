from pathlib import Path

import pytest

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import Bench, settled
from vettedlatch.char.latch import Latch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CLOCK_SLEW = 18.6e-12
SCHEMATIC = CASES / "extracted/ve_sehpl_x1.spice"

# The second point is where the arcs check of `signoff run` finds the output of the extracted cell held at tt,
# so it runs on the netlist that `make` extracts, which the Makefile builds before the tests.
EXTRACTED = ROOT / "build/extracted/ve_sehpl_x1.spice"


@pytest.mark.parametrize("netlist, data_slew, gap", [(SCHEMATIC, 18.6e-12, -160e-12), (EXTRACTED, 516.36e-12, -361e-12)])
def test_a_capture_that_leaves_the_loops_disagreeing_is_not_a_hold(tmp_path, netlist, data_slew, gap):
    """D falls before CLK closes at tt. The normal loop takes the new value, the filtered loop keeps the old one,
    the C-element holds and Q_N shows the old value, which a judge of the output alone would take as a hold."""
    cell = cells.load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml")
    bench = Bench(cell, cells.corners()["tt"], netlist, tmp_path)
    latch = Latch(bench)
    verdicts, waves, marks = latch.probe([("hold", latch.racer(("hold", 0), gap, data_slew, CLOCK_SLEW))])
    bench.session.close()
    check, kept, _ = marks["hold"]
    expected = bench.expected(kept)
    assert kept == 1
    assert settled(waves, check, {name: expected[name] for name in (bench.output, "xdut.m", "xdut.mb", "xdut.b2", "xdut.c2")}, bench.vdd)
    assert waves.at("xdut.b1", check) > 0.9 * bench.vdd
    assert waves.at("xdut.c1", check) < 0.1 * bench.vdd
    assert verdicts == {"hold": False}
