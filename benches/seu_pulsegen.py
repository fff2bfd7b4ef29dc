import concurrent.futures
import json
import multiprocessing
import os
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from dataclasses import asdict, dataclass
from pathlib import Path

from benches import pulse, seu
from vettedlatch.char import cell as cells
from vettedlatch.char.bench import LARGEST_STEP, BenchError, levels, osdi, settled
from vettedlatch.char.ngspice import Session, SimulationError
from vettedlatch.char.run import workers
from vettedlatch.char.trial import THRESHOLD
from vettedlatch.char.waves import MeasureError
from vettedlatch.hardening import hit as hits
from vettedlatch.hardening import upset
from vettedlatch.hardening.netlist import NetlistError, diffusions, internal_nets

HIT = 1e-9
READ = HIT + upset.READ_AFTER
BUDGET = 300
CK_LEVELS = {"ck low": 0, "ck high": 1}


class PulsegenBenchError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    """One hit and the taps whose latch it wrote, and those whose CLK or CLKB it pushed through mid-rail."""

    case: upset.Case
    written: tuple
    pulsed: tuple

    @property
    def held(self):
        return not self.written

    def kind(self):
        if self.written:
            return "false write"
        return "pulse" if self.pulsed else "held"


class Steady:
    """CK held at one level and D at the complement of the value that every latch stores."""

    def __init__(self, vdd, ck, stored, stop=READ):
        self.vdd, self.stop, self.start_value = vdd, stop, stored
        self.levels = {"CK": ck, "D": 1 - stored}

    def points(self, pin):
        volts = self.vdd * self.levels[pin]
        return [(0.0, volts), (self.stop, volts)]


def tap_levels(latch, tap, stored):
    return levels(latch, stored, pulse.net("Q", tap), f"xl{tap}.")


def written(waves, latch, stored, vdd, read=READ):
    """Taps whose latch output or a storage node is no longer within 10% of the rail of the held value at read."""
    return tuple(tap for tap in range(1, pulse.TAPS + 1) if not settled(waves, read, tap_levels(latch, tap, stored), vdd))


def pulsed(waves, vdd, start=HIT, stop=READ):
    """Taps, the generator's output at 0 included, where CLK rises or CLKB falls through mid-rail between start and stop."""
    found = []
    for tap in range(pulse.TAPS + 1):
        for pin, rising in (("CLK", True), ("CLKB", False)):
            name = pulse.net(pin, tap)
            if name not in waves.vectors:
                raise MeasureError(f"no vector {name}")
            try:
                waves.crossing(name, THRESHOLD * vdd, rising, start, stop)
            except MeasureError:
                continue
            found.append(tap)
            break
    return tuple(found)


def judge(case, waves, latch, vdd):
    return Outcome(case, written(waves, latch, case.stored, vdd), pulsed(waves, vdd))


def tally(outcomes):
    """Figures from the outcomes at the full charge. A hit counts once however many latches it writes."""
    full = [outcome for outcome in outcomes if outcome.case.fraction == 1.0]
    return {
        "false_writes": sum(bool(outcome.written) for outcome in full),
        "pulses_without_write": sum(bool(outcome.pulsed) and not outcome.written for outcome in full),
        "hits": len(full),
    }


def least_writes(outcomes):
    """The least fraction of the charge that writes, for each hit, a net in one sense, that writes at the full charge."""
    found = {}
    for outcome in outcomes:
        case = outcome.case
        if outcome.written:
            key = (case.nets[0], case.senses[0], case.stored, case.moment)
            found[key] = min(found.get(key, 1.0), case.fraction)
    return found


def within_budget(runs):
    return upset.within_budget(runs, BUDGET)


class Deck:
    """The rated load of the pulse bench with CK and D steady and a silent hit source on every internal net of the generator."""

    def __init__(self, job):
        self.latch = cells.load(pulse.LATCH_CELL)
        self.shape = hits.Shape(*job["shape"])
        stimulus = Steady(job["vdd"], CK_LEVELS[job["ck"]], job["stored"])
        sources = [hits.source(net, f"xgen.{net}", self.shape) for net in job["nets"]]
        self.load = pulse.Load(job["header"], job["netlist"], self.latch, tuple(job["rc"]), job["vdd"], stimulus, sources)
        self.names = self.load.names() + [f"xgen.{net}" for net in job["nets"]]

    def open(self, folder):
        self.session = Session(self.load.deck, folder, osdi())
        return self.session

    def run(self, case):
        """One transient with case's hit at HIT; None hits nothing."""
        if case is not None:
            amplitude = case.senses[0] * self.shape.amplitude(self.shape.charge * case.fraction)
            self.session.command(hits.alter(case.nets[0], amplitude, HIT, self.shape))
        try:
            return self.session.transient(READ, LARGEST_STEP, self.names)
        finally:
            if case is not None:
                self.session.command(hits.alter(case.nets[0], 0.0, HIT, self.shape))


def work(job):
    """Runs one chunk of hits in its own folder and libngspice, and returns their outcomes."""
    deck = Deck(job)
    session = deck.open(job["folder"])
    found = []
    try:
        for case in job["cases"]:
            found.append(judge(case, deck.run(case), deck.latch, job["vdd"]))
    finally:
        session.close()
    return found, session.runs


