from typing import NamedTuple

from .bench import BenchError, window
from .criteria import CriterionError, crossed, excursions, full_width, moved, pushed_out, reaches_rail
from .search import drive, least_passing, least_passing_from
from .trial import Trial, ramp
from .waves import MeasureError

QUICK = 50e-12
GAP = 0.5e-9
LEAD = 0.1e-9
CHECK = 1.0e-9
RESOLUTION = 2e-12
SEARCH_SPAN = 3e-9


class Mark(NamedTuple):
    """Where a race or a pulse is judged: its check time and the value stored then, D's 50% time, and the start of
    its first edge with the value stored before it."""

    check: float
    expected: int
    data_time: float
    start: float
    before: int


class Latch:
    """Procedures for a latch with an enable and its complement that switch together."""

    def __init__(self, bench):
        self.bench = bench
        timing = bench.cell.timing
        self.data, self.enable, self.complement = timing.data, timing.enable, timing.complement
        self.clock = [self.enable, self.complement]
        self.output = bench.output
        self.light = timing.loads[0]
        self.check = max(CHECK, timing.settle)
        self.slowest = max(timing.pulse_slews)

    def start(self, data, open_):
        return Trial({self.data: data, self.enable: open_, self.complement: 1 - open_})

    def delay(self, waves, event, slew, rising, stop):
        middle, output_slew = self.bench.edge(waves, self.output, rising, event - window(slew), stop)
        return middle - event, output_slew

    def data_arc(self, slew, load):
        """D to Q while open, D rising then falling."""
        half, wait = window(slew), self.bench.settle(load)
        trial = self.start(0, 1)
        first = trial.edge(self.data, LEAD + half, slew)
        second = trial.edge(self.data, first + 2 * half + wait, slew)
        stop = second + 2 * half + wait
        waves = self.bench.run(trial, load, stop)
        return self.arc_result(waves, trial, first, second, stop, slew, load, self.data)

    def enable_arc(self, slew, load):
        """CLK to Q, writing a 1 and then a 0; the other edges are quick."""
        half, quick, wait = window(slew), window(QUICK), self.bench.settle(load)
        trial = self.start(0, 1)
        time = trial.edge(self.clock, LEAD + quick, QUICK)
        time = trial.edge(self.data, time + GAP, QUICK)
        first = trial.edge(self.clock, time + GAP + half, slew)
        time = trial.edge(self.clock, first + half + wait + quick, QUICK)
        time = trial.edge(self.data, time + GAP, QUICK)
        second = trial.edge(self.clock, time + GAP + half, slew)
        stop = second + 2 * half + wait
        waves = self.bench.run(trial, load, stop)
        return self.arc_result(waves, trial, first, second, stop, slew, load, None)

    def arc_result(self, waves, trial, first, second, stop, slew, load, pin):
        """Delays, slews and energies of the output's rise and fall, after D or CLK wrote a 1 at first and a 0 at second.

        Each edge is measured up to the start of the edge after it, so a closing CLK edge or a D edge in between is left
        to the internal power of its own pin.
        """
        bench, half = self.bench, window(slew)
        first_end, second_end = trial.quiet_end(first - half, stop), trial.quiet_end(second - half, stop)
        if not bench.holds(waves, first - half, 0) or not bench.holds(waves, first_end, 1) or not bench.holds(waves, second_end, 0):
            raise BenchError(f"{bench.cell.name} did not settle at slew {slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF")
        rises = not bench.cell.timing.output_inverted
        edges = {
            rises: (first, first_end),
            not rises: (second, second_end),
        }
        result = {}
        for rising, name in ((True, "rise"), (False, "fall")):
            event, end = edges[rising]
            result[name], result[f"{name}_slew"] = self.delay(waves, event, slew, rising, end)
            result[f"{name}_energy"] = bench.energy(waves, trial, event - half, end) - (load * bench.vdd**2 if rising else 0.0)
        if pin:
            result["charges"] = [abs(bench.charge(waves, trial, pin, first - half, first_end)),
                                 abs(bench.charge(waves, trial, pin, second - half, second_end))]
        return result

    def passive(self):
        """Charge and supply energy of each input edge at the quick slew and the lightest load.

        Each step names the moving pins, their edge, and the value it writes, or None where the stored value stays.
        """
        bench, quick = self.bench, window(QUICK)
        trial = self.start(0, 1)
        steps = [
            ("clock", "fall", None),
            ("clock", "rise", None),
            ("clock", "fall", None),
            ("data", "rise", None),
            ("data", "fall", None),
            ("data", "rise", None),
            ("clock", "rise", 1),
            ("clock", "fall", None),
            ("clock", "rise", None),
            ("data", "fall", 0),
            ("data", "rise", 1),
            ("clock", "fall", None),
            ("data", "fall", None),
            ("clock", "rise", 0),
        ]
        times, time = [], LEAD + quick
        for pins, _, _ in steps:
            times.append(trial.edge(self.clock if pins == "clock" else self.data, time, QUICK))
            time += GAP + self.bench.settle(self.light)
        stop = times[-1] + GAP + self.bench.settle(self.light)
        waves = bench.run(trial, self.light, stop)
        edges = []
        for index, (pins, edge, written) in enumerate(steps):
            start = times[index] - quick
            end = trial.quiet_end(start, stop)
            switched = [self.data] if pins == "data" else self.clock
            edges.append({
                "pins": switched,
                "edge": edge,
                "written": written,
                "charges": {pin: abs(bench.charge(waves, trial, pin, start, end)) for pin in switched},
                "energy": bench.energy(waves, trial, start, end),
            })
        return edges

    def reopen(self, trial, time, data):
        """Opens the latch, writes the opposite of data and then data, and waits until each write has settled.

        A net that floats in some state, such as a stack node or a guard gate's output during a write, keeps the charge
        of the last edge that drove it. Ending every race start with the same write leaves each internal net where that
        write puts it, whatever the race before did.
        """
        quick, wait = window(QUICK), max(GAP, self.bench.settle(self.light))
        if trial.levels[self.data] == data:
            time = trial.edge(self.data, time + quick, QUICK) + quick
        if not trial.levels[self.enable]:
            time = trial.edge(self.clock, time + quick, QUICK) + quick
        time = trial.edge(self.data, time + wait + quick, QUICK) + quick
        return time + wait

    def race(self, trial, time, kind, value, gap, data_slew, clock_slew):
        """One setup or hold race that writes or keeps value, and where it is judged."""
        old = 1 - value
        time = self.reopen(trial, time, old)
        data_half, clock_half = window(data_slew), window(clock_slew)
        anchor = time + data_half + clock_half + max(0.0, -gap)
        if kind == "setup":
            data_time, clock_time, expected = anchor, anchor + gap, value
        else:
            clock_time, data_time, expected = anchor, anchor + gap, old
        trial.edge(self.data, data_time, data_slew)
        trial.edge(self.clock, clock_time, clock_slew)
        check = max(data_time + data_half, clock_time + clock_half) + self.check
        return Mark(check, expected, data_time, min(data_time - data_half, clock_time - clock_half), old)

    def pulse(self, trial, time, value, width, clock_slew):
        """A pulse of the given 50% width that must write value over its opposite.

        A pulse whose edges overlap so far that it stops short of the rail is not a pulse of its slew, and is refused.
        """
        quick, half = window(QUICK), window(clock_slew)
        time = self.reopen(trial, time, 1 - value)
        time = trial.edge(self.clock, time + quick, QUICK) + quick + GAP
        time = trial.edge(self.data, time + quick, QUICK) + quick + GAP
        opening = trial.edge(self.clock, time + half, clock_slew)
        closing = trial.edge(self.clock, opening + width, clock_slew)
        stop = closing + half
        for pin, high in ((self.enable, True), (self.complement, False)):
            points = [point for point in trial.points(pin, self.bench.vdd, stop) if point[0] >= opening - half]
            try:
                full = reaches_rail(points, high, self.bench.vdd)
            except CriterionError as error:
                raise BenchError(f"the {pin} pulse of {width * 1e12:.4g} ps: {error}") from None
            if not full:
                raise BenchError(f"the {pin} pulse of {width * 1e12:.4g} ps at a slew of {clock_slew * 1e12:.4g} ps "
                                 "stops short of the rail, so it is refused as a point")
        return Mark(stop + self.check, value, opening, opening - half, 1 - value)

    def probe(self, blocks, judge=None):
        """Runs blocks [(key, builder)] in one transient. Each builder appends to the trial and returns its Mark.

        judge(waves, key, mark) gives each verdict, and a right capture at the check time is the default.
        Returns the verdict of each block, the waves, and the mark of each block.
        """
        trial = self.start(0, 1)
        time, marks = LEAD, {}
        for key, build in blocks:
            marks[key] = build(trial, time)
            time = marks[key].check
        waves = self.bench.run(trial, self.light, time + window(QUICK))
        for key, mark in marks.items():
            if not self.bench.holds(waves, mark.start, mark.before):
                raise BenchError(f"{self.bench.cell.name} had not settled at {mark.before} when the race {key} started")
            moving = self.bench.moving(waves, mark.start)
            if moving:
                raise BenchError(f"{self.bench.cell.name}: {', '.join(moving)} still moved when the race {key} started")
        if judge is None:
            verdicts = {key: self.bench.holds(waves, mark.check, mark.expected) for key, mark in marks.items()}
        else:
            verdicts = {key: judge(waves, key, mark) for key, mark in marks.items()}
        return verdicts, waves, marks

    def output_delay(self, waves, mark, data_slew):
        """D to output delay of a race that wrote mark.expected."""
        rising = bool(mark.expected ^ self.bench.cell.timing.output_inverted)
        try:
            middle = waves.crossing(self.output, self.bench.vdd / 2, rising, mark.data_time - window(data_slew), mark.check)
        except MeasureError as error:
            raise BenchError(f"a write of {mark.expected} left the output without an edge: {error}") from None
        return middle - mark.data_time

    def ahead(self, data_slew, clock_slew):
        """D to output delay of each value with the data well ahead, when the output has settled before CLK starts to close."""
        gap = window(data_slew) + window(clock_slew) + self.bench.settle(self.light)
        blocks = [(value, self.racer(("setup", value), gap, data_slew, clock_slew)) for value in (1, 0)]
        verdicts, waves, marks = self.probe(blocks)
        for value, written in verdicts.items():
            if not written:
                raise BenchError(f"{self.bench.cell.name} does not write a {value} with D {gap * 1e12:.4g} ps ahead of the closing edge")
        return {value: self.output_delay(waves, marks[value], data_slew) for value in (1, 0)}

    def judge(self, waves, key, mark, references, data_slew):
        """A setup race passes on a right capture within the push-out of the delay with the data well ahead. A hold race
        passes on a right capture where no storage node crossed mid-rail and the output moved by at most the movement
        bar, from the race's start to its check."""
        kind, value = key
        if not self.bench.holds(waves, mark.check, mark.expected):
            return False
        if kind == "setup":
            return not pushed_out(self.output_delay(waves, mark, data_slew), references[value])
        vdd = self.bench.vdd
        return not crossed(waves, self.bench.nodes, mark.start, mark.check, vdd) and not moved(waves, [self.output], mark.start, mark.check, vdd)

    def hold_excursions(self, data_slew, clock_slew, holds):
        """Greatest move of the output and each storage node, as a share of the swing, in the hold race of each value at
        the hold given. One transient, whose races must pass."""
        keys = [("hold", value) for value in (1, 0)]
        verdicts, waves, marks = self.probe([(key, self.racer(key, holds[key], data_slew, clock_slew)) for key in keys],
                                            lambda waves, key, mark: self.judge(waves, key, mark, {}, data_slew))
        found = {}
        for key in keys:
            if not verdicts[key]:
                raise BenchError(f"{self.bench.cell.name}: the hold race of a {key[1]} fails at its own hold of {holds[key] * 1e12:.4g} ps")
            mark = marks[key]
            shares = excursions(waves, [self.output, *self.bench.nodes], mark.start, mark.check, self.bench.vdd)
            found[key[1]] = {name.removeprefix("xdut."): share for name, share in shares.items()}
        return found

    def constraints(self, data_slew, clock_slew, guesses):
        """Setup and hold of a 0 to 1 and a 1 to 0 change of D against the closing edge, in lockstep.

        Returns the constraints, the delays with the data well ahead and the number of transients.
        """
        references = self.ahead(data_slew, clock_slew)
        kinds = [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]
        searches = {}
        for kind, value in kinds:
            guess = guesses.get((kind, value))
            spread = 10e-12 if guess is not None else 50e-12
            searches[(kind, value)] = least_passing(guess if guess is not None else 0.0, spread, RESOLUTION, -3e-9, 3e-9)

        def probe(asked):
            blocks = [(key, self.racer(key, gap, data_slew, clock_slew)) for key, gap in asked.items()]
            return self.probe(blocks, lambda waves, key, mark: self.judge(waves, key, mark, references, data_slew))[0]

        results, calls = drive(searches, probe)
        return {key: value + RESOLUTION for key, value in results.items()}, references, calls + 1

    def racer(self, key, gap, data_slew, clock_slew):
        kind, value = key
        return lambda trial, time: self.race(trial, time, kind, value, gap, data_slew, clock_slew)

    def pulse_width(self, clock_slew, guess):
        """Least pulse that writes both values, starting at the least width that reaches the rail at this slew, and
        searched up to SEARCH_SPAN past the least full width of the slowest CLK slew of the table.

        The passing end of a bisection gets one further step, and the least full width, where it passes, none.
        """
        floor = full_width(ramp(clock_slew))
        highest = full_width(ramp(max(clock_slew, self.slowest))) + SEARCH_SPAN
        searches = {value: least_passing_from(floor, min(max(guess, floor), highest), 20e-12, RESOLUTION, highest) for value in (1, 0)}

        def probe(asked):
            blocks = [(value, self.pulser(value, width, clock_slew)) for value, width in asked.items()]
            return self.probe(blocks)[0]

        results, calls = drive(searches, probe)
        return max(width if width == floor else width + RESOLUTION for width in results.values()), calls

    def pulser(self, value, width, clock_slew):
        return lambda trial, time: self.pulse(trial, time, value, width, clock_slew)

    def sweep(self, data_slew, clock_slew, first, last, step=5e-12, part=0, parts=1):
        """D to Q delay against the setup gap on a fixed grid, writing a 1 and a 0 at each gap.

        A sweep in several parts takes every parts-th gap from the part-th, so that the parts cost about the same.
        """
        rows = []
        count = int(round((last - first) / step))
        for index in range(part, count + 1, parts):
            gap = first + index * step
            blocks = [(value, self.racer(("setup", value), gap, data_slew, clock_slew)) for value in (1, 0)]
            passed, waves, marks = self.probe(blocks)
            row = {"gap": gap}
            for value in (1, 0):
                row[f"written_{value}"] = passed[value]
                try:
                    row[f"delay_{value}"] = self.output_delay(waves, marks[value], data_slew)
                except BenchError:
                    row[f"delay_{value}"] = None
            rows.append(row)
        return rows, len(rows)

