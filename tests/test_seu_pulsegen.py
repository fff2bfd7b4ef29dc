import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from benches import pulse
from benches import seu_pulsegen as bench
from vettedlatch.char import cell as cells
from vettedlatch.char.bench import kit
from vettedlatch.char.waves import MeasureError, Waves
from vettedlatch.hardening import upset
from vettedlatch.hardening.netlist import diffusions, internal_nets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATICS = [CASES / "extracted" / f"{cell}.spice" for cell in (pulse.GENERATOR, pulse.LATCH)]
VDD = 1.2
GRID = numpy.linspace(0, bench.READ, 801)
LATCH = cells.load(pulse.LATCH_CELL)


def case(net="xn", stored=0, ck="ck low", fraction=1.0):
    return upset.Case((net,), (1,), stored, ck, fraction)


def synthetic(stored=0, steady=None, peaks=None):
    """Every tap of the rated load holding stored, with some vectors held elsewhere and some pulses peaking between the hit and the read.

    steady maps a vector to the volts it stands at throughout, and peaks a
    vector to the volts it reaches midway from the hit to the read.
    """
    steady, peaks = steady or {}, peaks or {}
    vectors = {}
    for tap in range(pulse.TAPS + 1):
        vectors[pulse.net("CLK", tap)] = 0.0
        vectors[pulse.net("CLKB", tap)] = VDD
        if tap:
            vectors |= {name: VDD * level for name, level in bench.tap_levels(LATCH, tap, stored).items()}
    vectors = {name: numpy.full(GRID.shape, steady.get(name, volts)) for name, volts in vectors.items()}
    middle = (bench.HIT + bench.READ) / 2
    for name, peak in peaks.items():
        vectors[name] = numpy.interp(GRID, [0, bench.HIT, middle, bench.READ], [vectors[name][0], vectors[name][0], peak, vectors[name][0]])
    return Waves(GRID, vectors)


# false writes on synthetic waves

@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("node", ["c1", "b2", "mb", "q"])
@pytest.mark.parametrize("past, writes", [(-1e-3, False), (1e-3, True)])
def test_a_node_just_past_the_rail_band_is_written(stored, node, past, writes):
    name = pulse.net("Q", 7) if node == "q" else f"xl7.{node}"
    level = bench.tap_levels(LATCH, 7, stored)[name]
    volts = 0.9 * VDD - past if level else 0.1 * VDD + past
    outcome = bench.judge(case(stored=stored), synthetic(stored, steady={name: volts}), LATCH, VDD)
    assert outcome.written == ((7,) if writes else ())
    assert outcome.kind() == ("false write" if writes else "held")


@pytest.mark.parametrize("first, second", [(1, 16), (16, 1)])
def test_a_hit_counts_once_when_one_latch_of_the_chain_is_written(first, second):
    flipped = {name: VDD * (1 - level) for name, level in bench.tap_levels(LATCH, first, 0).items()}
    outcomes = [bench.judge(case("xb"), synthetic(0, steady=flipped), LATCH, VDD),
                bench.judge(case("n1"), synthetic(0), LATCH, VDD)]
    assert outcomes[0].written == (first,)
    assert second not in outcomes[0].written
    assert outcomes[1].written == ()
    assert bench.tally(outcomes) == {"false_writes": 1, "pulses_without_write": 0, "hits": 2}


def test_every_written_latch_of_one_hit_counts_once():
    flipped = {f"xl{tap}.c2": VDD for tap in (3, 9, 12)}
    outcome = bench.judge(case(), synthetic(0, steady=flipped), LATCH, VDD)
    assert outcome.written == (3, 9, 12)
    assert bench.tally([outcome])["false_writes"] == 1


@pytest.mark.parametrize("pin, high", [("CLK", True), ("CLKB", False)])
@pytest.mark.parametrize("past, crosses", [(-10e-3, False), (10e-3, True)])
def test_a_pulse_through_mid_rail_without_a_write(pin, high, past, crosses):
    peak = VDD / 2 + past if high else VDD / 2 - past
    outcome = bench.judge(case(), synthetic(0, peaks={pulse.net(pin, 11): peak}), LATCH, VDD)
    assert outcome.pulsed == ((11,) if crosses else ())
    assert outcome.written == ()
    assert bench.tally([outcome])["pulses_without_write"] == int(crosses)


def test_a_missing_tap_vector_fails():
    waves = synthetic(0)
    del waves.vectors[pulse.net("CLKB", 5)]
    with pytest.raises(MeasureError, match="no vector clkb_5"):
        bench.judge(case(), waves, LATCH, VDD)


def test_smaller_charges_only_for_hits_that_write():
    writes = bench.Outcome(case("xb"), (2,), (0, 1, 2))
    pulses = bench.Outcome(case("x"), (), (0, 1))
    ladder = upset.ladder([writes, pulses, bench.Outcome(case("n1"), (), ())])
    assert {rung.nets for rung in ladder} == {("xb",)}
    assert sorted(rung.fraction for rung in ladder) == [1 / 16, 1 / 8, 1 / 4, 1 / 2]
    rungs = [bench.Outcome(rung, (2,) if rung.fraction >= 1 / 4 else (), ()) for rung in ladder]
    assert bench.least_writes([writes, *rungs]) == {("xb", 1, 0, "ck low"): 1 / 4}
    assert bench.tally([writes, pulses, *rungs])["false_writes"] == 1