def reference(job):
    """An unhit run, checked to write nothing and pulse nowhere, and the level of each internal net at the hit time."""
    deck = Deck(job)
    session = deck.open(job["folder"])
    try:
        waves = deck.run(None)
    finally:
        session.close()
    vdd, stored, held = job["vdd"], job["stored"], f"{job['ck']}, latches holding {job['stored']}"
    for tap in range(1, pulse.TAPS + 1):
        if not settled(waves, HIT, tap_levels(deck.latch, tap, stored), vdd):
            raise PulsegenBenchError(f"latch {tap} does not hold {stored} at the hit time with nothing hit ({held})")
    wrong = written(waves, deck.latch, stored, vdd)
    if wrong:
        raise PulsegenBenchError(f"latches {', '.join(map(str, wrong))} are written with nothing hit ({held})")
    noisy = pulsed(waves, vdd, 0.0)
    if noisy:
        raise PulsegenBenchError(f"CLK or CLKB crosses mid-rail at taps {', '.join(map(str, noisy))} with nothing hit ({held})")
    return {net: waves.at(f"xgen.{net}", HIT) for net in job["nets"]}, session.runs


def singles(nets, kinds, references, vdd):
    """Every internal net alone at the full charge, in each sense that a strike can give it at its level in the reference."""
    found = []
    for (stored, ck), volts in sorted(references.items()):
        for net in nets:
            for direction in upset.senses(volts[net], vdd, kinds[net]):
                found.append(upset.Case((net,), (direction,), stored, ck))
    return found


def chunks(base, cases, folder, count):
    """Jobs of at most count parts of the cases of each stored value and CK level."""
    found = []
    for stored in (0, 1):
        for ck in CK_LEVELS:
            mine = [case for case in cases if case.stored == stored and case.moment == ck]
            for index in range(count):
                part = mine[index::count]
                if part:
                    place = Path(folder) / f"{stored}_{ck.replace(' ', '_')}_{index}"
                    found.append(base | {"stored": stored, "ck": ck, "cases": part, "folder": str(place)})
    return found


def pool_run(function, jobs, processes):
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(processes, mp_context=context, max_tasks_per_child=1) as pool:
        return list(pool.map(function, jobs))


def bench(environment, processes=None):
    place, header, netlist, folder, rc, shape = seu.inputs(environment)
    nets = internal_nets(netlist, pulse.GENERATOR)
    kinds = diffusions(netlist, pulse.GENERATOR)
    latch = cells.load(pulse.LATCH_CELL)
    missing = [node for node in latch.storage if node not in internal_nets(netlist, pulse.LATCH)]
    if missing:
        raise PulsegenBenchError(f"storage nodes {', '.join(missing)} are no internal nets of {pulse.LATCH} in {netlist}")
    processes = processes or workers()

    # unhit references
    base = {"netlist": str(netlist), "header": str(header), "vdd": place.vdd, "rc": rc,
            "shape": (shape.charge, shape.rise, shape.fall), "nets": nets}
    settings = [(stored, ck) for stored in (0, 1) for ck in CK_LEVELS]
    runs = 0
    within_budget(runs + len(settings))
    jobs = [base | {"stored": stored, "ck": ck, "folder": str(folder / f"reference_{stored}_{ck.replace(' ', '_')}")}
            for stored, ck in settings]
    references = {}
    for setting, (volts, count) in zip(settings, pool_run(reference, jobs, processes)):
        references[setting] = volts
        runs += count

    # every net at the full charge, then the smaller charges of the hits that write
    first = singles(nets, kinds, references, place.vdd)
    outcomes, runs = upset.staged(first, runs, lambda cases, stage: upset.pooled(work, chunks(base, cases, folder / stage, processes), processes),
                                  BUDGET)

    _, broken = upset.monotone(outcomes)
    if broken:
        shown = ", ".join(f"{hit[0]} pulled {upset.SENSE_NAMES[senses[0]]} with {moment}, latches holding {stored}"
                          for hit, senses, stored, moment in broken[:4])
        raise PulsegenBenchError(f"{len(broken)} charge ladders write below a charge that does not ({shown}), "
                                 "so a hit that does not write at the full charge may write below it")
    least = least_writes(outcomes)
    found = tally(outcomes) | {"runs": runs, "nets": len(nets)}
    record = {"cell": pulse.GENERATOR, "corner": place.name, "netlist": str(netlist), "nets": nets, "taps": pulse.TAPS,
              "hit_time": HIT, "read_time": READ, "charge_fc": shape.charge * 1e15, "figures": found,
              "references": [{"stored": stored, "ck": ck, "levels": volts} for (stored, ck), volts in sorted(references.items())],
              "least_writes": [{"net": net, "sense": sense, "stored": stored, "ck": ck, "fraction": fraction}
                               for (net, sense, stored, ck), fraction in sorted(least.items())],
              "outcomes": [asdict(outcome.case) | {"charge_fc": shape.charge * outcome.case.fraction * 1e15, "kind": outcome.kind(),
                                                   "written": list(outcome.written), "pulsed": list(outcome.pulsed)}
                           for outcome in outcomes]}
    (folder / "seu_pulsegen.json").write_text(json.dumps(record, indent=1) + "\n")
    return found, least


def main(environment=None):
    environment = os.environ if environment is None else environment
    start = time.monotonic()
    try:
        found, least = bench(environment)
        pulse.finite_figures(found)
    except (PulsegenBenchError, seu.UpsetBenchError, upset.UpsetError, hits.HitError, NetlistError, pulse.PulseError, BenchError, SimulationError,
            MeasureError, cells.CellError, BrokenProcessPool, OSError) as error:
        print(f"pulse generator upset bench failed: {error}", file=sys.stderr)
        return 1
    for (net, sense, stored, ck), fraction in sorted(least.items()):
        print(f"a hit pulling {net} {upset.SENSE_NAMES[sense]} with {ck} writes latches holding {stored} from {fraction:g} of qhit_fc",
              file=sys.stderr)
    pulse.print_figures(found)
    print(f"pulse generator upset bench took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
