import argparse
import json
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from benches import pulse
from vettedlatch.char import cell as cells
from vettedlatch.char.bench import LARGEST_STEP, OPTIONS, BenchError, levels, osdi, settled
from vettedlatch.char.ngspice import Session, SimulationError
from vettedlatch.char.run import workers
from vettedlatch.char.trial import THRESHOLD
from vettedlatch.char.waves import MeasureError
from vettedlatch.hardening import hit as hits
from vettedlatch.hardening import upset
from vettedlatch.hardening.netlist import NetlistError, diffusions, internal_nets

ROOT = Path(__file__).resolve().parents[1]
DRIVER = "sg13g2_inv_1"
DRIVER_PINS = {"A": "din", "Y": "d_0"}
WIRE_UM = 100
WIRE_SEGMENTS = 4
LOAD = 5e-15
LEAD = 0.2e-9

# A steady current that pushes the keeper node away from its level after the read. It is some
# two thousand times the 1 nA of leakage that moves a floating m at 125 C, under half of the 4.5 uA
# that the keeper of ve_sehpl_x1 holds at ss with a loop held wrong, and within the window it moves
# a node of up to 9 fF, held by charge alone, across the whole supply at ss.
STATIC_AMPS = 2e-6
STATIC_TIME = 5e-9
STATIC_RAMP = 50e-12

# The keeper's strength is the greatest steady current that it holds for 20 ns, bisected up to
# 60 uA. A ramp reads it high: near the fold the node moves slowly, so it crosses mid-rail after
# the fold by a current that shrinks only slowly with the ramp's length.
HELD_START = 0.5e-9
HELD_WINDOW = 20e-9
CEILING_AMPS = 60e-6
HELD_STEPS = 8
HELD_RUNS = HELD_STEPS + 2


class UpsetBenchError(Exception):
    pass


def hardening(path):
    """Storage nodes, listed redundant pairs, keeper node and the nets held wrong in turn against it, from a cell's description."""
    table = cells.read_toml(path).get("storage", {})
    nodes = table.get("nodes", [])
    listed = table.get("redundant_pairs", [])
    keeper = table.get("keeper")
    held = table.get("held_wrong", [])
    if any(len(pair) != 2 or pair[0] == pair[1] or not all(isinstance(net, str) for net in pair) for pair in listed):
        raise UpsetBenchError(f"{path}: every redundant pair must name two different nets")
    if keeper is not None and keeper not in nodes:
        raise UpsetBenchError(f"{path}: the keeper node {keeper!r} is not a storage node")
    if held and keeper is None:
        raise UpsetBenchError(f"{path}: nets to hold wrong against the keeper, but no keeper node")
    if any(net not in nodes or net == keeper for net in held):
        raise UpsetBenchError(f"{path}: every net held wrong against the keeper must be another storage node")
    return nodes, [tuple(pair) for pair in listed], keeper, held


def replay(waves, rows, vdd):
    """The narrower far-end pulse of the two CK edges, as PWL points of CLK and CLKB from LEAD on, with its closing and end times."""
    far = [row for row in rows if row["tap"] == pulse.TAPS]
    if len(far) != 2 or any(not (row["clk"] and row["clkb"]) for row in far):
        raise UpsetBenchError("the pulse bench gave no far-end pulse after one of the CK edges")
    row = min(far, key=lambda row: min(row["clk_width"], row["clkb_width"]))
    start, stop = row["ck_time"] - pulse.CK_SLEW, row["end"]
    shift = LEAD - start
    points = {}
    for pin in ("CLK", "CLKB"):
        name = pulse.net(pin, pulse.TAPS)
        inside = (waves.time > start) & (waves.time < stop)
        times = [start, *waves.time[inside], stop]
        points[pin] = [(0.0, waves.at(name, start))] + [(float(at + shift), waves.at(name, at)) for at in times]
    closing = max(row["clk"][1], row["clkb"][1]) + shift
    try:
        end = max(waves.crossing(pulse.net("CLK", pulse.TAPS), 0.1 * vdd, False, row["clk"][1], stop),
                  waves.crossing(pulse.net("CLKB", pulse.TAPS), 0.9 * vdd, True, row["clkb"][1], stop)) + shift
    except MeasureError:
        raise UpsetBenchError("the far-end pulse does not reach its rails after closing") from None
    width = min(row["clk_width"], row["clkb_width"])
    return {"points": points, "closing": closing, "end": end, "width": width, "ck_edge": row["ck_edge"], "stop": stop + shift}


