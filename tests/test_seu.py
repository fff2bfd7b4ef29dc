import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from benches import pair_charges, seu
from vettedlatch.char import cell as cells
from vettedlatch.char.bench import kit
from vettedlatch.char.ngspice import Session
from vettedlatch.char.waves import Waves
from vettedlatch.hardening import hit as hits
from vettedlatch.hardening import upset
from vettedlatch.hardening.netlist import NetlistError, diffusions, internal_nets
import plain_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LATCH = CASES / "extracted" / "ve_sehpl_x1.spice"
CELL = ROOT / "cells" / "ve_sehpl_x1" / "ve_sehpl_x1.toml"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2
SHAPE = hits.Shape(100e-15, 5e-12, 50e-12)


def case(nets=("b1",), stored=0, moment="hold", fraction=1.0):
    return upset.Case(tuple(nets), tuple(1 for _ in nets), stored, moment, fraction)


def outcome(kind, nets=("b1",), stored=0, moment="hold", fraction=1.0):
    return upset.Outcome(case(nets, stored, moment, fraction), kind == "upset", kind == "static", kind == "latent", kind == "glitch")


# hit model

def test_the_hit_current_integrates_to_its_charge():
    times = numpy.linspace(0, 2e-9, 200001)
    current = [SHAPE.current(time) for time in times]
    assert numpy.trapezoid(current, times) == pytest.approx(SHAPE.charge, rel=1e-4)
    assert SHAPE.amplitude() == pytest.approx(100e-15 / 45e-12)
    assert SHAPE.current(-1e-12) == 0.0


def test_ngspice_injects_the_charge_of_the_hit(tmp_path):
    lines = ["* charge of one hit", "r1 n 0 1k", "c1 n 0 10f", hits.source("n", "n", SHAPE), ".end"]
    session = Session("\n".join(lines) + "\n", tmp_path, seu.osdi())
    session.command(hits.alter("n", SHAPE.amplitude(), 100e-12, SHAPE))
    session.command(f"save all @{hits.source_name('n')}[current]")
    waves = session.transient(1.5e-9, 5e-12, [f"@{hits.source_name('n')}[current]", "n"])
    session.close()
    current = waves[f"@{hits.source_name('n')}[current]"]
    assert numpy.trapezoid(current, waves.time) == pytest.approx(SHAPE.amplitude() * (SHAPE.fall - SHAPE.rise), rel=0.01)
    assert current.max() == pytest.approx(0.697 * SHAPE.amplitude(), rel=0.01)
    assert waves.at("n", 150e-12) < 0


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_TAU_RISE_PS": "5", "SIGNOFF_TAU_FALL_PS": "50"}, "SIGNOFF_QHIT_FC is not set"),
    ({"SIGNOFF_QHIT_FC": "1e2x", "SIGNOFF_TAU_RISE_PS": "5", "SIGNOFF_TAU_FALL_PS": "50"}, "not a number"),
    ({"SIGNOFF_QHIT_FC": "nan", "SIGNOFF_TAU_RISE_PS": "5", "SIGNOFF_TAU_FALL_PS": "50"}, "not a finite number"),
    ({"SIGNOFF_QHIT_FC": "100", "SIGNOFF_TAU_RISE_PS": "50", "SIGNOFF_TAU_FALL_PS": "5"}, "must exceed"),
    ({"SIGNOFF_QHIT_FC": "0", "SIGNOFF_TAU_RISE_PS": "5", "SIGNOFF_TAU_FALL_PS": "50"}, "positive"),
])
def test_a_bad_hit_parameter_fails(environment, message):
    with pytest.raises(hits.HitError, match=message):
        hits.from_environment(environment)


def test_the_corner_hit_is_read_in_its_units():
    shape = hits.from_environment({"SIGNOFF_QHIT_FC": "100", "SIGNOFF_TAU_RISE_PS": "5", "SIGNOFF_TAU_FALL_PS": "50"})
    assert (shape.charge, shape.rise, shape.fall) == pytest.approx((100e-15, 5e-12, 50e-12))


# internal nets

def test_the_nets_are_read_from_the_netlist():
    nets = internal_nets(LATCH, "ve_sehpl_x1")
    assert sorted(nets) == sorted(["d1", "b1", "c1", "f1", "x3n", "x3p", "d2", "b2", "sp", "sn", "c2", "f2", "x4n", "x4p", "pm", "nm", "m", "mb"])


def test_one_more_internal_net_is_hit_too(tmp_path):
    text = LATCH.read_text().replace("XMMNT1 b1 CLK d1 VSS", "XMMNT1 b1 CLK split VSS", 1)
    text = text.replace(".ends", "rsplit split d1 10\n+ tc1=0\nCsplit split VSS 0.1f\n.ends", 1)
    path = tmp_path / "split.spice"
    path.write_text(text)
    nets = internal_nets(path, "ve_sehpl_x1")
    assert "split" in nets and len(nets) == 19


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends", ""), "has no .ends"),
    (lambda text: text.replace(".subckt ve_sehpl_x1", ".subckt ve_other_x1"), "no .subckt ve_sehpl_x1"),
    (lambda text: text.replace(".ends", "Q1 a b c npn\n.ends"), "no device this reader knows"),
    (lambda text: text.replace(".ends", ".param x=1\n.ends"), "a control line"),
    (lambda text: text.replace(".ends", "C1 m\n.ends"), "fewer than 2 terminals"),
])
def test_a_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(change(LATCH.read_text()))
    with pytest.raises(NetlistError, match=message):
        internal_nets(path, "ve_sehpl_x1")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        internal_nets(tmp_path / "none.spice", "ve_sehpl_x1")


