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
    assert load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml").timing.settle == pytest.approx(1.6e-9)


def test_a_settling_time_short_of_a_stated_recovery_fails(tmp_path):
    text = TOML.replace('sweep_ps = [-50, 300]', 'sweep_ps = [-50, 300]\nsettle_ns = 1.2\nrecovery_ns = {tt = 1.001, ss = 1.471}')
    with pytest.raises(CellError, match="settling time of 1.2 ns is shorter than the slowest recovery of 1.471 ns"):
        load(written(tmp_path, text))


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
        ("sweep_ps = [-50, 300]", "sweep_ps = [-50, 300]\nrecovery_ns = 0.5"),
        ("sweep_ps = [-50, 300]", "sweep_ps = [-50, 300]\nrecovery_ns = {hot = 0.5}"),
        ("sweep_ps = [-50, 300]", "sweep_ps = [-50, 300]\nrecovery_ns = {tt = -0.5}"),
        ("sweep_ps = [-50, 300]", 'sweep_ps = [-50, 300]\nrecovery_ns = {tt = "slow"}'),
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


def test_the_stated_recovery_is_the_slowest_of_the_upset_report():
    """recovery_ns of ve_sehpl_x1 restates the greatest entry of each corner of the committed recovery table.

    A net that no strike can move off its level in hold reads not hit there.
    """
    lines = [line.strip() for line in (ROOT / "doc/cells/ve_sehpl_x1_recovery.inc").read_text().splitlines()]
    rows, row = [], None
    for line in lines:
        if line.startswith("* - "):
            row = [line[4:]]
            rows.append(row)
        elif line.startswith("- ") and row is not None:
            row.append(line[2:])
    header, body = rows[0], rows[1:]
    assert header == ["net", "tt", "ss"] and len(body) >= 14
    slowest = {corner: max(float(entry[index]) for entry in body if entry[index] != "not hit") for index, corner in enumerate(header[1:], 1)}
    recovery = load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml").timing.recovery
    assert {corner: round(value * 1e12) for corner, value in recovery.items()} == slowest
