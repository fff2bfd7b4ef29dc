import numpy


class MeasureError(Exception):
    pass


class Waves:
    def __init__(self, time, vectors):
        self.time = numpy.asarray(time, dtype=float)
        if self.time.ndim != 1 or len(self.time) < 2 or (numpy.diff(self.time) < 0).any():
            raise MeasureError("the time vector is not a rising series of two or more points")
        self.vectors = {}
        for name, values in vectors.items():
            values = numpy.asarray(values, dtype=float)
            if values.shape != self.time.shape:
                raise MeasureError(f"vector {name} has {values.size} points for {self.time.size} times")
            if not numpy.isfinite(values).all():
                raise MeasureError(f"vector {name} holds a value that is not finite")
            self.vectors[name] = values

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasureError(f"no vector {name}") from None

    def inside(self, time):
        slack = 1e-6 * (self.time[-1] - self.time[0])
        return self.time[0] - slack <= time <= self.time[-1] + slack

    def at(self, name, time):
        if not self.inside(time):
            raise MeasureError(f"{name} is read at {time:.4g} s, outside the run")
        return float(numpy.interp(time, self.time, self[name]))

    def crossing(self, name, level, rising, start, stop=None):
        """First time after start, and before stop, at which the vector crosses level in the given sense."""
        values = self[name] - level
        if not rising:
            values = -values
        stop = self.time[-1] if stop is None else stop
        index = numpy.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        for at in index:
            left, right = self.time[at], self.time[at + 1]
            time = left + (right - left) * values[at] / (values[at] - values[at + 1])
            if start <= time <= stop:
                return float(time)
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{name} does not {sense} through {level:.4g} between {start:.4g} s and {stop:.4g} s")

    def charge(self, name, start, stop):
        """Charge that a source delivers from start to stop, less its current at stop held throughout.

        ngspice counts a source's current into its positive terminal, so the
        delivered charge is the negative of the integral.
        """
        if not (self.inside(start) and self.inside(stop) and start < stop):
            raise MeasureError(f"charge of {name} is asked from {start:.4g} s to {stop:.4g} s, outside the run")
        current = -self[name]
        standing = float(numpy.interp(stop, self.time, current))
        inside = (self.time > start) & (self.time < stop)
        times = numpy.concatenate([[start], self.time[inside], [stop]])
        values = numpy.interp(times, self.time, current) - standing
        return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(times)))