def test_the_diffusion_types_are_read_from_the_devices():
    kinds = diffusions(LATCH, "ve_sehpl_x1")
    assert len(kinds) == 18
    assert {net for net, found in kinds.items() if found == {"p"}} == {"x3p", "x4p", "sp", "pm"}
    assert {net for net, found in kinds.items() if found == {"n"}} == {"x3n", "x4n", "sn", "nm"}
    assert all(found == {"n", "p"} for net, found in kinds.items() if net not in ("x3p", "x4p", "sp", "pm", "x3n", "x4n", "sn", "nm"))


# make check extracts the cell before the tests run
def test_the_extracted_netlist_gives_the_same_diffusion_types():
    extracted = ROOT / "build" / "extracted" / "ve_sehpl_x1.spice"
    assert diffusions(extracted, "ve_sehpl_x1") == diffusions(LATCH, "ve_sehpl_x1")


def test_a_net_that_only_gates_collects_nothing(tmp_path):
    path = tmp_path / "gated.spice"
    path.write_text(LATCH.read_text().replace(".ends", "XMMPG VDD gate_only VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1\n.ends", 1))
    kinds = diffusions(path, "ve_sehpl_x1")
    assert kinds["gate_only"] == set()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sg13_lv_nmos", "sg13_nokit_nmos", 1), "diffusion type this reader does not know"),
    (lambda text: text.replace(".ends", "Xinv a b ve_inverter\n.ends", 1), "no four-terminal transistor"),
    (lambda text: text.replace(".ends", "C1 m\n.ends"), "fewer than 2 terminals"),
])
def test_a_garbled_device_fails_the_diffusion_reader(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(change(LATCH.read_text()))
    with pytest.raises(NetlistError, match=message):
        diffusions(path, "ve_sehpl_x1")


# judging one hit

def flat(value):
    return numpy.full(5, value)


TIMES = numpy.array([0.0, 1e-9, 2e-9, 4e-9, 9e-9])


def latch_waves(output=VDD, storage=None, keeper=None):
    """ve_sehpl_x1 holding 0 (Q_N high, b1 b2 m high, c1 c2 mb low), with vectors replaced as given."""
    cell = cells.load(CELL)
    vectors = {"q_n": flat(output) if numpy.isscalar(output) else numpy.asarray(output)}
    for node in cell.storage:
        vectors[f"xdut.{node}"] = flat(VDD if node in cell.inverted else 0.0)
    for node, values in (storage or {}).items():
        vectors[f"xdut.{node}"] = numpy.asarray(values, dtype=float)
    if keeper is not None:
        vectors["xdut.m"] = numpy.asarray(keeper, dtype=float)
    return cell, Waves(TIMES, vectors)


def judged(**changes):
    cell, waves = latch_waves(**changes)
    return upset.judge(case(), waves, VDD, cell, 1e-9, 9e-9, "m")


def test_a_clean_hold_is_held():
    assert judged().kind() == "held"


def test_a_storage_node_just_off_its_rail_is_latent():
    assert judged(storage={"c1": [0, 0, 0, 0.121, 0]}).kind() == "latent"
    assert judged(storage={"c1": [0, 0, 0, 0.119, 0]}).kind() == "held"
    found = judged(storage={"b2": [VDD, VDD, VDD, 1.079, VDD]})
    assert found.kind() == "latent" and found.wrong == ("b2",)


def test_an_output_just_past_mid_rail_at_the_read_is_an_upset():
    assert judged(output=[VDD, VDD, 0.5, 0.59, 0.59]).kind() == "upset"
    assert judged(output=[VDD, VDD, 0.5, 0.61, 0.61]).kind() == "transient"


def test_an_output_that_dips_and_recovers_is_a_transient():
    assert judged(output=[VDD, VDD, 0.2, VDD, VDD]).kind() == "transient"
    assert judged(output=[VDD, VDD, 0.61, VDD, VDD]).kind() == "held"


def test_an_output_that_was_switching_towards_its_level_is_no_glitch():
    assert judged(output=[0.0, 0.1, VDD, VDD, VDD]).kind() == "held"


def test_a_node_back_in_its_band_gives_the_time_of_its_return():
    assert judged().recovery == 0.0
    assert judged(storage={"b2": [VDD, VDD, 1.079, VDD, VDD]}).recovery == pytest.approx(1e-9 + 2e-9 * 0.001 / 0.121)
    assert judged(storage={"c1": [0, 0, 0.6, 0, 0]}).recovery == pytest.approx(2.6e-9)
    assert judged(storage={"c1": [0, 0, 0.6, 0, 0], "b2": [VDD, VDD, 1.079, VDD, VDD]}).recovery == pytest.approx(2.6e-9)
    found = judged(output=[VDD, VDD, 0.2, VDD, VDD])
    assert found.kind() == "transient" and found.recovery == pytest.approx(2.76e-9)


def test_a_node_just_outside_its_band_at_the_read_did_not_recover():
    found = judged(storage={"c1": [0, 0, 0.6, 0.121, 0]})
    assert found.kind() == "latent" and found.recovery is None
    assert judged(storage={"c1": [0, 0, 0.6, 0.119, 0]}).recovery == pytest.approx(1e-9 + 2e-9 * 0.48 / 0.481)
    assert judged(output=[VDD, VDD, 0.5, 0.59, 0.59]).recovery is None
    slow = judged(output=[VDD, VDD, 0.6, 1.079, VDD])
    assert slow.kind() == "transient" and slow.recovery is None
    with pytest.raises(upset.UpsetError, match="not decided"):
        upset.slowest_recovery([slow])


def test_a_keeper_node_lost_to_the_static_current_is_an_upset():
    assert judged(keeper=[VDD, VDD, VDD, VDD, 0.59]).kind() == "static loss"
    assert judged(keeper=[VDD, VDD, VDD, VDD, 0.61]).flipped is False
    assert judged(output=[VDD, VDD, VDD, VDD, 0.5]).flipped is True


# plans, ladders and figures

def test_the_hit_times_fall_before_closing_and_in_hold():
    times = upset.moments(1.2e-9, 1.3e-9)
    assert times == pytest.approx({"hold": 2.3e-9, "close-200": 1.0e-9, "close-100": 1.1e-9, "close-50": 1.15e-9})


@pytest.mark.parametrize("volts, kinds, found", [
    (1.09, {"n", "p"}, (1,)),
    (1.07, {"n", "p"}, (1, -1)),
    (0.6, {"n", "p"}, (1, -1)),
    (0.13, {"n", "p"}, (1, -1)),
    (0.11, {"n", "p"}, (-1,)),
    (1.3, {"n"}, (1,)),
    (0.13, {"n"}, (1,)),
    (0.11, {"n"}, ()),
    (-0.1, {"p"}, (-1,)),
    (1.07, {"p"}, (-1,)),
    (1.09, {"p"}, ()),
    (0.6, set(), ()),
])
def test_a_strike_pulls_down_through_n_and_up_through_p_and_only_off_the_level(volts, kinds, found):
    assert upset.senses(volts, VDD, kinds) == found


def test_each_net_is_planned_in_every_sense_it_allows():
    waves = Waves(TIMES, {"xdut.b1": flat(VDD), "xdut.sp": flat(0.5), "xdut.sn": flat(0.0)})
    kinds = {"b1": {"n", "p"}, "sp": {"p"}, "sn": {"n"}}
    single = upset.singles(["b1", "sp", "sn"], kinds, {0: waves}, {"hold": 1e-9}, VDD)
    assert [(each.nets, each.senses) for each in single] == [(("b1",), (1,)), (("sp",), (-1,))]
    kinds["sp"] = {"n", "p"}
    double = upset.pairs(["b1", "sp", "sn"], kinds, {0: waves}, {"hold": 1e-9}, VDD)
    assert [(each.nets, each.senses) for each in double] == [(("b1", "sp"), (1, 1)), (("b1", "sp"), (1, -1))]


def test_smaller_charges_follow_only_where_the_full_charge_did_not_hold():
    found = upset.ladder([outcome("held", ("c1",)), outcome("latent", ("b1",)), outcome("upset", ("b1", "b2"))])
    assert [(rung.nets, rung.fraction) for rung in found] == [(("b1",), fraction) for fraction in upset.FRACTIONS[:-1]]


def test_the_budget_holds_600_runs_and_refuses_601():
    assert upset.within_budget(600) == 600
    with pytest.raises(upset.UpsetError, match="601"):
        upset.within_budget(601)


def test_a_ladder_that_holds_above_a_failing_charge_is_not_monotone():
    rising = [outcome(kind, fraction=fraction) for kind, fraction in zip(["held", "held", "latent", "latent", "upset"], upset.FRACTIONS)]
    good, broken = upset.monotone(rising)
    assert good == ["b1"] and broken == []
    bent = [outcome(kind, ("c1",), fraction=fraction) for kind, fraction in zip(["held", "latent", "held", "latent", "latent"], upset.FRACTIONS)]
    good, broken = upset.monotone(rising + bent)
    assert good == ["b1"] and broken == [(("c1",), (1,), 0, "hold")]


@pytest.mark.parametrize("order", [1, -1])
def test_the_two_senses_of_one_net_are_two_ladders(order):
    down = [outcome("upset", ("c2",), fraction=fraction) for fraction in upset.FRACTIONS]
    up = [upset.Outcome(upset.Case(("c2",), (-1,), 0, "hold", fraction), False, False, False, False) for fraction in upset.FRACTIONS]
    mixed = [item for pair in zip(down, up) for item in pair][::order]
    assert upset.monotone(mixed) == (["c2"], [])


def test_a_pair_counts_only_where_neither_node_flips_alone():
    found = [outcome("held", ("c1",)), outcome("latent", ("c2",)), outcome("upset", ("c1", "c2")),
             outcome("upset", ("b1",), moment="close-200"), outcome("upset", ("b1", "m"), moment="close-200"),
             outcome("upset", ("b2", "m"), stored=1)]
    assert upset.pair_flips(found) == {frozenset({"c1", "c2"}), frozenset({"b2", "m"})}


def test_a_net_that_flips_alone_in_one_sense_leaves_the_pair_in_the_other():
    alone = upset.Outcome(upset.Case(("sp",), (-1,), 0, "hold"), True, False, False, False)
    same = upset.Outcome(upset.Case(("sp", "b1"), (-1, 1), 0, "hold"), True, False, False, False)
    other = upset.Outcome(upset.Case(("sp", "c1"), (1, 1), 0, "hold"), True, False, False, False)
    assert upset.pair_flips([alone, same, other]) == {frozenset({"sp", "c1"})}
    assert upset.pair_flips([other, same, alone]) == {frozenset({"sp", "c1"})}


@pytest.mark.parametrize("listed, flips, unlisted", [
    ([("c1", "c2")], 1, 1),
    ([("m", "b2")], 1, 1),
    ([("c1", "c2"), ("b2", "m")], 2, 0),
    ([], 0, 2),
])
def test_pair_flips_are_split_by_the_list(listed, flips, unlisted):
    found = [outcome("upset", ("c1", "c2")), outcome("upset", ("b2", "m"), stored=1), outcome("held", ("b1", "b2"))]
    figures = upset.pair_tally(found, listed)
    assert (figures["pair_flips"], figures["unlisted_pair_flips"]) == (flips, unlisted)
    assert (figures["pair_hits"], figures["flipping_pair_hits"], figures["single_hits"]) == (3, 2, 0)


def test_single_figures_keep_upsets_apart_from_latent_flips_and_transients():
    found = [outcome("upset"), outcome("static"), outcome("latent"), outcome("glitch"), outcome("held"),
             upset.Outcome(case(), False, False, True, True)]
    figures = upset.tally(found)
    assert {key: figures[key] for key in ("upsets", "static_losses", "latent", "transients", "single_hits")} == \
        {"upsets": 2, "static_losses": 1, "latent": 2, "transients": 2, "single_hits": 6}


def recovered(seconds, nets=("b1",), moment="hold"):
    return upset.Outcome(case(nets, moment=moment), False, False, False, False, (), seconds)


@pytest.mark.parametrize("order", [1, -1])
def test_the_recovery_figure_is_the_slowest_single_hit_in_hold(order):
    found = [recovered(210e-12, ("c1",)), recovered(480e-12), recovered(900e-12, moment="close-50"),
             recovered(950e-12, ("b1", "b2")), outcome("latent")]
    assert upset.slowest_recovery(found[::order]) == pytest.approx(480e-12)


def test_a_bench_with_no_recovery_in_hold_fails():
    with pytest.raises(upset.UpsetError, match="none of the 2 single-net hits in hold recovered"):
        upset.slowest_recovery([outcome("latent"), outcome("upset", ("c1",)), recovered(300e-12, moment="close-100")])


# the bench's description and pulse

def test_a_garbled_pair_or_keeper_is_refused(tmp_path):
    for storage, message in ((
            'nodes = ["b1", "c1"]\ninverted = ["b1"]\nredundant_pairs = [["b1", "b1"]]\n', "two different nets"), (
            'nodes = ["b1", "c1"]\ninverted = ["b1"]\nredundant_pairs = [["b1", "c1", "m"]]\n', "two different nets"), (
            'nodes = ["b1", "c1"]\ninverted = ["b1"]\nkeeper = "m"\n', "keeper node"), (
            'nodes = ["b1", "c1", "m"]\ninverted = ["b1"]\nkeeper = "m"\nheld_wrong = ["x3p"]\n', "another storage node"), (
            'nodes = ["b1", "c1", "m"]\ninverted = ["b1"]\nheld_wrong = ["c1"]\n', "no keeper node")):
        path = tmp_path / "ve_sehpl_x1.toml"
        path.write_text(CELL.read_text().split("[storage]")[0] + "[storage]\n" + storage)
        with pytest.raises(seu.UpsetBenchError, match=message):
            seu.hardening(path)


def far_rows(first, second):
    """Far-end rows of two CK edges whose CLK pulses last first and second seconds."""
    rows, vectors = [], {}
    times = numpy.linspace(0, 12e-9, 12001)
    clk, clkb = numpy.zeros_like(times), numpy.full_like(times, VDD)
    for index, (width, edge) in enumerate(((first, "rise"), (second, "fall"))):
        opening = 1e-9 + index * 5e-9
        inside = (times >= opening) & (times < opening + width)
        clk[inside], clkb[inside] = VDD, 0.0
        rows.append({"tap": seu.pulse.TAPS, "ck_edge": edge, "ck_time": opening - 0.3e-9, "end": opening + 3e-9,
                     "clk": (opening, opening + width), "clkb": (opening, opening + width), "clk_width": width, "clkb_width": width})
    vectors[seu.pulse.net("CLK", seu.pulse.TAPS)] = clk
    vectors[seu.pulse.net("CLKB", seu.pulse.TAPS)] = clkb
    return Waves(times, vectors), rows


@pytest.mark.parametrize("first, second, edge", [(500e-12, 600e-12, "rise"), (600e-12, 500e-12, "fall")])
def test_the_narrower_far_end_pulse_is_replayed(first, second, edge):
    waves, rows = far_rows(first, second)
    played = seu.replay(waves, rows, VDD)
    assert played["ck_edge"] == edge and played["width"] == pytest.approx(500e-12)
    assert played["closing"] - seu.LEAD == pytest.approx(0.3e-9 + seu.pulse.CK_SLEW + 500e-12, abs=2e-12)


def test_a_missing_far_end_pulse_fails():
    waves, rows = far_rows(500e-12, 600e-12)
    rows[1]["clk"] = None
    with pytest.raises(seu.UpsetBenchError, match="no far-end pulse"):
        seu.replay(waves, rows, VDD)


# the bench on the schematic netlist

def ideal_pulse(vdd, opening=0.3e-9, width=0.6e-9, ramp=40e-12):
    closing = opening + width
    high = [(0.0, 0.0), (opening - ramp / 2, 0.0), (opening + ramp / 2, vdd), (closing - ramp / 2, vdd), (closing + ramp / 2, 0.0)]
    low = [(time, vdd - volts) for time, volts in high]
    return {"points": {"CLK": high, "CLKB": low}, "closing": closing, "end": closing + ramp, "width": width}


def job(tmp_path, netlist, stored, cases):
    corner = cells.corners()["tt"]
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit()}/models/cornerMOSlv.lib mos_tt\n.temp {corner.temp}\n")
    combined = tmp_path / "cells.spice"
    driver = KIT_CELLS.read_text().split(".subckt sg13g2_inv_1 ", 1)[1].split(".ends", 1)[0]
    combined.write_text(Path(netlist).read_text() + "\n.subckt sg13g2_inv_1 " + driver + ".ends\n")
    played = ideal_pulse(corner.vdd)
    return {"cell": str(CELL), "netlist": str(combined), "header": str(header), "vdd": corner.vdd, "rc": (2.0, 0.17e-15),
            "shape": (SHAPE.charge, SHAPE.rise, SHAPE.fall), "nets": internal_nets(netlist, "ve_sehpl_x1"), "keeper": "m",
            "replay": played, "times": upset.moments(played["closing"], played["end"]), "stored": stored, "cases": cases, "static": True,
            "folder": str(tmp_path / f"run_{stored}")}