@pytest.mark.parametrize("runs, passes", [(300, True), (301, False)])
def test_the_budget_of_transient_runs(runs, passes):
    if passes:
        assert bench.within_budget(runs) == runs
    else:
        with pytest.raises(upset.UpsetError, match="301 transient runs, over its budget of 300"):
            bench.within_budget(runs)


# the command on broken inputs

def environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit()}/models/cornerMOSlv.lib mos_tt\n.temp 25\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "25",
            "SIGNOFF_QHIT_FC": "100", "SIGNOFF_TAU_RISE_PS": "5", "SIGNOFF_TAU_FALL_PS": "50",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "FLOW_HOME": str(CASES / "pulse" / "known")}


def schematics():
    return "".join(path.read_text() for path in SCHEMATICS)


def command(tmp_path, netlist):
    return subprocess.run([sys.executable, "-m", "benches.seu_pulsegen"], cwd=ROOT, env=os.environ | environment(tmp_path, netlist),
                          capture_output=True, text=True, timeout=120)


def test_a_missing_netlist_fails_the_command(tmp_path):
    done = command(tmp_path, tmp_path / "cells.spice")
    assert done.returncode != 0
    assert f"no file {tmp_path / 'cells.spice'}" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("XMMPX3 xn ckb px VDD sg13_lv_pmos", "XMMPX3 xn"), "an instance names no nets"),
    (lambda text: text[:text.rindex(".ends")], ".subckt ve_sehpl_x1 has no .ends"),
    (lambda text: text.replace("mb", "mq"), "storage nodes mb are no internal nets of ve_sehpl_x1"),
    (lambda text: text.replace(".subckt ve_sehpl_x1", ".subckt ve_sehpl_x2"), "no .subckt ve_sehpl_x1"),
], ids=["truncated_device", "no_ends", "renamed_storage_node", "no_latch"])
def test_a_garbled_netlist_fails_the_command(tmp_path, garble, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(garble(schematics()))
    done = command(tmp_path, netlist)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


# the deck in ngspice, on the schematics at tt

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """A reference with CK low and the latches holding 0, then a hit on xn and an unhit run in one session."""
    folder = tmp_path_factory.mktemp("seu_pulsegen")
    netlist = folder / "cells.spice"
    netlist.write_text(schematics())
    settings = environment(folder, netlist)
    nets = internal_nets(netlist, pulse.GENERATOR)
    kinds = diffusions(netlist, pulse.GENERATOR)
    job = {"netlist": str(netlist), "header": settings["SIGNOFF_HEADER"], "vdd": VDD,
           "rc": pulse.wire_rc(CASES / "pulse" / "known" / pulse.SETRC), "shape": (100e-15, 5e-12, 50e-12), "nets": nets,
           "stored": 0, "ck": "ck low"}
    levels, count = bench.reference(job | {"folder": str(folder / "reference")})
    hit = next(single for single in bench.singles(nets, kinds, {(0, "ck low"): levels}, VDD) if single.nets == ("xn",))
    deck = bench.Deck(job)
    session = deck.open(folder / "hits")
    try:
        waves = [deck.run(hit), deck.run(None)]
    finally:
        session.close()
    return {"levels": levels, "kinds": kinds, "senses": bench.singles(nets, kinds, {(0, "ck low"): levels}, VDD), "hit": hit,
            "outcome": bench.judge(hit, waves[0], deck.latch, VDD), "after": bench.judge(hit, waves[1], deck.latch, VDD),
            "runs": count + session.runs}


def test_the_reference_holds_and_each_hit_pulls_its_net_off_its_level(runs):
    assert runs["runs"] == 3
    levels = runs["levels"]
    assert levels["xn"] > 0.9 * VDD and levels["x"] < 0.1 * VDD and levels["xb"] > 0.9 * VDD
    planned = sorted((single.nets[0], single.senses[0]) for single in runs["senses"])
    assert planned == sorted((net, sense) for net, volts in levels.items() for sense in upset.senses(volts, VDD, runs["kinds"][net]))
    assert ("xn", 1) in planned and ("x", -1) in planned and ("xn", -1) not in planned


def test_a_hit_on_xn_pulses_the_generator_output_and_is_silent_after(runs):
    assert 0 in runs["outcome"].pulsed
    assert runs["after"].pulsed == () and runs["after"].written == ()


@pytest.mark.xfail(reason="a hit of 100 fC on xn with CK low pulses CLK and CLKB down the whole load and writes "
                          "all sixteen latches on the schematic at tt", strict=False)
def test_a_hit_on_xn_writes_no_latch(runs):
    assert runs["outcome"].written == ()
