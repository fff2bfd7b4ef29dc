import math

import numpy
import pytest

from vettedlatch.char.bench import BenchError, quiet_charge
from vettedlatch.char.trial import GUARD, Trial, ramp
from vettedlatch.char.waves import MeasureError, Waves

VDD = 1.2


def ramp_waves(start, stop, rising=True):
    time = numpy.linspace(0, 1e-9, 1001)
    share = numpy.interp(time, [start, stop], [0.0, 1.0])
    return Waves(time, {"q": VDD * (share if rising else 1 - share)})


def test_crossing_of_a_straight_edge():
    waves = ramp_waves(2e-10, 6e-10)
    assert waves.crossing("q", VDD / 2, True, 0) == pytest.approx(4e-10, abs=1e-15)
    falling = ramp_waves(2e-10, 6e-10, rising=False)
    assert falling.crossing("q", 0.2 * VDD, False, 0) == pytest.approx(5.2e-10, abs=1e-15)


def test_crossing_in_the_wrong_sense_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        ramp_waves(2e-10, 6e-10).crossing("q", VDD / 2, False, 0)


def test_crossing_outside_the_window_fails():
    with pytest.raises(MeasureError):
        ramp_waves(2e-10, 6e-10).crossing("q", VDD / 2, True, 0, 3.9e-10)


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector"):
        ramp_waves(2e-10, 6e-10).crossing("xdut.b", VDD / 2, True, 0)


def test_nan_fails():
    time = numpy.linspace(0, 1e-9, 11)
    values = numpy.zeros(11)
    values[4] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        Waves(time, {"q": values})


def test_charge_subtracts_the_standing_current():
    time = numpy.linspace(0, 1e-9, 1001)
    standing = 1e-6
    pulse = numpy.where((time > 2e-10) & (time < 4e-10), 1e-4, 0.0)
    waves = Waves(time, {"i": -(standing + pulse)})
    assert waves.charge("i", 0, 1e-9) == pytest.approx(1e-4 * 2e-10, rel=1e-2)


def test_charge_outside_the_run_fails():
    with pytest.raises(MeasureError):
        ramp_waves(2e-10, 6e-10).charge("q", 0, 2e-9)


def test_edge_is_centred_on_its_time_and_slew_is_the_middle_sixty_percent():
    trial = Trial({"D": 0})
    trial.edge("D", 1e-9, 60e-12)
    points = dict(trial.points("D", VDD, 3e-9))
    assert points[1e-9 - 50e-12] == pytest.approx(0)
    assert points[1e-9 + 50e-12] == pytest.approx(VDD)
    assert ramp(60e-12) == pytest.approx(100e-12)


def test_overlapping_edges_add_up_and_clip():
    trial = Trial({"CLK": 0})
    trial.edge("CLK", 1e-9, 300e-12)
    trial.edge("CLK", 1.1e-9, 300e-12)
    volts = [v for _, v in trial.points("CLK", VDD, 3e-9)]
    assert max(volts) < VDD and min(volts) >= 0
    assert volts[-1] == pytest.approx(0)


def test_edge_before_zero_fails():
    with pytest.raises(ValueError):
        Trial({"D": 0}).edge("D", 10e-12, 60e-12)


def quiet_trial():
    trial = Trial({"D": 0, "CLK": 1})
    trial.edge("CLK", 1e-9, 60e-12)
    trial.edge("D", 2e-9, 60e-12)
    return trial


def test_an_edge_window_ends_a_guard_before_the_next_edge_starts():
    trial = quiet_trial()
    assert trial.quiet_end(1e-9 - 50e-12, 5e-9) == pytest.approx(2e-9 - 50e-12 - GUARD)
    assert trial.quiet_end(2e-9 - 50e-12, 5e-9) == 5e-9


@pytest.mark.parametrize("stop, refused", [(2e-9 - 50e-12 - GUARD, False), (2e-9 - 50e-12 - GUARD + 1e-13, True)])
def test_an_energy_window_that_runs_into_the_next_edge_is_refused(stop, refused):
    trial = quiet_trial()
    time = numpy.linspace(0, 5e-9, 5001)
    waves = Waves(time, {"vvdd#branch": -1e-6 * numpy.ones_like(time)})
    if refused:
        with pytest.raises(BenchError, match="runs into the edge of D"):
            quiet_charge(waves, trial, "VDD", 1e-9 - 50e-12, stop, "case")
    else:
        assert quiet_charge(waves, trial, "VDD", 1e-9 - 50e-12, stop, "case") == pytest.approx(0.0, abs=1e-22)


def test_source_times_are_femtoseconds_and_never_repeat():
    trial = Trial({"CLK": 0})
    trial.edge("CLK", 1e-9, 60e-12)
    trial.edge("CLK", 1e-9 + 100e-12 + 2e-16, 60e-12)
    times = [time for time, _ in trial.points("CLK", VDD, 3e-9)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(abs(time * 1e15 - round(time * 1e15)) < 1e-6 for time in times)