def patched(tmp_path, *names):
    """A copy of the schematic netlist with the named test bugs of tests/cases/upset applied."""
    copy = tmp_path / "copy"
    copy.mkdir(exist_ok=True)
    shutil.copy(LATCH, copy / "ve_sehpl_x1.spice")
    for name in names:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "upset" / f"{name}.patch")], cwd=copy, check=True)
    return copy / "ve_sehpl_x1.spice"


def test_the_guard_gate_heals_a_flipped_loop(tmp_path):
    found, runs = seu.work(job(tmp_path, LATCH, 0, [case(("b1",))]))
    assert runs == 1 and found[0].kind() in ("held", "transient") and found[0].recovery is not None


def test_a_loop_closed_on_itself_stays_flipped_and_the_keeper_holds_m(tmp_path):
    found, runs = seu.work(job(tmp_path, patched(tmp_path, "loops_self_closed"), 0, [case(("b1",))]))
    assert runs == 1 and found[0].kind() == "latent" and "b1" in found[0].wrong and found[0].recovery is None


def test_without_the_keeper_the_static_current_takes_m(tmp_path):
    netlist = patched(tmp_path, "loops_self_closed", "keeper_removed")
    found, _ = seu.work(job(tmp_path, netlist, 0, [case(("b1",))]))
    assert found[0].static_loss and found[0].flipped


