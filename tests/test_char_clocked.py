import pytest

from vettedlatch.char.clocked import latest_arrival
from vettedlatch.char.run import CharacterisationError


def rows(verdicts):
    return [{"arrival": index * 5e-12, "written_1": verdict} for index, verdict in enumerate(verdicts)]


@pytest.mark.parametrize("order", [1, -1])
def test_latest_arrival_is_the_end_of_the_writing_head_in_either_row_order(order):
    found = rows([True, True, True, False, False])[::order]
    assert latest_arrival(found, 1) == pytest.approx(10e-12)


def test_a_lone_write_after_a_failure_is_not_the_latest_arrival():
    assert latest_arrival(rows([True, True, False, True, False]), 1) == pytest.approx(5e-12)


@pytest.mark.parametrize("verdicts", [[False, True, False], [True, True, True]])
def test_a_sweep_that_brackets_no_setup_fails(verdicts):
    with pytest.raises(CharacterisationError):
        latest_arrival(rows(verdicts), 1)


def test_a_row_without_a_verdict_fails():
    found = rows([True, False])
    del found[1]["written_1"]
    with pytest.raises(CharacterisationError, match="lacks"):
        latest_arrival(found, 1)
