import pytest

from vettedlatch.char.bench import BenchError
from vettedlatch.char.clocked import latest_arrival, latest_writes
from vettedlatch.char.run import CharacterisationError


def rows(verdicts, delays=None):
    """Rows of a sweep 5 ps apart. A write takes 400 ps from D unless delays gives its own."""
    delays = delays or [400e-12] * len(verdicts)
    return [{"arrival": index * 5e-12, "written_1": verdict, "delay_1": delay if verdict else None}
            for index, (verdict, delay) in enumerate(zip(verdicts, delays))]


@pytest.mark.parametrize("order", [1, -1])
def test_latest_arrival_is_the_end_of_the_writing_head_in_either_row_order(order):
    found = rows([True] * 6 + [False, False])[::order]
    assert latest_arrival(found, 1) == (pytest.approx(25e-12), pytest.approx(400e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_latest_arrival_ends_where_the_delay_pushes_out_in_either_row_order(order):
    found = rows([True] * 8 + [False], [600e-12, 500e-12] + [400e-12] * 4 + [439e-12, 441e-12, None])[::order]
    assert latest_arrival(found, 1)[0] == pytest.approx(30e-12)


def test_a_lone_write_after_a_failure_is_not_the_latest_arrival():
    assert latest_arrival(rows([True] * 5 + [False, True, False]), 1)[0] == pytest.approx(20e-12)


@pytest.mark.parametrize("verdicts", [[False] + [True] * 5 + [False], [True] * 6])
def test_a_sweep_that_brackets_no_setup_fails(verdicts):
    with pytest.raises(CharacterisationError):
        latest_arrival(rows(verdicts), 1)


def test_a_row_without_a_verdict_fails():
    found = rows([True, False])
    del found[1]["written_1"]
    with pytest.raises(CharacterisationError, match="lacks"):
        latest_arrival(found, 1)


class StubPair:
    """A pair whose write of each value passes up to its own latest arrival, with a D to output delay that dips to
    flat in the pulse and rises towards the closing edge."""

    def __init__(self, latest, flat=500e-12, opening=250e-12, closing=800e-12, early=True):
        self.latest, self.flat, self.opening, self.closing, self.early = latest, flat, opening, closing, early
        self.latch = type("Latch", (), {"name": "ve_stub_x1"})
        self.calls = 0

    def writes(self, arrivals, slew, rising):
        self.calls += 1
        found = {}
        for value, arrival in arrivals.items():
            written = arrival <= self.latest[value] + 20e-12 and (self.early or arrival > 0)
            delay = self.flat + max(0.0, self.opening - arrival) + max(0.0, arrival - self.latest[value]) * 5
            found[value] = {"written": written, "delay": delay if written else None, "opening": self.opening, "closing": self.closing}
        return found


@pytest.mark.parametrize("latest", [{1: 420e-12, 0: 433e-12}, {1: 433e-12, 0: 420e-12}])
def test_latest_writes_finds_each_value_within_resolution_in_either_order(latest):
    pair = StubPair(latest)
    found = latest_writes(pair, 18.6e-12, True)
    for value, arrival in latest.items():
        limit = arrival + 0.1 * pair.flat / 5
        assert found["latest"][value] <= limit < found["latest"][value] + 1e-12
        assert found["flat"][value] == pytest.approx(pair.flat)
    assert found["runs"] == pair.calls


def test_latest_writes_that_pass_up_to_the_closing_edge_fail():
    with pytest.raises(BenchError, match="brackets nothing"):
        latest_writes(StubPair({1: 900e-12, 0: 420e-12}), 18.6e-12, True)


def test_latest_writes_without_an_early_write_fail():
    with pytest.raises(BenchError, match="does not write"):
        latest_writes(StubPair({1: 420e-12, 0: 420e-12}, early=False), 18.6e-12, True)