def test_a_pair_that_flips_only_together_is_counted(tmp_path):
    cases = [case(("c1",), stored=1), case(("c2",), stored=1), case(("c1", "c2"), stored=1)]
    found, runs = seu.work(job(tmp_path, LATCH, 1, cases))
    assert runs == 3
    assert [outcome.flipped for outcome in found] == [False, False, True]
    assert upset.pair_tally(found, [("c1", "c2")])["pair_flips"] == 1
    assert upset.pair_tally(found, [])["unlisted_pair_flips"] == 1


def pair_hit(tmp_path, netlist):
    """The pair c1 and m in hold with a stored 1, each pulled off its level, at the full charge on the schematic at tt."""
    found, _ = seu.work(job(tmp_path, netlist, 1, [upset.Case(("c1", "m"), (1, -1), 1, "hold")]) | {"folder": str(tmp_path / "pair")})
    return found[0]


def test_a_loop_inverter_at_half_width_flips_a_pair_that_the_drawn_cell_holds(tmp_path):
    assert not pair_hit(tmp_path, LATCH).flipped
    assert pair_hit(tmp_path, patched(tmp_path, "loop_one_pmos_half")).flipped


def least_pair_charge(tmp_path, netlist, case, ceiling, steps):
    """The least charge in coulomb at which case flips the cell in hold on the schematic at tt, by bisection up to ceiling."""
    work = job(tmp_path, netlist, case.stored, []) | {"folder": str(tmp_path / f"least_{netlist.parent.name}_{'_'.join(case.nets)}"),
                                                      "shape": (ceiling, SHAPE.rise, SHAPE.fall)}
    deck = seu.Deck(work)
    session = deck.open(work["folder"])
    try:
        fraction, _, _ = pair_charges.least([case], pair_charges.runner(deck, work), steps=steps)
    finally:
        session.close()
    return fraction * ceiling