class Deck:
    """A cell written with the replayed far-end pulse, D from sg13g2_inv_1 through a wire, and a silent hit source on every internal net."""

    def __init__(self, job):
        self.job = job
        self.cell = cells.load(job["cell"])
        timing = self.cell.timing
        vdd, stored = job["vdd"], job["stored"]
        ohms, farads = job["rc"]
        segment_ohms, segment_farads = ohms * WIRE_UM / WIRE_SEGMENTS, farads * WIRE_UM / WIRE_SEGMENTS
        self.shape = hits.Shape(*job["shape"])
        netlist = job["netlist"]
        lines = [
            f"* upset bench, {self.cell.name} written with {stored}",
            f".include {Path(job['header']).resolve()}",
            f".include {Path(netlist).resolve()}",
            f".option {OPTIONS}",
            f"vvdd VDD 0 {vdd}",
            "vvss VSS 0 0",
            f"vdin din 0 {vdd * (1 - stored)}",
            instance("xdrive", DRIVER, netlist, DRIVER_PINS | {"VDD": "VDD", "VSS": "VSS"}),
        ]
        for segment in range(1, WIRE_SEGMENTS + 1):
            lines.append(f"rwire{segment} d_{segment - 1} {wire(segment)} {segment_ohms:.6g}")
        for segment in range(WIRE_SEGMENTS + 1):
            share = 0.5 if segment in (0, WIRE_SEGMENTS) else 1.0
            lines.append(f"cwire{segment} {wire(segment)} 0 {share * segment_farads:.6g}")
        for pin in ("CLK", "CLKB"):
            lines.append(f"v{pin.lower()} {pin} 0 {pulse.pwl(job['replay']['points'][pin])}")
        nets = {timing.data: "D", timing.enable: "CLK", timing.complement: "CLKB", timing.output: timing.output, "VDD": "VDD", "VSS": "VSS"}
        lines.append(instance("xdut", self.cell.name, netlist, nets))
        lines.append(f"cload {timing.output} 0 {LOAD:.3g}")
        for net in job["nets"]:
            lines.append(hits.source(net, f"xdut.{net}", self.shape))
        if job["keeper"] and job["static"]:
            lines.append(f"istatic xdut.{job['keeper']} 0 pwl(0 0 1 0)")
        for node, level in levels(self.cell, 1 - stored).items():
            lines.append(f".ic v(xdut.{node})={vdd * level}")
        lines.append(".end")
        self.deck = "\n".join(lines) + "\n"
        self.names = [timing.output.lower(), *(f"xdut.{net}" for net in job["nets"])]

    def open(self, folder):
        self.session = Session(self.deck, folder, osdi())
        return self.session

    def static(self, read, stop):
        """Pushes the keeper node away from its level from the read to stop."""
        keeper = self.job["keeper"]
        if not (keeper and self.job["static"]):
            return
        level = levels(self.cell, self.job["stored"])[keeper]
        amps = STATIC_AMPS if level else -STATIC_AMPS
        points = [(0.0, 0.0), (read, 0.0), (read + STATIC_RAMP, amps), (stop, amps)]
        self.session.alter_source("istatic", points)

    def run(self, case, at):
        """One transient with case's hit at time at; None hits nothing."""
        read = at + upset.READ_AFTER
        stop = read + STATIC_TIME if self.job["static"] else read
        self.static(read, stop)
        if case is not None:
            charge = self.shape.charge * case.fraction
            for net, direction in zip(case.nets, case.senses):
                self.session.command(hits.alter(net, direction * self.shape.amplitude(charge), at, self.shape))
        try:
            return self.session.transient(stop, LARGEST_STEP, self.names), stop
        finally:
            if case is not None:
                for net in case.nets:
                    self.session.command(hits.alter(net, 0.0, at, self.shape))


