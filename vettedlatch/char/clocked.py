import argparse
import concurrent.futures
import multiprocessing
import sys
from pathlib import Path

from . import cell as cells
from . import criteria
from .bench import BenchError, header, levels, ports, settled, source, window
from .ngspice import Session
from .run import CharacterisationError, save
from .search import SearchError, drive, latest_passing
from .tables import sweep_points
from .trial import Trial
from .waves import MeasureError

LEAD = 0.3e-9
PERIOD = 2.5e-9
STEP = 5e-12
LOAD = 1e-15
RESOLUTION = 1e-12
GRID = 7


class Pair:
    """A pulse generator driving the pulse pins of one latch, in one libngspice circuit."""

    def __init__(self, latch, generator, corner, netlists, folder, models=None, pulse_load=0.0):
        self.latch, self.generator, self.corner, self.vdd = latch, generator, corner, corner.vdd
        timing, pulse = latch.timing, generator.timing
        self.data, self.clock, self.output = timing.data, pulse.input, timing.output.lower()
        self.enable = timing.enable.lower()
        lines, osdi = header(list(dict.fromkeys([netlists[generator.name], netlists[latch.name]])), corner, models)
        lines.append(f"{source('VDD')} VDD 0 {self.vdd}")
        lines.append(f"{source('VSS')} VSS 0 0")
        for pin in (self.data, self.clock):
            lines.append(f"{source(pin)} {pin} 0 pwl(0 0 1 0)")
        wiring = {pulse.input: self.clock, pulse.high: timing.enable, pulse.low: timing.complement}
        generator_ports = ports(netlists[generator.name], generator.name)
        latch_ports = ports(netlists[latch.name], latch.name)
        lines.append(f"xgen {' '.join(wiring.get(pin, pin) for pin in generator_ports)} {generator.name}")
        lines.append(f"xdut {' '.join(latch_ports)} {latch.name}")
        lines.append(f"cload {timing.output} 0 {LOAD}")
        if pulse_load:
            for pin in (timing.enable, timing.complement):
                lines.append(f"c{pin.lower()} {pin} 0 {pulse_load}")
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", folder, osdi)
        self.nodes = [f"xdut.{node}" for node in latch.storage]

    def expected(self, stored):
        return levels(self.latch, stored, self.output, "xdut.")

    def point(self, arrival, slew):
        """Writes a 1 after a falling CK edge and then a 0 after a rising one, D crossing 50% at arrival after the edge.

        The first rising edge stores a 0, and every edge is a write, so that the sweep costs one transient of three pulses a point.
        """
        trial = Trial({self.clock: 0, self.data: 0})
        edges = [LEAD + window(slew) + index * PERIOD for index in range(3)]
        for time in edges:
            trial.edge(self.clock, time, slew)
        writes = {1: edges[1], 0: edges[2]}
        for time in writes.values():
            trial.edge(self.data, time + arrival, slew)
        stop = edges[2] + PERIOD
        for pin in (self.clock, self.data):
            self.session.alter_source(source(pin), trial.points(pin, self.vdd, stop))
        waves = self.session.transient(stop, 20e-12, [self.output, *self.nodes])
        row = {"arrival": arrival}
        for value, edge in writes.items():
            check = edge + PERIOD - window(slew)
            row[f"written_{value}"] = settled(waves, check, self.expected(value), self.vdd)
            rising = bool(value ^ self.latch.timing.output_inverted)
            try:
                middle = waves.crossing(self.output, self.vdd / 2, rising, edge - window(slew), check)
                row[f"delay_{value}"] = middle - (edge + arrival)
                row[f"clock_{value}"] = middle - edge
            except MeasureError:
                row[f"delay_{value}"] = row[f"clock_{value}"] = None
        return row

    def writes(self, arrivals, slew, rising):
        """Writes a 1 and then a 0, each after a CK edge of the sense given, D crossing 50% at its arrival after the edge.

        Each write starts from the other value, written on the CK edge before it with D well ahead. Returns for each
        value whether it was written, its D to output delay, and the 50% times of the CLK pulse at the latch, all
        from the CK edge.
        """
        trial = Trial({self.clock: int(rising), self.data: 0})
        edges = [LEAD + window(slew) + index * PERIOD for index in range(4)]
        for time in edges:
            trial.edge(self.clock, time, slew)
        tests = {1: edges[1], 0: edges[3]}
        for value, edge in tests.items():
            trial.edge(self.data, edge + arrivals[value], slew)
        stop = edges[3] + PERIOD
        for pin in (self.clock, self.data):
            self.session.alter_source(source(pin), trial.points(pin, self.vdd, stop))
        waves = self.session.transient(stop, 20e-12, [self.output, self.enable, *self.nodes])
        found = {}
        for value, edge in tests.items():
            start = edge - window(slew)
            if not settled(waves, start, self.expected(1 - value), self.vdd):
                raise BenchError(f"{self.latch.name} does not hold {1 - value} before the write of {value} at {self.corner.name}")
            check = edge + PERIOD - window(slew)
            try:
                opening = waves.crossing(self.enable, self.vdd / 2, True, start, check)
                closing = waves.crossing(self.enable, self.vdd / 2, False, opening, check)
            except MeasureError as error:
                raise BenchError(f"{self.generator.name} made no full pulse on the latch: {error}") from None
            row = {"written": settled(waves, check, self.expected(value), self.vdd), "opening": opening - edge, "closing": closing - edge}
            rising_output = bool(value ^ self.latch.timing.output_inverted)
            try:
                row["delay"] = waves.crossing(self.output, self.vdd / 2, rising_output, start, check) - (edge + arrivals[value])
            except MeasureError:
                row["delay"] = None
            found[value] = row
        return found