@pytest.mark.xfail(reason="the pair rows count pairs and not their charges, and c1 and m is a listed pair, so a loop inverter at "
                          "half width passes them; pair charges from the critical-charge search would show it", strict=False)
def test_the_pair_rows_catch_a_loop_inverter_at_half_width(tmp_path):
    netlist = patched(tmp_path, "loop_one_pmos_half")
    pair = upset.Case(("c1", "m"), (1, -1), 1, "hold")
    drawn, narrow = (least_pair_charge(tmp_path, path, pair, 200e-15, 6) * 1e15 for path in (LATCH, netlist))
    print(f"least charge of c1 and m in hold holding 1 at tt on the schematic: {drawn:.0f} fC drawn, {narrow:.0f} fC with MMPX1 at half width")
    _, listed, _, _ = seu.hardening(CELL)
    figures = upset.pair_tally([pair_hit(tmp_path, netlist)], listed)
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "vettedlatch.limits.toml").read_text())["spec"]}
    assert figures["pair_flips"] < limits["pair_sehpl_x1"]["min"] or figures["unlisted_pair_flips"] > limits["unlisted_pairs_sehpl_x1"]["max"]


def plain_deck(work, hits, stop, title):
    """The job's netlist, drive and pulse as a deck for the ngspice program, with hits given as (net, sense, charge) at the hold time."""
    cell = cells.load(CELL)
    vdd, stored, hit = work["vdd"], work["stored"], work["times"]["hold"]
    ohms, farads = (value * 100 / 4 for value in work["rc"])
    wire = ["w0", "w1", "w2", "w3", "D"]
    return [
        f"* {title}",
        f".include {work['header']}",
        f".include {work['netlist']}",
        f".option {seu.OPTIONS}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vdin din 0 {vdd * (1 - stored)}",
        "xdrive w0 din VDD VSS sg13g2_inv_1",
        *(f"rwire{index} {wire[index - 1]} {wire[index]} {ohms}" for index in range(1, 5)),
        *(f"cwire{index} {wire[index]} 0 {farads * (0.5 if index in (0, 4) else 1)}" for index in range(5)),
        *(f"v{pin.lower()} {pin} 0 pwl({' '.join(f'{time} {volts}' for time, volts in work['replay']['points'][pin])})" for pin in ("CLK", "CLKB")),
        "xdut D CLK CLKB Q_N VDD VSS ve_sehpl_x1",
        "cload Q_N 0 5f",
        *(f"ihit{index} xdut.{net} 0 exp(0 {sense * charge / (SHAPE.fall - SHAPE.rise)} {hit} {SHAPE.rise} {hit} {SHAPE.fall})"
          for index, (net, sense, charge) in enumerate(hits)),
        ".ic " + " ".join(f"v(xdut.{node})={vdd * ((1 - stored) ^ (node in cell.inverted))}" for node in cell.storage),
        ".control",
        *(f"pre_osdi {model}" for model in seu.osdi()),
        f"tran 1p {stop} 0 5p",
    ]


