from types import SimpleNamespace

import numpy
import pytest

from vettedlatch.char.bench import BenchError, settled
from vettedlatch.char.criteria import full_width, moved
from vettedlatch.char.latch import RESOLUTION, Latch, Mark
from vettedlatch.char.trial import ramp
from vettedlatch.char.waves import MeasureError, Waves


class Stub(Latch):
    """A latch whose races pass or fail at given boundaries, without a simulator."""

    def __init__(self, boundaries, slowest=0.3294e-9):
        self.boundaries = boundaries
        self.transients = 0
        self.slowest = slowest

    def pulser(self, value, width, clock_slew):
        return value, width

    def racer(self, key, gap, data_slew, clock_slew):
        return key, gap

    def probe(self, blocks, judge=None):
        self.transients += 1
        return {key: built[1] >= self.boundaries[key] for key, built in blocks}, None, None

    def ahead(self, data_slew, clock_slew):
        self.transients += 1
        return {1: 100e-12, 0: 110e-12}


@pytest.mark.parametrize("boundaries", [{1: 61e-12, 0: 44e-12}, {1: 44e-12, 0: 61e-12}])
def test_pulse_width_is_the_greater_of_both_writes_plus_a_step(boundaries):
    width, calls = Stub(boundaries).pulse_width(18.6e-12, 100e-12)
    assert 61e-12 + RESOLUTION <= width <= 61e-12 + 2 * RESOLUTION
    assert calls > 0


def test_constraints_hold_each_least_passing_value_plus_a_step():
    boundaries = {("setup", 1): 52e-12, ("setup", 0): 54e-12, ("hold", 1): -46e-12, ("hold", 0): -48e-12}
    stub = Stub(boundaries)
    values, ahead, calls = stub.constraints(18.6e-12, 18.6e-12, {})
    for key, boundary in boundaries.items():
        assert boundary + RESOLUTION <= values[key] <= boundary + 2 * RESOLUTION
    assert ahead == {1: 100e-12, 0: 110e-12}
    assert calls == stub.transients


def test_a_seed_from_the_neighbour_costs_fewer_transients():
    boundaries = {("setup", 1): 152e-12, ("setup", 0): 154e-12, ("hold", 1): -146e-12, ("hold", 0): -148e-12}
    _, _, cold = Stub(boundaries).constraints(0.5e-9, 18.6e-12, {})
    seeds = {key: value + 3e-12 for key, value in boundaries.items()}
    _, _, warm = Stub(boundaries).constraints(0.5e-9, 18.6e-12, seeds)
    assert warm < cold


@pytest.mark.parametrize("boundaries", [{1: 400e-12, 0: 300e-12}, {1: 300e-12, 0: 400e-12}])
def test_a_write_below_the_least_full_width_takes_that_width_and_no_step(boundaries):
    slew = 0.3294e-9
    width, calls = Stub(boundaries).pulse_width(slew, 100e-12)
    assert width == full_width(ramp(slew))
    assert calls == 1


@pytest.mark.parametrize("boundaries", [{1: 531e-12, 0: 300e-12}, {1: 300e-12, 0: 531e-12}])
def test_a_write_just_above_the_least_full_width_is_bisected(boundaries):
    width, _ = Stub(boundaries).pulse_width(0.3294e-9, 100e-12)
    assert 531e-12 + RESOLUTION <= width <= 531e-12 + 2 * RESOLUTION


@pytest.mark.parametrize("over", [10e-12, 2.9e-9])
def test_the_search_covers_the_full_width_of_the_slowest_clock_slew(over):
    """At a CLK slew of 2.5 ns the least full width is 3.96 ns, past the 3 ns that the search once stopped at."""
    slew = 2.5074e-9
    boundary = full_width(ramp(slew)) + over
    width, _ = Stub({1: boundary, 0: boundary - 5e-12}, slowest=slew).pulse_width(slew, 100e-12)
    assert boundary + RESOLUTION <= width <= boundary + 2 * RESOLUTION


VDD = 1.2


class Waved(Latch):
    """A latch whose transient is a given set of waves, judged by the characteriser's own code."""

    def __init__(self, waves, nodes=("xdut.b",)):
        self.waves = waves
        self.output = "q"
        self.light = 1e-15
        self.bench = SimpleNamespace(vdd=VDD, nodes=list(nodes), cell=SimpleNamespace(name="case", timing=SimpleNamespace(output_inverted=False)))
        self.bench.holds = lambda waves, time, stored: settled(waves, time, {"q": stored, **{node: stored for node in nodes}}, VDD)
        self.bench.moving = lambda waves, time: moved(waves, [name for name in waves.vectors if name.startswith("xdut.")], time - 0.2e-9, time, VDD, 0.01)

    def probe(self, blocks, judge=None):
        return Latch.probe(self, blocks, judge)

    def start(self, data, open_):
        return None


