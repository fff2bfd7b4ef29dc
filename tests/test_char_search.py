import pytest

from vettedlatch.char.search import SearchError, drive, latest_passing, least_passing, least_passing_from

RESOLUTION = 2e-12


def run(boundary, guess=0.0, spread=10e-12, lowest=-1e-9, highest=1e-9):
    results, calls = drive({"only": least_passing(guess, spread, RESOLUTION, lowest, highest)}, lambda asked: {key: value >= boundary for key, value in asked.items()})
    return results["only"], calls


@pytest.mark.parametrize("boundary", [-3.7e-10, -1.234e-11, 0.0, 4.5e-12, 6.1e-10])
def test_result_passes_and_lies_within_resolution(boundary):
    found, _ = run(boundary)
    assert boundary <= found <= boundary + RESOLUTION


def test_boundary_just_inside_the_window_is_found():
    found, _ = run(1e-9 - 1e-12)
    assert 1e-9 - 1e-12 <= found <= 1e-9
    found, _ = run(-1e-9 + 1e-12)
    assert -1e-9 + 1e-12 <= found <= -1e-9 + 1e-12 + RESOLUTION


def test_boundary_just_above_the_window_is_undecided():
    with pytest.raises(SearchError, match="nothing passes"):
        run(1e-9 + 1e-12)


def test_boundary_just_below_the_window_is_undecided():
    with pytest.raises(SearchError, match="everything passes"):
        run(-1e-9 - 1e-12)


def test_seed_near_the_boundary_saves_probes():
    _, far = run(3e-10, guess=0.0)
    _, near = run(3e-10, guess=3.05e-10)
    assert near < far


def test_searches_in_lockstep_keep_their_own_results():
    searches = {"early": least_passing(0.0, 10e-12, RESOLUTION, -1e-9, 1e-9), "late": least_passing(0.0, 10e-12, RESOLUTION, -1e-9, 1e-9)}
    boundaries = {"early": -5e-11, "late": 2e-10}
    results, calls = drive(searches, lambda asked: {key: value >= boundaries[key] for key, value in asked.items()})
    for key, boundary in boundaries.items():
        assert boundary <= results[key] <= boundary + RESOLUTION
    alone = [run(boundary)[1] for boundary in boundaries.values()]
    assert calls == max(alone)


def test_a_probe_that_drops_a_verdict_fails():
    with pytest.raises(SearchError, match="no verdict"):
        drive({"only": least_passing(0.0, 10e-12, RESOLUTION, -1e-9, 1e-9)}, lambda asked: {})


def test_guess_outside_the_window_is_refused():
    with pytest.raises(SearchError):
        run(0.0, guess=2e-9)


def floor_run(search, boundary):
    return drive({"only": search}, lambda asked: {key: value >= boundary for key, value in asked.items()})[0]["only"]


@pytest.mark.parametrize("boundary", [10e-12, 10.5e-12, 37e-12, 200e-12])
def test_search_from_the_floor_returns_the_floor_or_a_passing_value_within_resolution(boundary):
    found = floor_run(least_passing_from(10e-12, 30e-12, 20e-12, RESOLUTION, 3e-9), boundary)
    if boundary <= 10e-12:
        assert found == 10e-12
    else:
        assert boundary <= found <= boundary + 2e-12


def test_search_from_the_floor_with_nothing_passing_is_undecided():
    with pytest.raises(SearchError, match="nothing passes"):
        floor_run(least_passing_from(10e-12, 30e-12, 20e-12, RESOLUTION, 1e-9), 1.1e-9)


@pytest.mark.parametrize("passing, failing", [(100e-12, 900e-12), (900e-12, 100e-12)])
def test_bracket_search_returns_the_passing_end_within_resolution_from_either_side(passing, failing):
    boundary = 432.7e-12
    rising = passing < failing
    results, calls = drive({"only": latest_passing(passing, failing, 0.5e-12)},
                           lambda asked: {key: (value <= boundary) == rising for key, value in asked.items()})
    found = results["only"]
    assert ((found <= boundary) if rising else (found > boundary)) and abs(found - boundary) <= 0.5e-12
    assert calls == 11


@pytest.mark.parametrize("passing, failing, resolution", [(1e-10, 1e-10, 1e-12), (1e-10, 2e-10, 0.0)])
def test_bracket_search_without_a_bracket_is_refused(passing, failing, resolution):
    with pytest.raises(SearchError):
        next(latest_passing(passing, failing, resolution))