def latest_writes(pair, slew, rising, resolution=RESOLUTION, grid=GRID):
    """Latest arrival of D after a CK edge of the sense given that writes each value within the push-out of its flat
    delay, by bisection to the resolution, with the passing end returned.

    The flat delay is the least D to output delay of grid arrivals from a tenth of the pulse before its opening to
    three tenths after it, up to the first that does not write. The bisection runs from that arrival to the closing
    edge, and a search that ends within the resolution of the closing edge brackets nothing and fails.
    """
    first = pair.writes({1: 0.0, 0: 0.0}, slew, rising)
    runs, references, starts = 1, {}, {}
    for value, row in first.items():
        if not row["written"]:
            raise BenchError(f"{pair.latch.name} does not write {value} with D at the CK edge")
    spans = {value: (row["opening"], row["closing"]) for value, row in first.items()}
    rows = {value: [] for value in first}
    for index in range(grid):
        share = index * 0.4 / max(grid - 1, 1) - 0.1
        arrivals = {value: opening + share * (closing - opening) for value, (opening, closing) in spans.items()}
        found = pair.writes(arrivals, slew, rising)
        runs += 1
        for value, row in found.items():
            rows[value].append((arrivals[value], row))
    for value, grid_rows in rows.items():
        written = []
        for arrival, row in grid_rows:
            if not row["written"] or row["delay"] is None:
                break
            written.append((row["delay"], arrival))
        if len(written) < min(2, grid):
            raise BenchError(f"{pair.latch.name} writes {value} at fewer than two arrivals near the opening of the pulse")
        references[value], starts[value] = min(written)
    closing = {value: spans[value][1] for value in spans}
    searches = {value: latest_passing(starts[value], closing[value], resolution) for value in spans}

    def probe(asked):
        found = pair.writes(dict(closing) | asked, slew, rising)
        return {value: found[value]["written"] and found[value]["delay"] is not None
                and not criteria.pushed_out(found[value]["delay"], references[value]) for value in asked}

    try:
        latest, calls = drive(searches, probe)
    except SearchError as error:
        raise BenchError(str(error)) from None
    for value, arrival in latest.items():
        if arrival >= closing[value] - resolution:
            raise BenchError(f"{pair.latch.name} writes {value} within the push-out up to the closing edge, so the search brackets nothing")
    return {"latest": latest, "flat": references, "opening": {value: span[0] for value, span in spans.items()},
            "closing": closing, "runs": runs + calls}


def latest_arrival(rows, value):
    """Latest arrival of the sweep that writes the value within the push-out of the D to output delay in its flat part,
    with every earlier arrival writing too. Returns the arrival and that delay."""
    try:
        return criteria.latest_arrival(sweep_points(rows, value, "arrival"))
    except criteria.CriterionError as error:
        raise CharacterisationError(f"the clocked sweep of a {value}: {error}") from None


def sweep(job):
    latch = cells.load(job["latch"])
    generator = cells.load(job["generator"])
    corner = cells.corners()[job["corner"]]
    pair = Pair(latch, generator, corner, job["netlists"], job["folder"])
    slew = latch.timing.constraint_slews[0]
    count = int(round((job["last"] - job["first"]) / STEP))
    rows = [pair.point(job["first"] + index * STEP, slew) for index in range(count + 1)]
    runs = pair.session.runs
    pair.session.close()
    found = {value: latest_arrival(rows, value) for value in (1, 0)}
    return {"rows": rows, "runs": runs, "slew": slew, "latest": {str(value): latest for value, (latest, _) in found.items()},
            "flat": {str(value): flat for value, (_, flat) in found.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.char.clocked",
                                     description="D to output delay against data arrival, with a pulse generator driving the latch")
    parser.add_argument("latch")
    parser.add_argument("generator")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--first-ps", type=float, default=-200)
    parser.add_argument("--last-ps", type=float, default=1400)
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.cells_folder)
    jobs = []
    for corner in arguments.corners:
        jobs.append({
            "latch": str(folder / arguments.latch / f"{arguments.latch}.toml"),
            "generator": str(folder / arguments.generator / f"{arguments.generator}.toml"),
            "corner": corner,
            "netlists": {name: str(Path(arguments.extracted) / f"{name}.spice") for name in (arguments.latch, arguments.generator)},
            "folder": str(Path(arguments.work) / corner / arguments.latch / "clocked"),
            "first": arguments.first_ps * 1e-12,
            "last": arguments.last_ps * 1e-12,
        })
    context = multiprocessing.get_context("spawn")
    try:
        with concurrent.futures.ProcessPoolExecutor(len(jobs), mp_context=context, max_tasks_per_child=1) as pool:
            for job, result in zip(jobs, pool.map(sweep, jobs)):
                result |= {"latch": arguments.latch, "generator": arguments.generator, "corner": job["corner"]}
                save(Path(arguments.work) / job["corner"] / f"{arguments.latch}_clocked.json", result)
                print(f"{arguments.latch} driven by {arguments.generator} at {job['corner']}: {result['runs']} transient runs")
    except (CharacterisationError, cells.CellError, BenchError, MeasureError) as error:
        print(f"clocked sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
