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
from vettedlatch.char.waves import MeasureError
from vettedlatch.hardening import hit as hits
from vettedlatch.hardening import upset
from vettedlatch.hardening.netlist import NetlistError, internal_nets

ROOT = Path(__file__).resolve().parents[1]
DRIVER = "sg13g2_inv_1"
DRIVER_PINS = {"A": "din", "Y": "d_0"}
WIRE_UM = 100
WIRE_SEGMENTS = 4
LOAD = 5e-15
LEAD = 0.2e-9

# A steady current that pushes the keeper node away from its level after the read. It is some
# two thousand times the 1 nA of leakage that moves a floating m at 125 C, a quarter of the least
# that the keeper of ve_sehpl_x1 holds against at ss, and within the window it moves a node of
# up to 9 fF, held by charge alone, across the whole supply at ss.
STATIC_AMPS = 2e-6
STATIC_TIME = 5e-9
STATIC_RAMP = 50e-12


class UpsetBenchError(Exception):
    pass


def hardening(path):
    """Storage nodes, listed redundant pairs and the keeper node of a cell, from its description."""
    table = cells.read_toml(path).get("storage", {})
    nodes = table.get("nodes", [])
    listed = table.get("redundant_pairs", [])
    keeper = table.get("keeper")
    if any(len(pair) != 2 or any(node not in nodes for node in pair) for pair in listed):
        raise UpsetBenchError(f"{path}: every redundant pair must name two storage nodes")
    if keeper is not None and keeper not in nodes:
        raise UpsetBenchError(f"{path}: the keeper node {keeper!r} is not a storage node")
    return nodes, [tuple(pair) for pair in listed], keeper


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
        if job["keeper"]:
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
        if not keeper:
            return
        level = levels(self.cell, self.job["stored"])[keeper]
        amps = STATIC_AMPS if level else -STATIC_AMPS
        points = [(0.0, 0.0), (read, 0.0), (read + STATIC_RAMP, amps), (stop, amps)]
        self.session.alter_source("istatic", points)

    def run(self, case, at):
        """One transient with case's hit at time at; None hits nothing."""
        read = at + upset.READ_AFTER
        stop = read + STATIC_TIME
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


def bench(name, environment, processes=None):
    start = time.monotonic()
    place, header, netlist, folder, rc, shape = inputs(environment)
    cell_path = ROOT / "cells" / name / f"{name}.toml"
    cell = cells.load(cell_path)
    storage, listed, keeper = hardening(cell_path)
    nets = internal_nets(netlist, name)
    missing = [node for node in storage if node not in nets]
    if missing:
        raise UpsetBenchError(f"storage nodes {', '.join(missing)} are no internal nets of {name} in {netlist}")
    processes = processes or workers()

    # far-end pulse of the rated load
    load = pulse.Load(header, netlist, cells.load(pulse.LATCH_CELL), rc, place.vdd)
    load_waves = load.run(folder / "pulse")
    rows = pulse.measure(load_waves, load.stimulus.edges, load.stimulus.ends, place.vdd)
    played = replay(load_waves, rows, place.vdd)
    times = upset.moments(played["closing"], played["end"])
    runs = 1

    base = {"cell": str(cell_path), "netlist": str(netlist), "header": str(header), "vdd": place.vdd, "rc": rc,
            "shape": (shape.charge, shape.rise, shape.fall), "nets": nets, "keeper": keeper, "replay": played, "times": times}
    references, writes = {}, {}
    for stored in (0, 1):
        references[stored], count = reference(base | {"stored": stored, "cases": [], "folder": str(folder / f"reference_{stored}")}, times)
        writes[stored] = written(references[stored], cell, stored, place.vdd)
        runs += count

    # every net at the full charge, then the smaller charges where that did not simply hold
    first = upset.singles(nets, references, times, place.vdd) + upset.pairs(storage, references, times, place.vdd)
    outcomes, runs = upset.staged(first, runs, lambda cases, stage: upset.pooled(work, chunks(base, cases, folder / stage, processes), processes))

    good, broken = upset.monotone(outcomes)
    if broken:
        shown = ", ".join(f"{nets[0]} holding {stored} at {moment}" for nets, stored, moment in broken[:4])
        raise UpsetBenchError(f"{len(broken)} charge ladders fail below a charge that holds ({shown}), "
                              "so a net that holds at the full charge may not hold below it")
    found = upset.tally(outcomes, listed)
    found |= {"runs": runs, "nets": len(nets), "monotone_nets": len(good), "pulse_width_ps": played["width"] * 1e12,
              "recovery_ps": upset.slowest_recovery(outcomes) * 1e12}
    if keeper:
        found["write_margin_ps"] = (played["closing"] - max(writes[stored][keeper] for stored in writes)) * 1e12
    record = {"cell": name, "corner": place.name, "netlist": str(netlist), "nets": nets, "listed_pairs": listed, "keeper": keeper,
              "times": times, "closing": played["closing"], "written": writes, "ck_edge": played["ck_edge"], "charge_fc": shape.charge * 1e15, "figures": found,
              "seconds": round(time.monotonic() - start, 1), "processes": processes,
              "outcomes": [asdict(outcome.case) | {"kind": outcome.kind(), "wrong": list(outcome.wrong), "recovery_ps": picoseconds(outcome.recovery)}
                           for outcome in outcomes]}
    (folder / "seu.json").write_text(json.dumps(record, indent=1) + "\n")
    return found


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description="single-node and pair hits on every internal net of a latch")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    start = time.monotonic()
    try:
        found = bench(arguments.cell, environment)
        pulse.finite_figures(found)
    except (UpsetBenchError, upset.UpsetError, hits.HitError, NetlistError, pulse.PulseError, BenchError, SimulationError,
            MeasureError, cells.CellError, OSError) as error:
        print(f"upset bench failed: {error}", file=sys.stderr)
        return 1
    pulse.print_figures(found)
    print(f"upset bench took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
