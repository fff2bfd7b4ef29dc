import re
from pathlib import Path

import pytest

from vettedlatch.block.timing import TimingError, analyse, parse

CASES = Path(__file__).parent / "cases" / "block"


def test_figures_are_read():
    figures = parse((CASES / "sta_output.txt").read_text())
    assert figures == {"setup_slack_ns": 8.412, "hold_slack_ns": 0.193, "chain_hold_slack_ns": 0.193,
                       "pulse_opening_skew_ns": 0.021, "pulse_closing_skew_ns": 0.034, "pulse_width_ns": 0.627}


@pytest.mark.parametrize("change", [
    ("chain_hold_slack_ns 0.193\n", ""),
    ("worst slack min 0.193\n", "worst slack min 0.193\nworst slack min 0.100\n"),
    ("pulse_closing_skew_ns 0.034", "pulse_closing_skew_ns nan-ish"),
    ("worst slack max 8.412\n", "Error: 1670 6_final.spef line 1, syntax error\nworst slack max 8.412\n"),
])
def test_garbled_output_fails(change):
    text = (CASES / "sta_output.txt").read_text().replace(*change)
    with pytest.raises(TimingError):
        parse(text)


def test_missing_parasitics_fail(tmp_path):
    for name in ("6_final.v", "6_final.sdc"):
        (tmp_path / name).write_text("")
    with pytest.raises(TimingError, match="6_final.spef"):
        analyse("tt", tmp_path, "build/lib", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(TimingError, match="nokit"):
        analyse("nokit", tmp_path, "build/lib", tmp_path)


def test_garbled_parasitics_fail(tmp_path):
    block = Path("build/block")
    for name in ("6_final.v", "6_final.sdc"):
        (tmp_path / name).write_text((block / name).read_text())
    (tmp_path / "6_final.spef").write_text("*SPEF \"IEEE 1481-1998\"\n*DESIGN garbled\n")
    with pytest.raises(TimingError):
        analyse("tt", tmp_path, "build/lib", tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_routed_block_meets_setup_and_hold(tmp_path, corner):
    figures = analyse(corner, "build/block", "build/lib", tmp_path)
    assert figures["setup_slack_ns"] >= 0
    assert figures["hold_slack_ns"] >= 0
    assert figures["chain_hold_slack_ns"] >= figures["hold_slack_ns"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_pulse_at_the_latches_is_the_liberty_width(tmp_path, corner):
    text = Path(f"build/lib/{corner}/vettedlatch_{corner}.lib").read_text()
    width = float(re.search(r"pin \(CLK\) \{\s*direction : output;\s*pulse_width : (\S+);", text)[1])
    figures = analyse(corner, "build/block", "build/lib", tmp_path)
    assert figures["pulse_width_ns"] == pytest.approx(width, rel=0.05)