def recovery_by_ngspice(tmp_path, work, net):
    """Recovery after the hit on net in hold, from the ngspice program and its .meas lines on the job's netlist, drive and hit."""
    cell = cells.load(CELL)
    vdd, stored, hit = work["vdd"], work["stored"], work["times"]["hold"]
    read = hit + upset.READ_AFTER
    nodes = {cell.timing.output.lower(): stored ^ cell.timing.output_inverted}
    nodes |= {f"xdut.{node}": stored ^ (node in cell.inverted) for node in cell.storage}
    lines = plain_deck(work, [(net, 1, SHAPE.charge)], read, "recovery after one hit")
    for index, (node, level) in enumerate(nodes.items()):
        edge, sense, extreme = (0.9 * vdd, "rise", "min") if level else (0.1 * vdd, "fall", "max")
        lines += [f"meas tran back{index} when v({node})={edge} {sense}=last td={hit}",
                  f"meas tran extreme{index} {extreme} v({node}) from={hit} to={read}"]
    lines += [".endc", ".end"]
    found, log = plain_ngspice.run(tmp_path, lines)

    # the last return of every node that left its band
    last = hit
    for index, (node, level) in enumerate(nodes.items()):
        assert f"extreme{index}" in found, log
        extreme = found[f"extreme{index}"]
        if (extreme < 0.9 * vdd) if level else (extreme > 0.1 * vdd):
            assert f"back{index}" in found, f"{node} left its band and did not come back\n{log}"
            last = max(last, found[f"back{index}"])
    return last - hit


# m lies outside both loops and drives Q_N through mb, so the hit glitches the output and heals whichever loops are drawn.
def test_the_recovery_agrees_with_a_second_simulation(tmp_path):
    work = job(tmp_path, LATCH, 0, [case(("m",))])
    found, _ = seu.work(work)
    assert found[0].kind() in ("held", "transient") and found[0].recovery is not None
    second = recovery_by_ngspice(tmp_path, work, "m")
    print(f"recovery after a hit on m in hold at tt: {found[0].recovery * 1e12:.0f} ps in the bench, {second * 1e12:.0f} ps in ngspice")
    assert second > 0
    assert found[0].recovery == pytest.approx(second, rel=0.1)


