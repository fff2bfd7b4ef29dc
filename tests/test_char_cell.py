from pathlib import Path

import pytest

from vettedlatch.char.cell import CellError, corners, load

ROOT = Path(__file__).resolve().parents[1]
TOML = (ROOT / "cells/ve_latq_x1/ve_latq_x1.toml").read_text()


def written(tmp_path, text, name="ve_latq_x1"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def test_latch_description_loads_in_seconds_and_farads():
    cell = load(ROOT / "cells/ve_latq_x1/ve_latq_x1.toml")
    assert cell.timing.loads[-1] == pytest.approx(0.3e-12)
    assert cell.timing.pulse_slews[0] == pytest.approx(18.6e-12)
    assert cell.inputs == ["D", "CLK", "CLKB"]
    assert cell.inverted == ["c"]


def test_settling_time_is_the_stated_one_or_the_default():
    assert load(ROOT / "cells/ve_latq_x1/ve_latq_x1.toml").timing.settle == pytest.approx(0.6e-9)
    assert load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml").timing.settle == pytest.approx(1.2e-9)


def test_corners_come_from_the_locked_file():
    found = corners()
    assert (found["tt"].vdd, found["tt"].temp) == (1.2, 25)
    assert (found["ss"].vdd, found["ss"].temp) == (1.08, 125)


@pytest.mark.parametrize(
    "old, new",
    [
        ('kind = "latch"\ndata', 'kind = "nokind"\ndata'),
        ("0.0966, 0.174", "0.174, 0.0966"),
        ('output = "Q"', 'output = "D"'),
        ('sweep_ps = [-50, 300]', 'sweep_ps = [300, -50]'),
        ('inverted = ["c"]', 'inverted = ["z"]'),
        ("[timing]", "[nothing]"),
        ("loads_pf = [", "loads_pf = [x"),
        ("sweep_ps = [-50, 300]", "sweep_ps = [-50, 300]\nsettle_ns = 0"),
        ("sweep_ps = [-50, 300]", 'sweep_ps = [-50, 300]\nsettle_ns = "long"'),
    ],
)
def test_garbled_descriptions_fail(tmp_path, old, new):
    assert old in TOML
    with pytest.raises(CellError):
        load(written(tmp_path, TOML.replace(old, new, 1)))


def test_name_must_match_the_file(tmp_path):
    with pytest.raises(CellError, match="names cell"):
        load(written(tmp_path, TOML, "ve_other_x1"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(CellError):
        load(tmp_path / "ve_latq_x1.toml")
