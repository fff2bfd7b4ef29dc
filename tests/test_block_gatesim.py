import re
from pathlib import Path

import pytest

from vettedlatch.block.gatesim import SimulationError, icarus_sdf, parse, pulse_arcs, simulate
from vettedlatch.block.timing import analyse, arcs_beside

CASES = Path(__file__).parent / "cases" / "block"
BLOCK = Path("build/block")
MODELS = sorted(Path("build/verilog").glob("*.v"))
BENCH = Path("block/hk_regbank/hk_regbank_tb.v")


def test_conditions_and_conditional_delays_are_dropped():
    text = icarus_sdf((CASES / "conditions.sdf").read_text(), pulse_arcs((CASES / "conditions_pulse_arcs.txt").read_text()))
    assert "COND" not in text and "VOLTAGE" not in text and "TEMPERATURE" not in text
    assert "(IOPATH A X (0.091:0.091:0.091) (0.073:0.073:0.073))" in text


def test_pulse_generator_paths_are_written_again_by_ck_edge():
    arcs = pulse_arcs((CASES / "conditions_pulse_arcs.txt").read_text())
    text = icarus_sdf((CASES / "conditions.sdf").read_text(), arcs)
    assert "(IOPATH (posedge CK) CLK (0.3081:0.3081:0.3081) (0.8285:0.8285:0.8285))" in text
    assert "(IOPATH (negedge CK) CLK (0.3445:0.3445:0.3445) (0.9628:0.9628:0.9628))" in text
    assert "(IOPATH (posedge CK) CLKB (0.8699:0.8699:0.8699) (0.2934:0.2934:0.2934))" in text
    assert "(IOPATH (negedge CK) CLKB (1.0045:1.0045:1.0045) (0.3298:0.3298:0.3298))" in text
    assert "(IOPATH CK CLK" not in text
    assert "(IOPATH A X (0.1:0.1:0.1))" in text


def test_pulse_generator_without_arcs_fails():
    with pytest.raises(SimulationError, match="no pulse arcs"):
        icarus_sdf((CASES / "conditions.sdf").read_text(), {})


@pytest.mark.parametrize("change", [
    ("pulse CLK positive_unate 0.3081 0.9628\n", ""),
    ("pulse CLK positive_unate", "pulse CLK negative_unate"),
    ("0.9628", "0.96x"),
    ("pulse CLK positive_unate 0.3081 0.9628", "pulse CLK positive_unate 0.3081"),
])
def test_garbled_pulse_arcs_fail(change):
    with pytest.raises(SimulationError):
        pulse_arcs((CASES / "conditions_pulse_arcs.txt").read_text().replace(*change))


@pytest.mark.parametrize("cut", ["not sdf", "(DELAYFILE (CELL (DELAY (ABSOLUTE (IOPATH A X (1)))", "(DELAYFILE (CELL)))", "(DELAYFILE (CELL (CELLTYPE \"x\")))"])
def test_garbled_sdf_fails(cut):
    with pytest.raises(SimulationError):
        icarus_sdf(cut)


def test_result_line_is_read():
    assert parse("hk_regbank cycles 120 checked 80 mismatches 2 unknown 1\n") == {"cycles": 120, "checked": 80, "mismatches": 2, "unknown": 1}


@pytest.mark.parametrize("output", ["", "hk_regbank cycles 120 checked 0 mismatches 0 unknown 0\n", "hk_regbank cycles x checked 80 mismatches 0 unknown 0\n"])
def test_missing_or_empty_result_fails(output):
    with pytest.raises(SimulationError):
        parse(output)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        simulate(tmp_path / "none.v", CASES / "conditions.sdf", BENCH, MODELS, tmp_path)


@pytest.fixture(scope="module")
def routed_sdf(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timing")
    analyse("tt", BLOCK, "build/lib", folder, folder / "6_final_tt.sdf")
    return folder / "6_final_tt.sdf"


def test_routed_chain_shifts_the_pattern(tmp_path, routed_sdf):
    result = simulate(BLOCK / "6_final.v", routed_sdf, BENCH, MODELS, tmp_path)
    assert result["mismatches"] == 0 and result["unknown"] == 0
    assert result["checked"] == 80


def test_routed_chain_with_one_hold_cell_of_no_delay_races(tmp_path, routed_sdf):
    text = routed_sdf.read_text()
    start = text.index("(INSTANCE stage_hold08)")
    end = text.index("(CELL", start)
    cell = re.sub(r"\(IOPATH A X .*\)", "(IOPATH A X (0.0:0.0:0.0) (0.0:0.0:0.0))", text[start:end])
    assert cell != text[start:end], "stage_hold08 has no delay in the SDF"
    sdf = tmp_path / "6_final_tt.sdf"
    sdf.write_text(text[:start] + cell + text[end:])
    arcs_beside(sdf).write_text(arcs_beside(routed_sdf).read_text())
    result = simulate(BLOCK / "6_final.v", sdf, BENCH, MODELS, tmp_path / "work")
    assert result["mismatches"] > 0
