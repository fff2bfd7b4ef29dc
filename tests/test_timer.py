from pathlib import Path

import pytest

from benches import timer as bench
from benches.timer import TimerError, clock_lines, margins, parse
from vettedlatch.char import cell as cells
from vettedlatch.char.bench import header, window
from vettedlatch.char.clocked import LEAD, PERIOD, Pair, latest_writes
from vettedlatch.char.liberty import read, values
from vettedlatch.char.trial import ramp
from plain_ngspice import measures

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"
SLEW = 18.6e-12
OUTPUT = """latest rise 1 0.442512
latest rise 0 0.430775
latest fall 1 0.577104
latest fall 0 0.565421
"""


def test_latest_arrivals_are_read():
    found = parse(OUTPUT)
    assert found[("rise", 0)] == pytest.approx(430.775e-12)
    assert found[("fall", 1)] == pytest.approx(577.104e-12)


@pytest.mark.parametrize("change", [
    ("latest fall 0 0.565421\n", ""),
    ("latest fall 0 0.565421\n", "latest fall 0 0.565421\nlatest fall 0 0.565421\n"),
    ("0.430775", "nan"),
    ("0.430775", "0.43x"),
    ("0.430775", "-0.100000"),
    ("0.430775", "3.100000"),
    ("latest rise 1", "Error: 1570 no clocks found\nlatest rise 1"),
    ("latest rise 1 0.442512\n", "no path of a rise of D\n"),
])
def test_garbled_or_missing_timer_output_fails(change):
    with pytest.raises(TimerError):
        parse(OUTPUT.replace(*change))


def test_block_clock_lines_are_taken():
    lines = clock_lines()
    assert sum(line.startswith("create_clock") for line in lines) == 1
    assert sum(line.startswith("create_generated_clock") for line in lines) == 2


@pytest.mark.parametrize("text", ["create_clock -name CK -period 20 [get_ports CK]\n", ""])
def test_constraints_without_pulse_clocks_fail(tmp_path, text):
    path = tmp_path / "constraint.sdc"
    path.write_text(text)
    with pytest.raises(TimerError):
        clock_lines(path)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(TimerError, match="cannot read"):
        clock_lines(tmp_path / "none.sdc")


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_lesser_of_both_values_in_either_order(order):
    cells_latest = {("rise", 1): 428e-12, ("rise", 0): 422e-12, ("fall", 1): 562e-12, ("fall", 0): 559e-12}
    timer_latest = {("rise", 1): 420e-12, ("rise", 0): 422.1e-12, ("fall", 1): 550e-12, ("fall", 0): 560e-12}
    if order < 0:
        cells_latest = {key: cells_latest[(key[0], 1 - key[1])] for key in cells_latest}
        timer_latest = {key: timer_latest[(key[0], 1 - key[1])] for key in timer_latest}
    found = margins(cells_latest, timer_latest)
    assert found["rise"] == pytest.approx(-0.1e-12)
    assert found["fall"] == pytest.approx(-1e-12)


def test_a_missing_latest_arrival_fails():
    with pytest.raises(TimerError):
        margins({("rise", 1): 4e-10, ("rise", 0): 4e-10}, {("rise", 1): 4e-10, ("rise", 0): 4e-10})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(TimerError, match="no Liberty"):
        bench.timer(tmp_path / "none.lib", tmp_path, SLEW, SLEW)


def table_at(group, kind, load):
    """A table's first row, read at a load between its index points."""
    loads = [float(item) for item in group.one(kind).attributes["index_2"][0][0].split(",")]
    row = values(group.one(kind))[0]
    for left, right, low, high in zip(loads, loads[1:], row, row[1:]):
        if left <= load <= right:
            return low + (high - low) * (load - left) / (right - left)
    raise AssertionError(f"{load} is outside the loads of {kind}")


