import re
from pathlib import Path

import pytest

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import header
from vettedlatch.char.liberty import LibertyError, read, values, write
from vettedlatch.char.pulse import PulseBench
from vettedlatch.char.run import CharacterisationError
from vettedlatch.char.tables import PULSE_KEYS, assemble_pulse
from vettedlatch.views.verilog import ModelError, pulse_model
from plain_ngspice import measures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PATH = ROOT / "cells/ve_pulsegen_x1/ve_pulsegen_x1.toml"
CELL = cells.load(PATH)
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25.0}
TIMING = {"kind": "pulse", "input": "CK", "high": "CLK", "low": "CLKB"}


def test_pulse_description_loads_in_seconds_and_farads():
    timing = CELL.timing
    assert (timing.kind, timing.input, timing.high, timing.low) == ("pulse", "CK", "CLK", "CLKB")
    assert timing.input_slews[0] == pytest.approx(18.6e-12)
    assert timing.loads[-1] == pytest.approx(0.3e-12)
    assert CELL.storage == []


@pytest.mark.parametrize(
    "old, new",
    [
        ('low = "CLKB"\n', ""),
        ('low = "CLKB"', 'low = "CLK"'),
        ('input = "CK"', 'input = "CLK"'),
        ("input_slews_ns = [0.0186,", "input_slews_ns = [0.5,"),
    ],
)
def test_garbled_pulse_descriptions_fail(tmp_path, old, new):
    text = PATH.read_text()
    assert old in text
    path = tmp_path / "ve_pulsegen_x1.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(cells.CellError):
        cells.load(path)


def edge_point(base, width, low_shift=0.0):
    point = {key: base for key in PULSE_KEYS}
    point |= {"high_fall": base + width, "low_fall": base + low_shift, "low_rise": base + low_shift + width}
    return point | {"energy": 1e-13, "charge": 9e-15}


def results(rise, fall):
    """Two rows of two loads, with the given (delay, width) after a rising and a falling input at every point."""
    rows = []
    for row in range(len(CELL.timing.input_slews)):
        points = [{"rise": edge_point(*rise), "fall": edge_point(*fall)} for _ in CELL.timing.loads]
        rows.append({"kind": "edges", "row": row, "points": points, "runs": len(points)})
    rows.append({"kind": "rest", "row": None, "states": [{"state": {"CK": 0}, "power": 1e-9}, {"state": {"CK": 1}, "power": 2e-9}], "runs": 0})
    return rows


def lef(tmp_path):
    path = tmp_path / "ve_pulsegen_x1.lef"
    path.write_text("MACRO ve_pulsegen_x1\n  SIZE 10.08 BY 3.78 ;\nEND ve_pulsegen_x1\n")
    return path


@pytest.mark.parametrize("rise, fall", [((200e-12, 400e-12), (250e-12, 520e-12)), ((250e-12, 520e-12), (200e-12, 400e-12))])
def test_each_output_edge_follows_its_own_input_edge_in_either_order(tmp_path, rise, fall):
    data = assemble_pulse(CELL, cells.corners()["tt"], results(rise, fall), lef(tmp_path))
    positive, negative = data["arcs"]["positive"], data["arcs"]["negative"]
    assert positive["high_rise"][0][0] == pytest.approx(rise[0])
    assert positive["high_fall"][0][0] == pytest.approx(sum(fall))
    assert negative["high_rise"][0][0] == pytest.approx(fall[0])
    assert negative["high_fall"][0][0] == pytest.approx(sum(rise))
    assert positive["low_fall"][-1][-1] == pytest.approx(fall[0])
    assert negative["low_rise"][-1][-1] == pytest.approx(sum(fall))
    assert data["widths"]["rise"]["high"][0][0] == pytest.approx(rise[1])
    assert data["widths"]["fall"]["low"][-1][-1] == pytest.approx(fall[1])
    assert data["capacitance"]["CK"] == pytest.approx(9e-15 / 1.2)


def test_a_pulse_of_no_width_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no width"):
        assemble_pulse(CELL, cells.corners()["tt"], results((200e-12, 0.0), (200e-12, 300e-12)), lef(tmp_path))


def test_missing_rest_state_fails(tmp_path):
    found = [row for row in results((200e-12, 400e-12), (200e-12, 400e-12)) if row["kind"] != "rest"]
    with pytest.raises(CharacterisationError, match="rest"):
        assemble_pulse(CELL, cells.corners()["tt"], found, lef(tmp_path))


@pytest.fixture
def library(tmp_path):
    data = assemble_pulse(CELL, cells.corners()["tt"], results((200e-12, 400e-12), (230e-12, 450e-12)), lef(tmp_path))
    path = write(tmp_path / "vettedlatch_tt.lib", CORNER, [data], [TIMING])
    return path, read(path).one("library")


def test_each_output_has_a_positive_and_a_negative_unate_arc_from_the_input(library):
    _, lib = library
    cell = lib.one("cell", "ve_pulsegen_x1")
    arcs = {(pin, group.attributes["timing_sense"]): group for pin in ("CLK", "CLKB") for group in cell.one("pin", pin).all("timing")}
    assert set(arcs) == {(pin, sense) for pin in ("CLK", "CLKB") for sense in ("positive_unate", "negative_unate")}
    assert all(group.attributes["related_pin"] == "CK" and group.attributes["timing_type"] == "combinational" for group in arcs.values())
    assert values(arcs[("CLK", "positive_unate")].one("cell_rise"))[0][0] == pytest.approx(0.20, abs=1e-6)
    assert values(arcs[("CLK", "positive_unate")].one("cell_fall"))[0][0] == pytest.approx(0.68, abs=1e-6)
    assert values(arcs[("CLK", "negative_unate")].one("cell_rise"))[0][0] == pytest.approx(0.23, abs=1e-6)
    assert values(arcs[("CLK", "negative_unate")].one("cell_fall"))[0][0] == pytest.approx(0.60, abs=1e-6)
    assert values(arcs[("CLKB", "negative_unate")].one("cell_fall"))[0][0] == pytest.approx(0.20, abs=1e-6)
    assert len(lib.all("lu_table_template")) == 1