class Held:
    """A cell in hold with one storage net forced to its wrong level by a source and a current into the keeper node.

    With one loop held wrong the C-element drives the keeper node neither way,
    so the keeper alone holds it.
    """

    def __init__(self, job):
        self.job = job
        self.cell = cells.load(job["cell"])
        timing = self.cell.timing
        vdd, stored, held, keeper = job["vdd"], job["stored"], job["held"], job["keeper"]
        netlist = job["netlist"]
        self.expected = levels(self.cell, stored, timing.output.lower(), "xdut.")
        self.level = self.expected[f"xdut.{keeper}"]
        lines = [
            f"* keeper bench, {self.cell.name} holding {stored} with {held} held wrong",
            f".include {Path(job['header']).resolve()}",
            f".include {Path(netlist).resolve()}",
            f".option {OPTIONS}",
            f"vvdd VDD 0 {vdd}",
            "vvss VSS 0 0",
            f"vd D 0 {vdd * stored}",
            "vclk CLK 0 0",
            f"vclkb CLKB 0 {vdd}",
        ]
        nets = {timing.data: "D", timing.enable: "CLK", timing.complement: "CLKB", timing.output: timing.output, "VDD": "VDD", "VSS": "VSS"}
        lines.append(instance("xdut", self.cell.name, netlist, nets))
        lines.append(f"cload {timing.output} 0 {LOAD:.3g}")
        lines.append(f"vheld xdut.{held} 0 {vdd * (1 - self.expected[f'xdut.{held}'])}")
        lines.append(f"istatic xdut.{keeper} 0 pwl(0 0 1 0)")
        for node, level in self.expected.items():
            if node.startswith("xdut.") and node != f"xdut.{held}":
                lines.append(f".ic v({node})={vdd * level}")
        lines.append(".end")
        self.deck = "\n".join(lines) + "\n"
        self.names = list(self.expected)

    def open(self, folder):
        self.session = Session(self.deck, folder, osdi())
        return self.session

    def push(self, amps, window):
        """Whether the keeper node and the output keep their levels through a current of amps from HELD_START for window, away from the keeper node's level."""
        sign = 1 if self.level else -1
        stop = HELD_START + STATIC_RAMP + window
        points = [(0.0, 0.0), (HELD_START, 0.0), (HELD_START + STATIC_RAMP, sign * amps), (stop, sign * amps)]
        self.session.alter_source("istatic", points)
        waves = self.session.transient(stop, LARGEST_STEP, self.names)
        vdd = self.job["vdd"]
        return all((waves.at(name, stop) >= THRESHOLD * vdd) == bool(self.expected[name])
                   for name in (f"xdut.{self.job['keeper']}", self.cell.timing.output.lower()))


def held(job):
    """Whether the keeper keeps its node and the output through the static current with one net held wrong, and the current it holds.

    The held current is the greatest steady current that the keeper holds for
    HELD_WINDOW, bisected between 0 and CEILING_AMPS. A keeper that holds the
    ceiling leaves it undecided, which fails.
    """
    deck = Held(job)
    session = deck.open(job["folder"])
    try:
        loss = not deck.push(STATIC_AMPS, STATIC_TIME)
        if deck.push(CEILING_AMPS, HELD_WINDOW):
            raise UpsetBenchError(f"the keeper holds {job['keeper']} of {deck.cell.name} with {job['held']} held wrong against "
                                  f"{CEILING_AMPS * 1e6:g} uA, so its current is undecided")
        low, high = 0.0, CEILING_AMPS
        for _ in range(HELD_STEPS):
            middle = (low + high) / 2
            if deck.push(middle, HELD_WINDOW):
                low = middle
            else:
                high = middle
    finally:
        session.close()
    return [{"held": job["held"], "stored": job["stored"], "loss": loss, "held_ua": low * 1e6}], session.runs


def wire(segment):
    return "D" if segment == WIRE_SEGMENTS else f"d_{segment}"


def instance(name, cell, netlist, nets):
    try:
        return pulse.instance(name, cell, netlist, nets)
    except pulse.PulseError as error:
        raise UpsetBenchError(str(error)) from None


def work(job):
    """Runs one chunk of cases in its own folder and libngspice, and returns their outcomes."""
    deck = Deck(job)
    session = deck.open(job["folder"])
    cell = deck.cell
    found = []
    try:
        for case in job["cases"]:
            at = job["times"][case.moment]
            waves, stop = deck.run(case, at)
            found.append(upset.judge(case, waves, job["vdd"], cell, at, stop, job["keeper"]))
    finally:
        session.close()
    return found, session.runs


