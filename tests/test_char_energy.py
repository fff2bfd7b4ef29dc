from pathlib import Path

import pytest

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import Bench, header
from vettedlatch.char.latch import Latch
from plain_ngspice import measures

ROOT = Path(__file__).resolve().parents[1]
NETLIST = Path(__file__).parent / "cases/extracted/ve_latq_x1.spice"
SLEW, LOAD = 18.6e-12, 64.8e-15
QUICK = 50e-12 / 0.6
OPEN, CLOSE, STEADY = 1.5e-9, 6.5e-9, 10e-12
AGREEMENT = 0.02


def by_hand(tmp_path, corner):
    """CLK to Q rise energy from the ngspice program and its .meas lines: the charge drawn from VDD over the opening
    edge times VDD, less the standing current over that time and the load's C V2. The same charge taken up to after the
    closing edge is returned too."""
    lines, osdi = header(NETLIST, corner)
    vdd, ramp = corner.vdd, SLEW / 0.6
    start, end, wide = OPEN - ramp / 2, CLOSE - STEADY, CLOSE + 1.5e-9
    lines += [
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vd D 0 pwl(0 0 0.6n 0 {0.6e-9 + QUICK} {vdd})",
        f"vclk CLK 0 pwl(0 {vdd} 0.1n {vdd} {0.1e-9 + QUICK} 0 {start} 0 {OPEN + ramp / 2} {vdd} {CLOSE} {vdd} {CLOSE + QUICK} 0)",
        f"vclkb CLKB 0 pwl(0 0 0.1n 0 {0.1e-9 + QUICK} {vdd} {start} {vdd} {OPEN + ramp / 2} 0 {CLOSE} 0 {CLOSE + QUICK} {vdd})",
        "xdut D CLK CLKB Q VDD VSS ve_latq_x1",
        f"cload Q 0 {LOAD}",
        ".control",
        *[f"pre_osdi {path}" for path in osdi],
        f"tran 1p {wide}",
        f"meas tran drawn integ i(vvdd) from={start} to={end}",
        f"meas tran standing find i(vvdd) at={end}",
        f"meas tran drawn_wide integ i(vvdd) from={start} to={wide}",
        f"meas tran standing_wide find i(vvdd) at={wide}",
        ".endc",
        ".end",
    ]
    value = measures(tmp_path, lines, ("drawn", "standing", "drawn_wide", "standing_wide"))
    energy = -vdd * (value["drawn"] - value["standing"] * (end - start)) - LOAD * vdd**2
    closing = -vdd * (value["drawn_wide"] - value["standing_wide"] * (wide - start)) - LOAD * vdd**2
    return energy, closing


def test_clock_to_output_rise_energy_agrees_with_a_hand_figure(tmp_path):
    corner = cells.corners()["tt"]
    cell = cells.load(ROOT / "cells/ve_latq_x1/ve_latq_x1.toml")
    bench = Bench(cell, corner, NETLIST, tmp_path / "characteriser")
    arc = Latch(bench).enable_arc(SLEW, LOAD)
    bench.session.close()
    energy, closing = by_hand(tmp_path, corner)
    assert arc["rise_energy"] == pytest.approx(energy, rel=AGREEMENT)
    # the closing CLK edge belongs to CLK's internal power, and a window that took it in would miss the bar
    assert abs(closing - energy) > AGREEMENT * energy
    assert abs(arc["fall_energy"] - energy) > AGREEMENT * energy
