import re
from pathlib import Path

import pytest

from vettedlatch.char import cell as cells
from vettedlatch.char.liberty import LibertyError, read, values, write
from vettedlatch.views.verilog import ModelError, latch_model

ROOT = Path(__file__).resolve().parents[1]
CELL = cells.load(ROOT / "cells/ve_latq_x1/ve_latq_x1.toml")
TIMING = {"data": "D", "enable": "CLK", "complement": "CLKB", "output": "Q", "output_inverted": False, "pulse_max_transition": 0.3e-9}
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25.0}


def table(rows, columns, base):
    return [[base + 1e-12 * (7 * row + column + 1) for column in range(columns)] for row in range(rows)]


def assembled():
    timing = CELL.timing
    shape = {"data": (len(timing.data_slews), len(timing.loads)), "enable": (len(timing.pulse_slews), len(timing.loads))}
    arcs = {}
    for name, base in (("data", 90e-12), ("enable", 100e-12)):
        rows, columns = shape[name]
        arcs[name] = {
            "rise": table(rows, columns, base),
            "fall": table(rows, columns, base + 3e-12),
            "rise_slew": table(rows, columns, 20e-12),
            "fall_slew": table(rows, columns, 21e-12),
            "rise_energy": table(rows, columns, 5e-15),
            "fall_energy": table(rows, columns, 11e-15),
        }
    constraint = (len(timing.constraint_slews), len(timing.pulse_slews))
    return {
        "name": "ve_latq_x1",
        "area": 18.144,
        "corner": CORNER,
        "data_slews": timing.data_slews,
        "pulse_slews": timing.pulse_slews,
        "loads": timing.loads,
        "constraint_slews": timing.constraint_slews,
        "arcs": arcs,
        "constraints": {
            "setup_1": table(*constraint, 52e-12),
            "setup_0": table(*constraint, 54e-12),
            "hold_1": table(*constraint, -46e-12),
            "hold_0": table(*constraint, -48e-12),
        },
        "pulse": [58e-12, 180e-12, 310e-12],
        "capacitance": {"D": 3.7e-15, "CLK": 1.7e-15, "CLKB": 2.1e-15},
        "energy": {pin: {"rise": 1e-16, "fall": -1e-16} for pin in ("D", "CLK", "CLKB")},
        "leakage": [
            {"state": {"D": 0, "CLK": 1, "CLKB": 0, "stored": 0}, "power": 150e-12},
            {"state": {"D": 1, "CLK": 0, "CLKB": 1, "stored": 0}, "power": 200e-12},
        ],
    }


@pytest.fixture
def library(tmp_path):
    path = write(tmp_path / "vettedlatch_tt.lib", CORNER, [assembled()], [TIMING])
    return path, read(path).one("library")


def test_tables_read_back_as_written(library):
    _, lib = library
    cell = lib.one("cell", "ve_latq_x1")
    arcs = {group.attributes["related_pin"]: group for group in cell.one("pin", "Q").all("timing")}
    assert values(arcs["D"].one("cell_rise"))[0][0] == pytest.approx(0.091, abs=1e-6)
    assert values(arcs["CLK"].one("cell_fall"))[2][6] == pytest.approx(0.103 + 0.021, abs=1e-6)
    assert cell.attributes["area"] == "18.144"
    assert cell.attributes["cell_leakage_power"] == "175"
    whens = [group.attributes["when"] for group in cell.all("leakage_power")]
    assert whens == ["!D&CLK&!Q", "D&!CLK&!Q"]


def specify(text):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("(D => Q)"):
            found["D"] = [float(value) for value in re.findall(r"-?[\d.]+(?:e-?\d+)?", line.split("=", 1)[1])]
        elif line.startswith("(posedge CLK"):
            found["CLK"] = [float(value) for value in re.findall(r"-?[\d.]+(?:e-?\d+)?", line.split(") =", 1)[1])]
        elif line.startswith("$setuphold"):
            numbers = [float(value) for value in re.findall(r",\s*(-?[\d.]+(?:e-?\d+)?)", line)]
            found["posedge D" if "posedge D" in line else "negedge D"] = numbers
        elif line.startswith("$width"):
            found["width"] = [float(re.search(r",\s*(-?[\d.]+)", line).group(1))]
    return found


def test_each_specify_value_is_the_liberty_entry_it_claims(library):
    path, lib = library
    found = specify(latch_model(CELL, lib, str(path)))
    cell = lib.one("cell", "ve_latq_x1")
    arcs = {group.attributes["related_pin"]: group for group in cell.one("pin", "Q").all("timing")}
    checks = {group.attributes["timing_type"]: group for group in cell.one("pin", "D").all("timing")}
    width = cell.one("pin", "CLK").one("timing")

    def entry(group, kind):
        return values(group.one(kind))[0][0]

    assert found["D"] == [entry(arcs["D"], "cell_rise"), entry(arcs["D"], "cell_fall")]
    assert found["CLK"] == [entry(arcs["CLK"], "cell_rise"), entry(arcs["CLK"], "cell_fall")]
    assert found["posedge D"] == [entry(checks["setup_falling"], "rise_constraint"), entry(checks["hold_falling"], "rise_constraint")]
    assert found["negedge D"] == [entry(checks["setup_falling"], "fall_constraint"), entry(checks["hold_falling"], "fall_constraint")]
    assert found["width"] == [entry(width, "rise_constraint")]
    assert len(set(found["posedge D"] + found["negedge D"])) == 4


def test_liberty_without_a_hold_gives_no_model(library):
    path, _ = library
    text = path.read_text().replace("hold_falling", "nochange_high_high")
    broken = path.with_name("broken.lib")
    broken.write_text(text)
    with pytest.raises(ModelError):
        latch_model(CELL, read(broken).one("library"), str(broken))


@pytest.mark.parametrize("cut", ["}\n", ";\n", '"'])
def test_garbled_liberty_fails(library, cut):
    path, _ = library
    text = path.read_text()
    at = text.rindex(cut, 0, len(text) // 2)
    broken = path.with_name("garbled.lib")
    broken.write_text(text[:at] + text[at + len(cut):])
    with pytest.raises(LibertyError):
        read(broken).one("library").one("cell", "ve_latq_x1").one("pin", "Q")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError):
        read(tmp_path / "absent.lib")


def test_cells_with_other_indices_cannot_share_a_library(tmp_path):
    other = assembled() | {"name": "ve_other_x1", "loads": [1e-15, 2e-15]}
    with pytest.raises(LibertyError, match="other loads"):
        write(tmp_path / "two.lib", CORNER, [assembled(), other], [TIMING, TIMING])