def output_by_ngspice(tmp_path, work, hits):
    """Q_N at the read after hits in hold, from the ngspice program and a .meas line on the job's netlist, drive and pulse."""
    read = work["times"]["hold"] + upset.READ_AFTER
    lines = plain_deck(work, hits, read, "pair hit") + [f"meas tran output find v(q_n) at={read}", ".endc", ".end"]
    folder = tmp_path / f"plain_{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    return plain_ngspice.measures(folder, lines, ["output"])["output"]


# c1 and c2 pulled down together with a stored 1 flip both loops at once, so the guard gates have nothing to restore.
def test_the_least_pair_charge_agrees_with_a_second_simulation(tmp_path):
    work = job(tmp_path, LATCH, 1, [])
    least = least_pair_charge(tmp_path, LATCH, upset.Case(("c1", "c2"), (1, 1), 1, "hold"), SHAPE.charge, 5)
    above = output_by_ngspice(tmp_path, work, [("c1", 1, least * 1.1), ("c2", 1, least * 1.1)])
    below = output_by_ngspice(tmp_path, work, [("c1", 1, least * 0.8), ("c2", 1, least * 0.8)])
    print(f"least charge of c1 and c2 in hold holding 1 at tt: {least * 1e15:.1f} fC; Q_N in ngspice at the read "
          f"{above:.2f} V at 1.1 times it and {below:.2f} V at 0.8 times it")
    assert above > work["vdd"] / 2 > below


def environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit()}/models/cornerMOSlv.lib mos_tt\n")
    return dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                SIGNOFF_QHIT_FC="100", SIGNOFF_TAU_RISE_PS="5", SIGNOFF_TAU_FALL_PS="50", SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))


def run_bench(tmp_path, netlist):
    return subprocess.run([sys.executable, "-m", "benches.seu", "ve_sehpl_x1"], cwd=ROOT, env=environment(tmp_path, netlist),
                          capture_output=True, text=True, timeout=300)


def test_the_bench_fails_without_a_netlist(tmp_path):
    result = run_bench(tmp_path, tmp_path / "none.spice")
    assert result.returncode == 1 and "no file" in result.stderr and " = " not in result.stdout


def test_the_bench_fails_on_a_netlist_that_ngspice_refuses(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "extracted" / "ve_pulsegen_x1.spice").read_text() + LATCH.read_text().replace("sg13_lv_nmos", "sg13_nokit_nmos"))
    (tmp_path / "run").mkdir()
    result = run_bench(tmp_path, netlist)
    assert result.returncode == 1 and "upset bench failed" in result.stderr and " = " not in result.stdout


def keeper_current(netlist, corner_name, stored):
    """Steady current at which m crosses mid-rail with loop 1 flipped, from a 20 ns ramp to 60 uA.

    The guard gates would heal loop 1 and let the C-element drive m, so the
    netlist is the schematic with its loops closed on themselves, which leaves
    m to the keeper alone.
    """
    corner = cells.corners()[corner_name]
    cell = cells.load(CELL)
    held = levels_with_loop_one_flipped(cell, stored)
    keeper = held["m"]
    lines = [f".lib {kit()}/models/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp}", f".include {netlist}",
             f".option {seu.OPTIONS}", f"vvdd VDD 0 {corner.vdd}", "vvss VSS 0 0", f"vd D 0 {corner.vdd * stored}", "vclk CLK 0 0",
             f"vclkb CLKB 0 {corner.vdd}", "xdut D CLK CLKB Q_N VDD VSS ve_sehpl_x1",
             f"iramp xdut.m 0 pwl(0 0 20n {60e-6 if keeper else -60e-6})",
             ".ic " + " ".join(f"v(xdut.{node})={corner.vdd * level}" for node, level in held.items()), ".end"]
    return lines, corner, keeper


def levels_with_loop_one_flipped(cell, stored):
    held = {node: stored ^ (node in cell.inverted) for node in cell.storage}
    held["b1"], held["c1"] = 1 - held["b1"], 1 - held["c1"]
    return held


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("stored", [0, 1])
def test_the_keeper_holds_m_well_past_the_static_current(tmp_path, corner_name, stored):
    lines, corner, keeper = keeper_current(patched(tmp_path, "loops_self_closed"), corner_name, stored)
    session = Session("* keeper strength\n" + "\n".join(lines) + "\n", tmp_path, seu.osdi())
    waves = session.transient(20e-9, 20e-12, ["xdut.m", "xdut.c1", "xdut.c2"])
    session.close()
    assert (waves.at("xdut.c1", 1e-9) > corner.vdd / 2) != (waves.at("xdut.c2", 1e-9) > corner.vdd / 2)
    crossing = waves.crossing("xdut.m", corner.vdd / 2, not keeper, 0)
    amps = crossing / 20e-9 * 60e-6
    print(f"keeper of m holding {keeper} at {corner_name}: {amps * 1e6:.1f} uA")
    assert amps > 3 * seu.STATIC_AMPS