def test_verilog_pulse_opens_and_closes_on_the_arcs_of_each_input_edge(library):
    path, lib = library
    cell = lib.one("cell", "ve_pulsegen_x1")
    pin = cell.one("pin", "CLK")
    assert (pin.attributes["pulse_width_after_rise"], pin.attributes["pulse_width_after_fall"]) == ("0.4", "0.45")
    text = pulse_model(CELL, lib, str(path))
    assert "pulse <= #(CK ? 0.4 : 0.45) 1'b0;" in text
    assert "(posedge CK => (CLK +: CK)) = (0.2, 0.6);" in text
    assert "(negedge CK => (CLK +: CK)) = (0.23, 0.68);" in text
    assert "(posedge CK => (CLKB -: CK)) = (0.6, 0.2);" in text
    assert "(negedge CK => (CLKB -: CK)) = (0.68, 0.23);" in text


def test_verilog_pulse_narrower_than_its_opening_delay_fails(library):
    path, _ = library
    path.write_text(path.read_text().replace("pulse_width_after_fall : 0.45;", "pulse_width_after_fall : 0.2;"))
    with pytest.raises(ModelError, match="narrower than its opening delay"):
        pulse_model(CELL, read(path).one("library"), str(path))


def test_verilog_without_a_negative_unate_arc_fails(library):
    path, _ = library
    text = re.sub(r"timing_sense : negative_unate;", "timing_sense : non_unate;", path.read_text(), count=1)
    path.write_text(text)
    with pytest.raises(ModelError, match="negative unate"):
        pulse_model(CELL, read(path).one("library"), str(path))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_verilog_without_a_pulse_width_fails(library, edge):
    path, _ = library
    text = re.sub(rf"pulse_width_after_{edge} : [\d.]+;", "", path.read_text(), count=1)
    path.write_text(text)
    with pytest.raises(ModelError, match=f"pulse_width_after_{edge}"):
        pulse_model(CELL, read(path).one("library"), str(path))


def test_pulse_cell_needs_its_own_index_values(tmp_path):
    data = assemble_pulse(CELL, cells.corners()["tt"], results((200e-12, 400e-12), (230e-12, 450e-12)), lef(tmp_path))
    del data["input_slews"]
    with pytest.raises(LibertyError, match="input_delay"):
        write(tmp_path / "vettedlatch_tt.lib", CORNER, [data], [TIMING])


def measured_by_ngspice(tmp_path, corner, slew, load):
    """The same point from the ngspice program and its .meas lines, a second simulation of the characteriser's figures."""
    netlist = CASES / "extracted/ve_pulsegen_x1.spice"
    lines, osdi = header(netlist, corner)
    ramp = slew / 0.6
    first, second = 0.1e-9 + ramp, 0.1e-9 + ramp + 3.6e-9
    vdd, half = corner.vdd, corner.vdd / 2
    lines += [
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vck CK 0 pwl(0 0 {first - ramp / 2} 0 {first + ramp / 2} {vdd} {second - ramp / 2} {vdd} {second + ramp / 2} 0)",
        "xdut CK CLK CLKB VDD VSS ve_pulsegen_x1",
        f"cclk CLK 0 {load}",
        f"cclkb CLKB 0 {load}",
        ".control",
        *[f"pre_osdi {path}" for path in osdi],
        "tran 1p 7.5n",
        f"meas tran ck1 when v(ck)={half} rise=1",
        f"meas tran open1 when v(clk)={half} rise=1",
        f"meas tran close1 when v(clk)={half} fall=1",
        f"meas tran lopen1 when v(clkb)={half} fall=1",
        f"meas tran ck2 when v(ck)={half} fall=1",
        f"meas tran open2 when v(clk)={half} rise=2",
        f"meas tran close2 when v(clk)={half} fall=2",
        ".endc",
        ".end",
    ]
    value = measures(tmp_path, lines, ("ck1", "open1", "close1", "lopen1", "ck2", "open2", "close2"))
    return {
        "rise": {"high_rise": value["open1"] - value["ck1"], "high_fall": value["close1"] - value["ck1"], "low_fall": value["lopen1"] - value["ck1"]},
        "fall": {"high_rise": value["open2"] - value["ck2"], "high_fall": value["close2"] - value["ck2"]},
    }


def test_delays_and_width_agree_with_a_second_simulation(tmp_path):
    corner = cells.corners()["tt"]
    slew, load = 0.174e-9, 39e-15
    bench = PulseBench(CELL, corner, CASES / "extracted/ve_pulsegen_x1.spice", tmp_path / "first")
    point = bench.point(slew, load)
    bench.session.close()
    second = measured_by_ngspice(tmp_path, corner, slew, load)
    for edge, figures in second.items():
        for key, value in figures.items():
            assert point[edge][key] == pytest.approx(value, abs=3e-12, rel=0.02), (edge, key)
    assert point["rise"]["high_fall"] - point["rise"]["high_rise"] > 100e-12
