from .bench import BenchError, settle, window
from .search import drive, least_passing
from .trial import Trial
from .waves import MeasureError

QUICK = 50e-12
GAP = 0.5e-9
LEAD = 0.1e-9
CHECK = 1.0e-9
RESOLUTION = 2e-12


class Latch:
    """Procedures for a latch with an enable and its complement that switch together."""

    def __init__(self, bench):
        self.bench = bench
        timing = bench.cell.timing
        self.data, self.enable, self.complement = timing.data, timing.enable, timing.complement
        self.clock = [self.enable, self.complement]
        self.output = bench.output
        self.light = timing.loads[0]

    def start(self, data, open_):
        return Trial({self.data: data, self.enable: open_, self.complement: 1 - open_})

    def delay(self, waves, event, slew, rising, stop):
        middle, output_slew = self.bench.edge(waves, self.output, rising, event - window(slew), stop)
        return middle - event, output_slew

    def data_arc(self, slew, load):
        """D to Q while open, rising then falling."""
        half, wait = window(slew), settle(load)
        trial = self.start(0, 1)
        rise = trial.edge(self.data, LEAD + half, slew)
        fall = trial.edge(self.data, rise + 2 * half + wait, slew)
        stop = fall + 2 * half + wait
        waves = self.bench.run(trial, load, stop)
        return self.arc_result(waves, rise, fall, stop, slew, load, self.data)

    def enable_arc(self, slew, load):
        """CLK to Q, writing a 1 and then a 0; the other edges are quick."""
        half, quick, wait = window(slew), window(QUICK), settle(load)
        trial = self.start(0, 1)
        time = trial.edge(self.clock, LEAD + quick, QUICK)
        time = trial.edge(self.data, time + GAP, QUICK)
        rise = trial.edge(self.clock, time + GAP + half, slew)
        time = trial.edge(self.clock, rise + half + wait + quick, QUICK)
        time = trial.edge(self.data, time + GAP, QUICK)
        fall = trial.edge(self.clock, time + GAP + half, slew)
        stop = fall + 2 * half + wait
        waves = self.bench.run(trial, load, stop)
        return self.arc_result(waves, rise, fall, stop, slew, load, None)

    def arc_result(self, waves, rise, fall, stop, slew, load, pin):
        bench, half = self.bench, window(slew)
        rise_end, fall_end = fall - half, stop
        if not bench.holds(waves, rise - half, 0) or not bench.holds(waves, rise_end, 1) or not bench.holds(waves, fall_end, 0):
            raise_unsettled(bench, slew, load)
        rise_delay, rise_slew = self.delay(waves, rise, slew, True, rise_end)
        fall_delay, fall_slew = self.delay(waves, fall, slew, False, fall_end)
        swing = load * bench.vdd**2
        result = {
            "rise": rise_delay,
            "fall": fall_delay,
            "rise_slew": rise_slew,
            "fall_slew": fall_slew,
            "rise_energy": bench.energy(waves, rise - half, rise_end) - swing,
            "fall_energy": bench.energy(waves, fall - half, fall_end),
        }
        if pin:
            result["charges"] = [abs(bench.charge(waves, pin, rise - half, rise_end)), abs(bench.charge(waves, pin, fall - half, fall_end))]
        return result

    def passive(self):
        """Charge and supply energy of each input edge at the quick slew and the lightest load."""
        bench, quick = self.bench, window(QUICK)
        trial = self.start(0, 1)
        steps = [
            ("clock", "fall", None),
            ("clock", "rise", None),
            ("clock", "fall", None),
            ("data", "rise", None),
            ("data", "fall", None),
            ("data", "rise", None),
            ("clock", "rise", "rise"),
            ("clock", "fall", None),
            ("clock", "rise", None),
            ("data", "fall", "fall"),
            ("data", "rise", "rise"),
            ("clock", "fall", None),
            ("data", "fall", None),
            ("clock", "rise", "fall"),
        ]
        times, time = [], LEAD + quick
        for pins, _, _ in steps:
            times.append(trial.edge(self.clock if pins == "clock" else self.data, time, QUICK))
            time += GAP + settle(self.light)
        stop = times[-1] + GAP + settle(self.light)
        waves = bench.run(trial, self.light, stop)
        edges = []
        for index, (pins, edge, output) in enumerate(steps):
            start = times[index] - quick
            end = times[index + 1] - quick if index + 1 < len(times) else stop
            moved = [self.data] if pins == "data" else self.clock
            edges.append({
                "pins": moved,
                "edge": edge,
                "output": output,
                "charges": {pin: abs(bench.charge(waves, pin, start, end)) for pin in moved},
                "energy": bench.energy(waves, start, end),
            })
        return edges

    def reopen(self, trial, time, data):
        """Opens the latch with D at data, so that it stores data whatever came before."""
        quick = window(QUICK)
        if trial.levels[self.data] != data:
            time = trial.edge(self.data, time + quick, QUICK) + quick
        if not trial.levels[self.enable]:
            time = trial.edge(self.clock, time + quick, QUICK) + quick
        return time + GAP

    def race(self, trial, time, kind, value, gap, data_slew, clock_slew):
        """One setup or hold race that writes or keeps value. Returns (time of the check, stored value expected)."""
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
        check = max(data_time + data_half, clock_time + clock_half) + CHECK
        return check, expected, data_time

    def pulse(self, trial, time, value, width, clock_slew):
        """A pulse of the given 50% width that must write value over its opposite."""
        quick, half = window(QUICK), window(clock_slew)
        time = self.reopen(trial, time, 1 - value)
        time = trial.edge(self.clock, time + quick, QUICK) + quick + GAP
        time = trial.edge(self.data, time + quick, QUICK) + quick + GAP
        opening = trial.edge(self.clock, time + half, clock_slew)
        trial.edge(self.clock, opening + width, clock_slew)
        return opening + width + half + CHECK, value

    def probe(self, blocks):
        """Runs blocks [(key, builder)] in one transient; each builder appends to the trial and returns (check, expected)."""
        trial = self.start(0, 1)
        time, checks = LEAD, []
        for key, build in blocks:
            check, expected = build(trial, time)[:2]
            checks.append((key, check, expected))
            time = check
        waves = self.bench.run(trial, self.light, time + window(QUICK))
        return {key: self.bench.holds(waves, check, expected) for key, check, expected in checks}, waves

    def constraints(self, data_slew, clock_slew, guesses):
        """Setup and hold of a 0 to 1 and a 1 to 0 change of D against the closing edge, in lockstep."""
        kinds = [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]
        searches = {}
        for kind, value in kinds:
            guess = guesses.get((kind, value))
            spread = 10e-12 if guess is not None else 50e-12
            searches[(kind, value)] = least_passing(guess if guess is not None else 0.0, spread, RESOLUTION, -3e-9, 3e-9)

        def probe(asked):
            blocks = [(key, self.racer(key, gap, data_slew, clock_slew)) for key, gap in asked.items()]
            return self.probe(blocks)[0]

        results, calls = drive(searches, probe)
        return {key: value + RESOLUTION for key, value in results.items()}, calls

    def racer(self, key, gap, data_slew, clock_slew):
        kind, value = key
        return lambda trial, time: self.race(trial, time, kind, value, gap, data_slew, clock_slew)

    def pulse_width(self, clock_slew, guess):
        searches = {value: least_passing(guess, 20e-12, RESOLUTION, 1e-12, 3e-9) for value in (1, 0)}

        def probe(asked):
            blocks = [(value, self.pulser(value, width, clock_slew)) for value, width in asked.items()]
            return self.probe(blocks)[0]

        results, calls = drive(searches, probe)
        return max(results.values()) + RESOLUTION, calls

    def pulser(self, value, width, clock_slew):
        return lambda trial, time: self.pulse(trial, time, value, width, clock_slew)

    def sweep(self, data_slew, clock_slew, first, last, step=5e-12):
        """D to Q delay against the setup gap on a fixed grid, writing a 1 and a 0 at each gap."""
        rows = []
        count = int(round((last - first) / step))
        for index in range(count + 1):
            gap = first + index * step
            starts = {}

            def builder(value, gap=gap):
                def build(trial, time):
                    check, expected, data_time = self.race(trial, time, "setup", value, gap, data_slew, clock_slew)
                    starts[value] = (data_time, check)
                    return check, expected
                return build

            passed, waves = self.probe([(1, builder(1)), (0, builder(0))])
            row = {"gap": gap}
            for value in (1, 0):
                data_time, check = starts[value]
                row[f"written_{value}"] = passed[value]
                try:
                    middle = waves.crossing(self.output, self.bench.vdd / 2, bool(value ^ self.bench.cell.timing.output_inverted),
                                            data_time - window(data_slew), check)
                    row[f"delay_{value}"] = middle - data_time
                except MeasureError:
                    row[f"delay_{value}"] = None
            rows.append(row)
        return rows, count + 1


def raise_unsettled(bench, slew, load):
    raise BenchError(f"{bench.cell.name} did not settle at slew {slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF")
