import math
from types import SimpleNamespace

import numpy
import pytest

from vettedlatch.char.bench import BenchError
from vettedlatch.char.criteria import CriterionError, covers_recovery, crossed, flat_delay, full_width, latest_arrival, moved, pushed_out, reaches_rail
from vettedlatch.char.latch import Latch
from vettedlatch.char.trial import ramp
from vettedlatch.char.waves import MeasureError, Waves

VDD = 1.2
REFERENCE = 500e-12


def test_a_push_out_just_under_the_bar_passes_and_just_over_it_fails():
    assert not pushed_out(1.099 * REFERENCE, REFERENCE)
    assert pushed_out(1.101 * REFERENCE, REFERENCE)


@pytest.mark.parametrize("delay, reference", [(None, REFERENCE), (REFERENCE, math.nan), (REFERENCE, 0.0), ("500", REFERENCE)])
def test_a_garbled_delay_or_reference_fails(delay, reference):
    with pytest.raises(CriterionError):
        pushed_out(delay, reference)


def sweep(delays, first=0.0, step=5e-12):
    """Points (arrival, written, delay), written wherever a delay is given."""
    return [(first + index * step, delay is not None, delay) for index, delay in enumerate(delays)]


FLAT = [500e-12] * 5


def test_latest_arrival_is_the_last_write_within_the_push_out():
    points = sweep(FLAT + [520e-12, 549e-12, 551e-12, 600e-12, None])
    assert latest_arrival(points) == (pytest.approx(30e-12), pytest.approx(500e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_latest_arrival_is_taken_with_the_rows_in_either_order(order):
    points = sweep([700e-12, 600e-12] + FLAT + [540e-12, 560e-12, None])[::order]
    assert latest_arrival(points)[0] == pytest.approx(35e-12)


def test_a_write_that_comes_back_after_a_push_out_is_not_the_latest():
    points = sweep(FLAT + [551e-12, 500e-12, None])
    assert latest_arrival(points)[0] == pytest.approx(20e-12)


def test_a_missed_write_before_the_flat_part_fails():
    points = sweep([600e-12, None] + FLAT + [None])
    with pytest.raises(CriterionError, match="before its flat part"):
        latest_arrival(points)


def test_a_sweep_with_no_flat_part_fails():
    points = sweep([600e-12, 580e-12, 560e-12, 540e-12, 520e-12, 500e-12, 600e-12, None])
    with pytest.raises(CriterionError, match="no flat part"):
        latest_arrival(points)


def test_a_lone_dip_below_the_flat_part_is_no_flat_part():
    with pytest.raises(CriterionError, match="no flat part"):
        flat_delay(sweep(FLAT[:2] + [480e-12] + FLAT[:2]))


def test_a_sweep_that_passes_at_its_latest_arrival_brackets_nothing():
    with pytest.raises(CriterionError, match="brackets nothing"):
        latest_arrival(sweep(FLAT + [510e-12]))


@pytest.mark.parametrize("points", [[], [(0.0, "yes", 500e-12)], sweep(FLAT[:4]) + [(20e-12, True, None)], sweep(FLAT[:4]) + [(20e-12, True, math.inf)]])
def test_an_empty_or_garbled_sweep_fails(points):
    with pytest.raises(CriterionError):
        latest_arrival(points)


@pytest.mark.parametrize("high", [True, False])
def test_a_pulse_short_of_the_rail_is_refused(high):
    def peak(share):
        level = share if high else 1 - share
        return [(0.0, VDD * (0 if high else 1)), (1e-10, VDD * level), (2e-10, VDD * (0 if high else 1))]

    assert not reaches_rail(peak(0.94), high, VDD)
    assert reaches_rail(peak(0.96), high, VDD)


def test_a_garbled_pulse_fails():
    with pytest.raises(CriterionError):
        reaches_rail([], True, VDD)
    with pytest.raises(CriterionError):
        reaches_rail([(0.0, 0.0), (1e-10, math.nan)], True, VDD)


def latch():
    """A latch with no simulator, enough to build its pulses."""
    found = Latch.__new__(Latch)
    found.bench = SimpleNamespace(vdd=VDD, settle=lambda load: 0.6e-9)
    found.light = 1e-15
    found.data, found.enable, found.complement = "D", "CLK", "CLKB"
    found.clock = [found.enable, found.complement]
    found.check = 1e-9
    return found


@pytest.mark.parametrize("share, refused", [(0.94, True), (0.96, False)])
def test_a_pulse_of_overlapping_edges_is_refused_short_of_the_rail(share, refused):
    slew = 0.3294e-9
    built = latch()
    trial = built.start(0, 0)
    if refused:
        with pytest.raises(BenchError, match="short of the rail"):
            built.pulse(trial, 0.1e-9, 1, share * ramp(slew), slew)
    else:
        built.pulse(trial, 0.1e-9, 1, share * ramp(slew), slew)


@pytest.mark.parametrize("slew", [18.6e-12, 148.4e-12, 174e-12, 329.4e-12, 2.5074e-9])
@pytest.mark.parametrize("start", [0.1e-9, 0.1e-9 + 3e-16, 1.7e-9 + 7e-16])
def test_the_least_full_width_reaches_the_rail_with_source_times_in_femtoseconds(slew, start):
    for value in (1, 0):
        built = latch()
        built.pulse(built.start(0, 0), start, value, full_width(ramp(slew)), slew)


def waves(first, second):
    time = numpy.linspace(0, 1e-9, 11)
    bump = numpy.where(time == 5e-10, 1.0, 0.0)
    return Waves(time, {"a": VDD * (1 - first * bump), "b": second * VDD * bump})


@pytest.mark.parametrize("first, second, expected", [(0.101, 0.099, ["a"]), (0.099, 0.101, ["b"]), (0.099, 0.099, [])])
def test_movement_just_past_the_bar_is_found_on_either_node(first, second, expected):
    assert moved(waves(first, second), ["a", "b"], 0.0, 1e-9, VDD) == expected
    assert moved(waves(first, second), ["b", "a"], 0.0, 1e-9, VDD) == expected[::-1]


def test_movement_before_the_start_is_not_counted():
    assert moved(waves(0.5, 0.5), ["a", "b"], 6e-10, 1e-9, VDD) == []


def test_a_missing_or_garbled_wave_fails():
    with pytest.raises(MeasureError, match="no vector"):
        moved(waves(0.0, 0.0), ["a", "c"], 0.0, 1e-9, VDD)
    with pytest.raises(MeasureError, match="not finite"):
        Waves([0.0, 1e-9], {"a": [0.0, math.nan]})


@pytest.mark.parametrize("first, second, expected", [(0.51, 0.49, ["a"]), (0.49, 0.51, ["b"]), (0.49, 0.49, [])])
def test_a_crossing_of_mid_rail_is_found_on_either_node(first, second, expected):
    assert crossed(waves(first, second), ["a", "b"], 0.0, 1e-9, VDD) == expected
    assert crossed(waves(first, second), ["b", "a"], 0.0, 1e-9, VDD) == expected[::-1]


def test_a_node_at_mid_rail_at_the_start_has_no_side():
    with pytest.raises(CriterionError, match="no side"):
        crossed(waves(0.5, 0.5), ["a"], 5e-10, 1e-9, VDD)


def test_a_missing_or_garbled_wave_fails_the_crossing():
    with pytest.raises(MeasureError, match="no vector"):
        crossed(waves(0.0, 0.0), ["a", "c"], 0.0, 1e-9, VDD)


@pytest.mark.parametrize("settle, refused", [(1.470e-9, True), (1.472e-9, False)])
def test_a_settling_time_short_of_the_slowest_recovery_is_refused(settle, refused):
    recovery = {"tt": 1.001e-9, "ss": 1.471e-9}
    for ordered in (recovery, dict(reversed(recovery.items()))):
        if refused:
            with pytest.raises(CriterionError, match="shorter than the slowest recovery of 1.471 ns that the upset bench measures at ss"):
                covers_recovery(settle, ordered)
        else:
            covers_recovery(settle, ordered)