def test_timer_agrees_with_the_closing_arc_less_the_setup_by_hand(tmp_path):
    """After a rising CK edge the pulse closes by the negative unate arc's cell_fall, read at the pulse net's load, and a
    falling D must arrive the latch's setup before it, read at the first D slew and the closing CLK slew."""
    liberty = ROOT / "build/lib/tt/vettedlatch_tt.lib"
    library = read(liberty).one("library")
    generator, latch = library.one("cell", "ve_pulsegen_x1"), library.one("cell", "ve_sehpl_x1")
    arcs = {group.attributes["timing_sense"]: group for group in generator.one("pin", "CLK").all("timing")}
    load = bench.PULSE_LOAD * 1e12 + float(latch.one("pin", "CLK").attributes["capacitance"])
    closing = table_at(arcs["negative_unate"], "cell_fall", load)
    closing_slew = table_at(arcs["negative_unate"], "fall_transition", load)
    setup = next(group for group in latch.one("pin", "D").all("timing") if group.attributes["timing_type"] == "setup_falling")
    slews = [float(item) for item in setup.one("fall_constraint").attributes["index_2"][0][0].split(",")]
    row = values(setup.one("fall_constraint"))[0]
    share = (closing_slew - slews[0]) / (slews[1] - slews[0])
    required = row[0] + (row[1] - row[0]) * share
    found = bench.timer(liberty, tmp_path, SLEW, SLEW)
    assert found[("rise", 0)] == pytest.approx((closing - required) * 1e-9, abs=2e-12)


@pytest.fixture(scope="module")
def rising_latest(tmp_path_factory):
    corner = cells.corners()["tt"]
    latch = cells.load(ROOT / "cells/ve_sehpl_x1/ve_sehpl_x1.toml")
    generator = cells.load(ROOT / "cells/ve_pulsegen_x1/ve_pulsegen_x1.toml")
    netlists = {name: EXTRACTED / f"{name}.spice" for name in ("ve_sehpl_x1", "ve_pulsegen_x1")}
    pair = Pair(latch, generator, corner, netlists, tmp_path_factory.mktemp("pair"), pulse_load=bench.PULSE_LOAD)
    try:
        found = latest_writes(pair, SLEW, True, resolution=4e-12, grid=2)
    finally:
        pair.session.close()
    return corner, found


def plain_write_of_0(folder, corner, arrival):
    """D to Q_N delay of a falling D arrival after a rising CK edge, and Q_N before the next CK edge, in the ngspice
    program: CK starts high, D rises early after the first rising edge and falls at arrival after the second."""
    lines, osdi = header([EXTRACTED / "ve_pulsegen_x1.spice", EXTRACTED / "ve_sehpl_x1.spice"], corner)
    full, vdd = ramp(SLEW), corner.vdd
    edges = [LEAD + window(SLEW) + index * PERIOD for index in range(4)]
    ck = [(0, vdd)]
    for index, time in enumerate(edges):
        low, high = (vdd, 0) if index % 2 == 0 else (0, vdd)
        ck += [(time - full / 2, low), (time + full / 2, high)]
    data_rise, data_fall = edges[1], edges[3] + arrival
    d = [(0, 0), (data_rise - full / 2, 0), (data_rise + full / 2, vdd), (data_fall - full / 2, vdd), (data_fall + full / 2, 0)]
    check = edges[3] + PERIOD - window(SLEW)
    lines += [
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "vck CK 0 pwl(" + " ".join(f"{time:.6e} {volts}" for time, volts in ck) + ")",
        "vd D 0 pwl(" + " ".join(f"{time:.6e} {volts}" for time, volts in d) + ")",
        "xgen CK CLK CLKB VDD VSS ve_pulsegen_x1",
        "xdut D CLK CLKB Q_N VDD VSS ve_sehpl_x1",
        "cload Q_N 0 1f",
        f"cclk CLK 0 {bench.PULSE_LOAD}",
        f"cclkb CLKB 0 {bench.PULSE_LOAD}",
        ".control",
        *[f"pre_osdi {path}" for path in osdi],
        f"tran 2p {check + 0.1e-9:.6e}",
        f"meas tran tdata when v(d)={vdd / 2} fall=1 td={edges[3] - full:.6e}",
        f"meas tran toutput when v(q_n)={vdd / 2} rise=1 td={edges[3] - full:.6e}",
        f"meas tran qend find v(q_n) at={check:.6e}",
        ".endc",
        ".end",
    ]
    folder.mkdir()
    found = measures(folder, lines, ("tdata", "toutput", "qend"))
    return found["toutput"] - found["tdata"], found["qend"] > 0.9 * vdd


def test_latest_write_agrees_with_the_ngspice_program(tmp_path, rising_latest):
    corner, found = rising_latest
    latest, flat = found["latest"][0], found["flat"][0]
    delay, written = plain_write_of_0(tmp_path / "at", corner, latest)
    assert written and delay <= 1.1 * flat
    delay, written = plain_write_of_0(tmp_path / "after", corner, latest + 8e-12)
    assert not (written and delay <= 1.1 * flat)


def test_bench_without_its_settings_fails(capsys):
    assert bench.main({}) == 1
    assert "is not set" in capsys.readouterr().err
