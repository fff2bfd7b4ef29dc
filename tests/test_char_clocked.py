import pytest

from vettedlatch.char.clocked import latest_arrival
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
