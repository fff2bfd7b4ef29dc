class SearchError(Exception):
    pass


def verdict(value, passing, failing):
    """Asks for one value and returns the bracket (passing, failing) with it in place."""
    if (yield value):
        return value, failing
    return passing, value


def least_passing(guess, spread, resolution, lowest, highest):
    """Generator of probes for the least value that passes, where every greater value passes too.

    It yields a value and is sent whether that value passed. It starts with a
    bracket of guess plus and minus spread, widens it by doubling until one end
    fails and the other passes, then halves it to the resolution and returns
    the passing end. A window with no failing value or no passing value is
    undecided and raises.
    """
    if not lowest <= guess <= highest or spread <= 0 or resolution <= 0:
        raise SearchError(f"bad search: guess {guess} spread {spread} in [{lowest}, {highest}]")
    passing, failing = yield from verdict(min(guess + spread, highest), None, None)
    step = spread
    while passing is None:
        if failing >= highest:
            raise SearchError(f"nothing passes up to {highest}")
        step *= 2
        passing, failing = yield from verdict(min(failing + step, highest), passing, failing)
    step = spread
    while failing is None:
        if passing <= lowest:
            raise SearchError(f"everything passes down to {lowest}")
        passing, failing = yield from verdict(max(passing - step, lowest), passing, failing)
        step *= 2
    return (yield from latest_passing(passing, failing, resolution))


def least_passing_from(lowest, guess, spread, resolution, highest):
    """Generator of probes for the least passing value at or above lowest, where every greater value passes too.

    It asks lowest first and returns it when it passes. Otherwise it searches
    above lowest as least_passing does, from the guess.
    """
    if not lowest <= guess <= highest or spread <= 0 or resolution <= 0:
        raise SearchError(f"bad search: guess {guess} spread {spread} in [{lowest}, {highest}]")
    if (yield lowest):
        return lowest
    return (yield from least_passing(guess, spread, resolution, lowest, highest))


def latest_passing(passing, failing, resolution):
    """Generator of probes between a passing and a failing value, which it does not ask, halving the bracket to the
    resolution and returning the passing end. Either end may be the greater."""
    if resolution <= 0 or passing == failing:
        raise SearchError(f"bad search: passing {passing} failing {failing} resolution {resolution}")
    while abs(passing - failing) > resolution:
        passing, failing = yield from verdict((passing + failing) / 2, passing, failing)
    return passing


def drive(searches, probe):
    """Runs several searches in lockstep. probe takes {key: value} and returns {key: passed}.

    Returns {key: result} and the number of calls to probe.
    """
    asked, results, calls = {}, {}, 0
    for key, search in searches.items():
        asked[key] = next(search)
    while asked:
        passed = probe(dict(asked))
        calls += 1
        for key in list(asked):
            if key not in passed:
                raise SearchError(f"the probe gave no verdict for {key}")
            try:
                asked[key] = searches[key].send(bool(passed[key]))
            except StopIteration as stop:
                results[key] = stop.value
                del asked[key]
    return results, calls