def reference(job, times):
    """An unhit run of each stored value, checked to hold the old value, write the new one and keep it past every read."""
    deck = Deck(job)
    session = deck.open(job["folder"])
    try:
        waves, stop = deck.run(None, max(times.values()))
    finally:
        session.close()
    vdd, cell, output = job["vdd"], deck.cell, deck.cell.timing.output.lower()
    if not settled(waves, LEAD, levels(cell, 1 - job["stored"], output, "xdut."), vdd):
        raise UpsetBenchError(f"{cell.name} does not hold {1 - job['stored']} before the pulse")
    for moment, at in times.items():
        if not settled(waves, at + upset.READ_AFTER, levels(cell, job["stored"], output, "xdut."), vdd):
            raise UpsetBenchError(f"the far-end pulse does not leave {cell.name} at {job['stored']} by the read after the {moment} hit")
    if not settled(waves, stop, levels(cell, job["stored"], output, "xdut."), vdd):
        raise UpsetBenchError(f"{cell.name} does not hold {job['stored']} against the static current with nothing hit")
    return waves, session.runs


def written(waves, cell, stored, vdd):
    """Time at which each storage node and the output cross mid-rail towards the written value."""
    found = {}
    for name, level in levels(cell, stored, cell.timing.output.lower(), "xdut.").items():
        found[name.removeprefix("xdut.")] = waves.crossing(name, vdd / 2, bool(level), LEAD)
    return found


def chunks(base, cases, folder, count):
    found = []
    for stored in (0, 1):
        mine = [case for case in cases if case.stored == stored]
        parts = [mine[index::count] for index in range(count)]
        for index, part in enumerate(parts):
            if part:
                found.append(base | {"stored": stored, "cases": part, "folder": str(Path(folder) / f"{stored}_{index}")})
    return found


def picoseconds(seconds):
    return None if seconds is None else seconds * 1e12


def inputs(environment):
    """Corner, model header, netlist, run folder, wire and hit of a bench run that `signoff` starts."""
    place = pulse.corner(environment)
    header = Path(pulse.setting(environment, "SIGNOFF_HEADER"))
    netlist = Path(pulse.setting(environment, "SIGNOFF_NETLIST"))
    folder = Path(pulse.setting(environment, "SIGNOFF_DIR"))
    rc = pulse.wire_rc(Path(pulse.setting(environment, "FLOW_HOME")) / pulse.SETRC)
    shape = hits.from_environment(environment)
    for path in (header, netlist):
        if not path.is_file():
            raise UpsetBenchError(f"no file {path}")
    return place, header, netlist, folder, rc, shape


def prepare(name, environment):
    """The cell, its hardening and nets, the far-end pulse replayed and the unhit references of a bench run, with its base job."""
    place, header, netlist, folder, rc, shape = inputs(environment)
    cell_path = ROOT / "cells" / name / f"{name}.toml"
    cell = cells.load(cell_path)
    storage, listed, keeper, held_wrong = hardening(cell_path)
    nets = internal_nets(netlist, name)
    kinds = diffusions(netlist, name)
    missing = [node for node in storage if node not in nets]
    if missing:
        raise UpsetBenchError(f"storage nodes {', '.join(missing)} are no internal nets of {name} in {netlist}")

    # far-end pulse of the rated load
    load = pulse.Load(header, netlist, cells.load(pulse.LATCH_CELL), rc, place.vdd)
    load_waves = load.run(folder / "pulse")
    rows = pulse.measure(load_waves, load.stimulus.edges, load.stimulus.ends, place.vdd)
    played = replay(load_waves, rows, place.vdd)
    times = upset.moments(played["closing"], played["end"])

    base = {"cell": str(cell_path), "netlist": str(netlist), "header": str(header), "vdd": place.vdd, "rc": rc,
            "shape": (shape.charge, shape.rise, shape.fall), "nets": nets, "keeper": keeper, "replay": played, "times": times,
            "static": True}
    return {"place": place, "folder": folder, "cell": cell, "shape": shape, "nets": nets, "kinds": kinds, "listed": listed,
            "keeper": keeper, "held_wrong": held_wrong, "played": played, "times": times, "base": base, "runs": 1}


