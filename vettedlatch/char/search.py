class SearchError(Exception):
    pass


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
    passing = failing = None
    upper = min(guess + spread, highest)
    if (yield upper):
        passing = upper
    else:
        failing = upper
    step = spread
    while passing is None:
        if failing >= highest:
            raise SearchError(f"nothing passes up to {highest}")
        step *= 2
        probe = min(failing + step, highest)
        if (yield probe):
            passing = probe
        else:
            failing = probe
    step = spread
    while failing is None:
        probe = max(passing - step, lowest)
        if (yield probe):
            passing = probe
            if probe <= lowest:
                raise SearchError(f"everything passes down to {lowest}")
        else:
            failing = probe
        step *= 2
    while passing - failing > resolution:
        middle = (passing + failing) / 2
        if (yield middle):
            passing = middle
        else:
            failing = middle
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