def held_job(tmp_path, netlist, corner_name, held, stored):
    corner = cells.corners()[corner_name]
    header = tmp_path / f"header_{corner_name}.spice"
    header.write_text(f".lib {kit()}/models/cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp}\n")
    return {"cell": str(CELL), "netlist": str(netlist), "header": str(header), "vdd": corner.vdd, "keeper": "m", "held": held,
            "stored": stored, "folder": str(tmp_path / f"held_{corner_name}_{held}_{stored}")}


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("held", ["c1", "c2"])
@pytest.mark.parametrize("stored", [0, 1])
def test_the_keeper_holds_m_with_either_loop_held_wrong(tmp_path, corner_name, held, stored):
    found, runs = seu.held(held_job(tmp_path, LATCH, corner_name, held, stored))
    print(f"keeper of m at {corner_name} with {held} held wrong, holding {stored}: {found[0]['held_ua']:.1f} uA")
    assert runs == seu.HELD_RUNS and not found[0]["loss"]
    assert found[0]["held_ua"] > seu.STATIC_AMPS * 1e6


# with the keeper's NMOS gone a low m floats, so the static current takes it
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_the_static_check_with_a_loop_held_wrong_catches_the_keeper_without_its_nmos(tmp_path, corner_name):
    netlist = patched(tmp_path, "keeper_nmos_removed")
    kept = {}
    for stored in (0, 1):
        work = held_job(tmp_path, netlist, corner_name, "c1", stored)
        deck = seu.Held(work)
        session = deck.open(work["folder"])
        try:
            kept[stored] = deck.push(seu.STATIC_AMPS, seu.STATIC_TIME)
        finally:
            session.close()
        assert session.runs == 1
    assert kept == {0: True, 1: False}


def keeper_by_ngspice(tmp_path, work, amps):
    """Q_N and m at the end of a steady current of amps out of m with c1 held high and a stored 0, from the ngspice program."""
    corner = cells.corners()["tt"]
    stop = seu.HELD_START + seu.STATIC_RAMP + seu.HELD_WINDOW
    cell = cells.load(CELL)
    held = {node: 0 ^ (node in cell.inverted) for node in cell.storage}
    lines = [
        "* keeper under a steady current",
        f".include {work['header']}",
        f".include {work['netlist']}",
        f".option {seu.OPTIONS}",
        f"vvdd VDD 0 {corner.vdd}",
        "vvss VSS 0 0",
        "vd D 0 0",
        "vclk CLK 0 0",
        f"vclkb CLKB 0 {corner.vdd}",
        "xdut D CLK CLKB Q_N VDD VSS ve_sehpl_x1",
        "cload Q_N 0 5f",
        f"vheld xdut.c1 0 {corner.vdd}",
        f"istatic xdut.m 0 pwl(0 0 {seu.HELD_START} 0 {seu.HELD_START + seu.STATIC_RAMP} {amps} {stop} {amps})",
        ".ic " + " ".join(f"v(xdut.{node})={corner.vdd * level}" for node, level in held.items() if node != "c1"),
        ".control",
        *(f"pre_osdi {model}" for model in seu.osdi()),
        f"tran 5p {stop} 0 20p",
        f"meas tran keeper find v(xdut.m) at={stop - 20e-12}",
        f"meas tran output find v(q_n) at={stop - 20e-12}",
        ".endc",
        ".end",
    ]
    folder = tmp_path / f"keeper_{amps * 1e9:.0f}"
    folder.mkdir()
    return plain_ngspice.measures(folder, lines, ["keeper", "output"])


# with a stored 0 m is high, so the current draws it down
def test_the_held_keeper_current_agrees_with_a_second_simulation(tmp_path):
    work = held_job(tmp_path, LATCH, "tt", "c1", 0)
    found, _ = seu.held(work)
    amps = found[0]["held_ua"] * 1e-6
    holding, losing = keeper_by_ngspice(tmp_path, work, 0.9 * amps), keeper_by_ngspice(tmp_path, work, 1.1 * amps)
    print(f"keeper of m at tt with c1 held wrong, holding 0: {amps * 1e6:.2f} uA; in ngspice m ends at {holding['keeper']:.2f} V "
          f"under 0.9 times it and {losing['keeper']:.2f} V under 1.1 times it")
    vdd = cells.corners()["tt"].vdd
    assert holding["keeper"] > vdd / 2 > losing["keeper"]
    assert holding["output"] > vdd / 2 > losing["output"]


def test_a_keeper_that_holds_the_ceiling_is_undecided(tmp_path, monkeypatch):
    monkeypatch.setattr(seu, "CEILING_AMPS", 1e-6)
    with pytest.raises(seu.UpsetBenchError, match="undecided"):
        seu.held(held_job(tmp_path, LATCH, "tt", "c1", 0))


def test_the_ladder_stage_is_refused_before_it_runs_past_the_budget():
    calls = []

    def run(cases, stage):
        calls.append(stage)
        return [upset.Outcome(each, False, False, each.nets == ("b1",), False) for each in cases], len(cases)

    first = [case(("b1",)), case(("c1",))]
    outcomes, runs = upset.staged(first, 594, run)
    assert runs == 600 and calls == ["full", "ladder"] and len(outcomes) == 6
    calls.clear()
    with pytest.raises(upset.UpsetError, match="601"):
        upset.staged(first, 595, run)
    assert calls == ["full"]
