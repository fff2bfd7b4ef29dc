import re
from pathlib import Path

import pytest

from vettedlatch.block.flow import RESULTS, FlowError, collect, hold_cells, main

SOURCE = Path("block/hk_regbank/hk_regbank.v")
ROUTED = Path("build/block/6_final.v")


def test_block_netlist_holds_three_source_and_fifteen_stage_hold_cells():
    names = hold_cells(SOURCE)
    assert len(names) == 18
    assert names[:3] == ["source_hold1", "source_hold2", "source_hold3"]


def test_routed_netlist_keeps_every_hold_cell():
    assert hold_cells(ROUTED) == hold_cells(SOURCE)
    assert main(["holds", str(ROUTED), str(SOURCE)]) == 0


def test_lost_hold_cell_fails(tmp_path, capsys):
    copy = tmp_path / "6_final.v"
    lines = ROUTED.read_text().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if "stage_hold07" in line)
    end = next(index for index in range(start, len(lines)) if lines[index].rstrip().endswith(");"))
    copy.write_text("".join(lines[:start] + lines[end + 1:]))
    assert main(["holds", str(copy), str(SOURCE)]) == 1
    assert "lost stage_hold07" in capsys.readouterr().err


def test_cut_off_netlist_fails(tmp_path):
    copy = tmp_path / "6_final.v"
    copy.write_text(ROUTED.read_text().replace("endmodule", ""))
    with pytest.raises(FlowError, match="cut off"):
        hold_cells(copy)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        hold_cells(tmp_path / "none.v")


def fake_results(folder):
    for name in RESULTS:
        (folder / name).write_text("x")
    (folder / "6_final.v").write_text("module hk_regbank (CK);\nendmodule\n")
    (folder / "6_final.spef").write_text("*SPEF \"IEEE 1481-1998\"\n")


def test_collect_copies_the_final_results(tmp_path):
    fake_results(tmp_path)
    collect(tmp_path, tmp_path / "block")
    assert sorted(path.name for path in (tmp_path / "block").iterdir()) == sorted(RESULTS)


@pytest.mark.parametrize("name, text", [("6_final.odb", None), ("6_final.gds", ""), ("6_final.spef", "garbled"), ("6_final.v", "module other;\nendmodule\n")])
def test_missing_or_garbled_result_fails(tmp_path, name, text):
    fake_results(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(FlowError):
        collect(tmp_path, tmp_path / "block")


@pytest.mark.parametrize("pin, net", [("CLK", "pulse_clk"), ("CLKB", "pulse_clkb")])
def test_pulse_nets_reach_every_stage_without_a_buffer(pin, net):
    text = ROUTED.read_text()
    assert text.count(f".{pin}({net})") == 17
    assert len(re.findall(rf"\({net}\)", text)) == 17
