from pathlib import Path

import pytest

from vettedlatch.block.timing import TimingError, analyse, parse
from vettedlatch.char.liberty import read

CASES = Path(__file__).parent / "cases" / "block"


def test_figures_are_read():
    figures = parse((CASES / "sta_output.txt").read_text())
    assert figures == {"setup_slack_ns": 8.412, "hold_slack_ns": 0.193, "chain_hold_slack_ns": 0.193,
                       "pulse_opening_skew_ns": 0.021, "pulse_closing_skew_ns": 0.034, "pulse_width_ns": 0.627,
                       "pulse_width_slack_ns": 0.333}


@pytest.mark.parametrize("change", [
    ("chain_hold_slack_ns 0.193\n", ""),
    ("worst slack min 0.193\n", "worst slack min 0.193\nworst slack min 0.100\n"),
    ("pulse_closing_skew_ns 0.034", "pulse_closing_skew_ns nan-ish"),
    ("stage16/CLK (high)", "stage16/CLKB (high)"),
    ("0.333 (MET)", "0.333 (MET)\nstage15/CLK (high)                       0.294     0.627     0.333 (MET)"),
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


@pytest.fixture(scope="module", params=["tt", "ss"])
def routed(request, tmp_path_factory):
    return request.param, analyse(request.param, "build/block", "build/lib", tmp_path_factory.mktemp(request.param))


def test_routed_block_meets_setup_and_hold(routed):
    _, figures = routed
    assert figures["setup_slack_ns"] >= 0
    assert figures["hold_slack_ns"] >= 0
    assert figures["chain_hold_slack_ns"] >= figures["hold_slack_ns"]


def test_least_pulse_at_the_latches_is_the_narrower_liberty_width(routed):
    corner, figures = routed
    library = read(f"build/lib/{corner}/vettedlatch_{corner}.lib").one("library")
    pin = library.one("cell", "ve_pulsegen_x1").one("pin", "CLK")
    width = min(float(pin.attributes[f"pulse_width_after_{edge}"]) for edge in ("rise", "fall"))
    assert figures["pulse_width_ns"] == pytest.approx(width, rel=0.05)
    assert figures["pulse_width_slack_ns"] >= 0
