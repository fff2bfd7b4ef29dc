import numpy

SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
THRESHOLD = 0.5
GUARD = 10e-12


def ramp(slew):
    """Full length of a straight input edge whose 20 to 80% time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


class Trial:
    """Input edges from a start state. Each edge turns its pins over, crossing 50% at its time."""

    def __init__(self, levels):
        self.start = dict(levels)
        self.levels = dict(levels)
        self.edges = []

    def edge(self, pins, time, slew):
        if isinstance(pins, str):
            pins = [pins]
        for pin in pins:
            if pin not in self.levels:
                raise ValueError(f"no input {pin}")
            if time - ramp(slew) / 2 < 0:
                raise ValueError(f"the edge of {pin} at {time:.4g} s starts before zero")
            self.levels[pin] = 1 - self.levels[pin]
            self.edges.append((pin, time, slew, self.levels[pin]))
        return time

    def following(self, start):
        """Start of the first edge that begins after start, or None where none does."""
        later = [time - ramp(slew) / 2 for _, time, slew, _ in self.edges if time - ramp(slew) / 2 > start + 1e-15]
        return min(later, default=None)

    def quiet_end(self, start, stop):
        """End of the window of an edge that starts at start: GUARD before the next edge begins, or stop after the last."""
        following = self.following(start)
        return stop if following is None else following - GUARD

    def window_is_quiet(self, start, stop):
        """Refuses a window from start to stop that runs into the next edge or its guard."""
        following = self.following(start)
        if following is not None and stop > following - GUARD + 1e-15:
            pins = sorted({pin for pin, time, slew, _ in self.edges if abs(time - ramp(slew) / 2 - following) < 1e-15})
            raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s runs into the edge of {' and '.join(pins)} "
                             f"that starts at {following:.6g} s")

    def end(self):
        return max((time + ramp(slew) / 2 for _, time, slew, _ in self.edges), default=0.0)

    def points(self, pin, vdd, stop):
        """PWL points of one input. Overlapping edges add up and are clipped to the rails."""
        edges = [(time, slew, level) for name, time, slew, level in self.edges if name == pin]
        times = {0.0, stop}
        for time, slew, _ in edges:
            times |= {time - ramp(slew) / 2, time + ramp(slew) / 2}
        # source times are written to femtoseconds, so points closer than that are one point
        times = numpy.array(sorted({round(t * 1e15) for t in times if 0 <= t <= stop})) * 1e-15
        share = numpy.full(times.shape, float(self.start[pin]))
        for time, slew, level in edges:
            half = ramp(slew) / 2
            step = numpy.interp(times, [time - half, time + half], [0.0, 1.0])
            share += step if level else -step
        share = numpy.clip(share, 0.0, 1.0)
        return [(float(t), float(s * vdd)) for t, s in zip(times, share)]
