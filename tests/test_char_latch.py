import pytest

from vettedlatch.char.latch import RESOLUTION, Latch


class Stub(Latch):
    """A latch whose races pass or fail at given boundaries, without a simulator."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.transients = 0

    def pulser(self, value, width, clock_slew):
        return value, width

    def racer(self, key, gap, data_slew, clock_slew):
        return key, gap

    def probe(self, blocks):
        self.transients += 1
        return {key: built[1] >= self.boundaries[key] for key, built in blocks}, None, None


@pytest.mark.parametrize("boundaries", [{1: 61e-12, 0: 44e-12}, {1: 44e-12, 0: 61e-12}])
def test_pulse_width_is_the_greater_of_both_writes_plus_a_step(boundaries):
    width, calls = Stub(boundaries).pulse_width(18.6e-12, 100e-12)
    assert 61e-12 + RESOLUTION <= width <= 61e-12 + 2 * RESOLUTION
    assert calls > 0


def test_constraints_hold_each_least_passing_value_plus_a_step():
    boundaries = {("setup", 1): 52e-12, ("setup", 0): 54e-12, ("hold", 1): -46e-12, ("hold", 0): -48e-12}
    stub = Stub(boundaries)
    values, calls = stub.constraints(18.6e-12, 18.6e-12, {})
    for key, boundary in boundaries.items():
        assert boundary + RESOLUTION <= values[key] <= boundary + 2 * RESOLUTION
    assert calls == stub.transients


def test_a_seed_from_the_neighbour_costs_fewer_transients():
    boundaries = {("setup", 1): 152e-12, ("setup", 0): 154e-12, ("hold", 1): -146e-12, ("hold", 0): -148e-12}
    _, cold = Stub(boundaries).constraints(0.5e-9, 18.6e-12, {})
    seeds = {key: value + 3e-12 for key, value in boundaries.items()}
    _, warm = Stub(boundaries).constraints(0.5e-9, 18.6e-12, seeds)
    assert warm < cold