def references(setup, base):
    """The unhit run of each stored value with the times at which its nodes are written, and the transients they took."""
    found, writes, runs = {}, {}, 0
    for stored in (0, 1):
        found[stored], count = reference(base | {"stored": stored, "cases": [], "folder": str(setup["folder"] / f"reference_{stored}")},
                                         setup["times"])
        writes[stored] = written(found[stored], setup["cell"], stored, setup["place"].vdd)
        runs += count
    return found, writes, runs


def outcome_records(outcomes):
    return [asdict(outcome.case) | {"kind": outcome.kind(), "wrong": list(outcome.wrong), "recovery_ps": picoseconds(outcome.recovery)}
            for outcome in outcomes]


def bench(name, environment, processes=None):
    start = time.monotonic()
    setup = prepare(name, environment)
    place, folder, cell, base, keeper = setup["place"], setup["folder"], setup["cell"], setup["base"], setup["keeper"]
    processes = processes or workers()
    waves, writes, runs = references(setup, base)
    runs += setup["runs"]

    # the keeper with each loop held wrong, both stored values
    jobs = [base | {"held": net, "stored": stored, "folder": str(folder / f"held_{net}_{stored}")}
            for net in setup["held_wrong"] for stored in (0, 1)]
    upset.within_budget(runs + HELD_RUNS * len(jobs))
    keeps, count = upset.pooled(held, jobs, processes) if jobs else ([], 0)
    runs += count

    # every net at the full charge, then the smaller charges where that did not simply hold
    first = upset.singles(setup["nets"], setup["kinds"], waves, setup["times"], place.vdd)
    outcomes, runs = upset.staged(first, runs, lambda cases, stage: upset.pooled(work, chunks(base, cases, folder / stage, processes), processes))

    good, broken = upset.monotone(outcomes)
    if broken:
        shown = ", ".join(f"{nets[0]} pulled {upset.SENSE_NAMES[senses[0]]} holding {stored} at {moment}"
                          for nets, senses, stored, moment in broken[:4])
        raise UpsetBenchError(f"{len(broken)} charge ladders fail below a charge that holds ({shown}), "
                              "so a net that holds at the full charge may not hold below it")
    found = upset.tally(outcomes)
    losses = sum(keep["loss"] for keep in keeps)
    found["upsets"] += losses
    found |= {"keeper_losses": losses, "keeper_checks": len(keeps), "runs": runs, "nets": len(setup["nets"]),
              "monotone_nets": len(good), "pulse_width_ps": setup["played"]["width"] * 1e12,
              "recovery_ps": upset.slowest_recovery(outcomes) * 1e12}
    if keeps:
        found["keeper_least_ua"] = min(keep["held_ua"] for keep in keeps)
    if keeper:
        found["write_margin_ps"] = (setup["played"]["closing"] - max(writes[stored][keeper] for stored in writes)) * 1e12
    record = {"cell": name, "corner": place.name, "netlist": base["netlist"], "nets": setup["nets"],
              "diffusions": {net: sorted(kinds) for net, kinds in setup["kinds"].items()}, "listed_pairs": setup["listed"],
              "keeper": keeper, "held": keeps, "times": setup["times"], "closing": setup["played"]["closing"], "written": writes,
              "ck_edge": setup["played"]["ck_edge"], "charge_fc": setup["shape"].charge * 1e15, "figures": found,
              "seconds": round(time.monotonic() - start, 1), "processes": processes, "outcomes": outcome_records(outcomes)}
    (folder / "seu.json").write_text(json.dumps(record, indent=1) + "\n")
    return found


def command(run, description, label, argv=None, environment=None):
    """Runs a bench on one cell named on the command line, and prints its figures, or its failure and exits 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    start = time.monotonic()
    try:
        found = run(arguments.cell, environment)
        pulse.finite_figures(found)
    except (UpsetBenchError, upset.UpsetError, hits.HitError, NetlistError, pulse.PulseError, BenchError, SimulationError,
            MeasureError, cells.CellError, OSError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    pulse.print_figures(found)
    print(f"{label} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


def main(argv=None, environment=None):
    return command(bench, "single-node hits on every internal net of a latch", "upset bench", argv, environment)


if __name__ == "__main__":
    sys.exit(main())
