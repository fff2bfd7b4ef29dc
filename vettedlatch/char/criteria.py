import math

import numpy

PUSH_OUT = 0.10
MOVEMENT = 0.10
RAIL = 0.05
FLAT = 0.01
FLAT_ROWS = 4
ROUNDING = 2e-15


class CriterionError(Exception):
    pass


def pushed_out(delay, reference, limit=PUSH_OUT):
    """Whether a delay is more than limit over its reference, the delay with the data well ahead."""
    for name, value in (("delay", delay), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CriterionError(f"the {name} {value!r} is not a finite number")
    if reference <= 0:
        raise CriterionError(f"the reference delay {reference * 1e12:.4g} ps is not positive")
    return delay > (1 + limit) * reference


def full_width(ramp, rail=RAIL):
    """Least 50% width of a pulse of two straight edges, each ramp long, that reaches within rail of the far rail.

    Two edges overlap below a width of one ramp, and the pulse then peaks at width / ramp of the swing. Source times are
    written to the femtosecond, which can lower that peak by a femtosecond over the ramp, so the width has two more.
    """
    return (1 - rail) * ramp + ROUNDING


def reaches_rail(points, high, vdd, rail=RAIL):
    """Whether a pulse of PWL points (time, volts) reaches within rail of VDD, or of 0 for a low pulse."""
    if not points:
        raise CriterionError("the pulse has no points")
    volts = [value for _, value in points]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in volts):
        raise CriterionError("the pulse holds a level that is not a finite number")
    slack = 1e-9 * vdd
    if high:
        return max(volts) >= (1 - rail) * vdd - slack
    return min(volts) <= rail * vdd + slack


def excursions(waves, names, start, stop, vdd):
    """Greatest move of each named vector from its level at start, before stop, as a share of the swing."""
    inside = (waves.time >= start) & (waves.time <= stop)
    found = {}
    for name in names:
        level = waves.at(name, start)
        found[name] = max(numpy.abs(waves[name][inside] - level).max(initial=0.0), abs(waves.at(name, stop) - level)) / vdd
    return found


def moved(waves, names, start, stop, vdd, limit=MOVEMENT):
    """The names of the vectors that move by more than limit of the swing from their level at start, before stop."""
    return [name for name, share in excursions(waves, names, start, stop, vdd).items() if share > limit]


def crossed(waves, names, start, stop, vdd):
    """The names of the vectors that cross mid-rail from the side they stand on at start, before stop."""
    inside = (waves.time >= start) & (waves.time <= stop)
    middle = vdd / 2
    found = []
    for name in names:
        level = waves.at(name, start)
        if abs(level - middle) < 1e-3 * vdd:
            raise CriterionError(f"{name} stands at mid-rail at {start:.4g} s, so it has no side to cross from")
        values = numpy.append(waves[name][inside], waves.at(name, stop))
        if (values.min() < middle) if level > middle else (values.max() > middle):
            found.append(name)
    return found


def covers_recovery(settle, recovery):
    """Refuses a settling time shorter than the slowest recovery that the upset bench measures at any corner."""
    for corner, slowest in recovery.items():
        if settle < slowest:
            raise CriterionError(f"the settling time of {settle * 1e9:.4g} ns is shorter than the slowest recovery of "
                                 f"{slowest * 1e9:.4g} ns that the upset bench measures at {corner}, so a loop still healing "
                                 "would be read as settled")


def flat_delay(points):
    """Least delay of a sweep's written points (arrival, written, delay), which FLAT_ROWS neighbouring rows must hold
    within FLAT of it, so that it is the delay with the data well ahead and not a lone dip."""
    ordered = sorted(points)
    delays = [delay for _, written, delay in ordered if written]
    if not delays:
        raise CriterionError("the sweep writes at no arrival")
    least = min(delays)
    run = longest = 0
    for _, written, delay in ordered:
        run = run + 1 if written and delay <= (1 + FLAT) * least else 0
        longest = max(longest, run)
    if longest < FLAT_ROWS:
        raise CriterionError(f"the sweep has no flat part: fewer than {FLAT_ROWS} neighbouring rows lie within "
                             f"{FLAT * 100:g}% of its least delay of {least * 1e12:.4g} ps")
    return least


def latest_arrival(points, limit=PUSH_OUT):
    """Latest arrival of a sweep's points (arrival, written, delay) that writes within the push-out of the flat delay.

    Every arrival before it writes, and every one from the flat delay's row up to it is within the push-out too.
    A sweep whose last arrival still passes brackets nothing and fails.
    """
    ordered = sorted(points)
    if not ordered:
        raise CriterionError("the sweep has no rows")
    for arrival, written, delay in ordered:
        if not isinstance(written, bool):
            raise CriterionError(f"the verdict at {arrival * 1e12:.4g} ps is not a yes or a no: {written!r}")
        if written and (not isinstance(delay, (int, float)) or not math.isfinite(delay)):
            raise CriterionError(f"the write at {arrival * 1e12:.4g} ps has no finite delay: {delay!r}")
    if not ordered[0][1]:
        raise CriterionError("the sweep does not write at its earliest arrival")
    reference = flat_delay(ordered)
    start = min(index for index, (_, written, delay) in enumerate(ordered) if written and delay == reference)
    if not all(written for _, written, _ in ordered[:start]):
        raise CriterionError("the sweep misses a write before its flat part")
    latest = ordered[start][0]
    for arrival, written, delay in ordered[start:]:
        if not written or pushed_out(delay, reference, limit):
            return latest, reference
        latest = arrival
    raise CriterionError("the sweep writes within the push-out at its latest arrival, so it brackets nothing")