def rising_at(time, points=401, stop=2e-9):
    """Output and node b rising together at time, from 0 to VDD within 10 ps."""
    grid = numpy.linspace(0, stop, points)
    level = numpy.clip((grid - time) / 10e-12 + 0.5, 0, 1) * VDD
    return Waves(grid, {"q": level, "xdut.b": level})


def run_of(latch, waves):
    latch.bench.run = lambda trial, load, stop: waves
    return latch


@pytest.mark.parametrize("value, references, passes", [(1, {1: 100e-12, 0: 200e-12}, False), (1, {1: 200e-12, 0: 100e-12}, True)])
def test_a_setup_race_is_judged_against_the_delay_of_its_own_value(value, references, passes):
    waves = rising_at(0.65e-9)
    latch = run_of(Waved(waves), waves)
    mark = Mark(1.8e-9, value, 0.5e-9, 0.4e-9, 0)
    assert latch.judge(waves, ("setup", value), mark, references, 18.6e-12) is passes


HOLD = Mark(1.8e-9, 0, 0.9e-9, 0.8e-9, 0)


def held(output=0.0, nodes=None):
    """Waves of a latch holding 0, where each named node moves to a peak share of the swing at 1 ns and then settles at
    its end share by 1.5 ns, and the output peaks at the share given."""
    grid = numpy.linspace(0, 2e-9, 401)
    vectors = {"q": numpy.where(numpy.abs(grid - 1e-9) < 20e-12, output * VDD, 0.0)}
    for name, (peak, end) in (nodes or {"xdut.b": (0.0, 0.0)}).items():
        vectors[name] = VDD * numpy.interp(grid, [0, 0.95e-9, 1e-9, 1.5e-9, 2e-9], [0, 0, peak, end, end])
    return Waves(grid, vectors)


@pytest.mark.parametrize("peak, end, passes", [(0.45, 0.099, True), (0.55, 0.0, False), (0.45, 0.101, False)])
@pytest.mark.parametrize("first", [True, False])
def test_a_hold_race_refuses_a_node_that_crosses_mid_rail_or_ends_off_its_rail(peak, end, passes, first):
    """A kicked node that comes back has captured nothing, one that crosses mid-rail has left its loop on the way to
    flipping, and one that ends past 10% of its rail has not settled."""
    moving, still = ("xdut.b", (peak, end)), ("xdut.c", (0.0, 0.0))
    nodes = dict([moving, still] if first else [still, moving])
    waves = held(nodes=nodes)
    latch = run_of(Waved(waves, nodes=nodes), waves)
    assert latch.judge(waves, ("hold", 0), HOLD, {}, 18.6e-12) is passes


@pytest.mark.parametrize("output, passes", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("first", [True, False])
def test_a_hold_race_refuses_an_output_that_moves_past_the_bar(output, passes, first):
    nodes = {"xdut.b": (0.3, 0.0), "xdut.c": (0.2, 0.0)} if first else {"xdut.c": (0.2, 0.0), "xdut.b": (0.3, 0.0)}
    waves = held(output, nodes)
    latch = run_of(Waved(waves, nodes=nodes), waves)
    assert latch.judge(waves, ("hold", 0), HOLD, {}, 18.6e-12) is passes


@pytest.mark.parametrize("vectors", [{"q": numpy.zeros(401)}, {"q": numpy.zeros(401), "xdut.b": numpy.zeros(400)}])
def test_a_hold_race_with_a_missing_or_garbled_node_fails(vectors):
    grid = numpy.linspace(0, 2e-9, 401)
    with pytest.raises(MeasureError):
        waves = Waves(grid, vectors)
        Waved(waves).judge(waves, ("hold", 0), HOLD, {}, 18.6e-12)


def test_a_race_that_starts_before_the_latch_has_settled_fails():
    waves = rising_at(0.65e-9)
    latch = run_of(Waved(waves), waves)
    settled_start = Mark(1.8e-9, 1, 0.7e-9, 0.6e-9, 0)
    assert latch.probe([("setup", lambda trial, time: settled_start)])[0] == {"setup": True}
    early = settled_start._replace(start=0.65e-9)
    with pytest.raises(BenchError, match="had not settled"):
        latch.probe([("setup", lambda trial, time: early)])


@pytest.mark.parametrize("drift, moving", [(0.009, False), (0.011, True)])
def test_a_race_whose_floating_net_still_moves_at_its_start_fails(drift, moving):
    """An internal net that is no storage node, drifting by a share of the swing over the 200 ps before the start."""
    grid = numpy.linspace(0, 2e-9, 401)
    waves = Waves(grid, {"q": numpy.zeros(401), "xdut.b": numpy.zeros(401),
                         "xdut.f": VDD * (0.5 + numpy.interp(grid, [0.6e-9, 0.8e-9], [0.0, drift]))})
    latch = run_of(Waved(waves), waves)
    race = [("hold", lambda trial, time: Mark(1.8e-9, 0, 0.9e-9, 0.8e-9, 0))]
    if moving:
        with pytest.raises(BenchError, match="xdut.f still moved"):
            latch.probe(race)
    else:
        assert latch.probe(race)[0] == {"hold": True}
