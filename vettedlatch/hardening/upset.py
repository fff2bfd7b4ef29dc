import concurrent.futures
import itertools
import multiprocessing
from dataclasses import dataclass

import numpy

from vettedlatch.char.bench import levels, settled
from vettedlatch.char.trial import THRESHOLD
from vettedlatch.char.waves import MeasureError

FRACTIONS = (1 / 16, 1 / 8, 1 / 4, 1 / 2, 1.0)
BEFORE_CLOSING = (200e-12, 100e-12, 50e-12)
HOLD_AFTER = 1e-9
READ_AFTER = 3e-9
BUDGET = 600
BAND = 0.1
SENSE_NAMES = {1: "down", -1: "up"}


class UpsetError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One hit: the nets hit together, each with its sense (1 draws charge out of a high net, -1 puts it into a low one)."""

    nets: tuple
    senses: tuple
    stored: int
    moment: str
    fraction: float = 1.0

    @property
    def pair(self):
        return len(self.nets) == 2


@dataclass(frozen=True)
class Outcome:
    case: Case
    upset: bool
    static_loss: bool
    latent: bool
    glitch: bool
    wrong: tuple = ()
    recovery: float | None = None

    @property
    def flipped(self):
        return self.upset or self.static_loss

    @property
    def held(self):
        return not (self.flipped or self.latent or self.glitch)

    def kind(self):
        if self.flipped:
            return "static loss" if self.static_loss and not self.upset else "upset"
        if self.latent:
            return "latent"
        return "transient" if self.glitch else "held"


def moments(closing, end):
    """Hit times by name: 1 ns after the pulse has ended, and 200, 100 and 50 ps before its closing edge."""
    found = {"hold": end + HOLD_AFTER}
    for before in BEFORE_CLOSING:
        found[f"close-{before * 1e12:.0f}"] = closing - before
    return found


def senses(volts, vdd, kinds):
    """The senses in which a strike can hit a net at volts whose drains and sources have the diffusion types kinds.

    A strike pulls a net down through an n+ diffusion (sense 1) and up through
    a p+ one (sense -1), and is hit only where that moves it off its level. A
    net at or above 90% of the swing can only be pulled down, one at or below
    10% only up, and one between is hit in each sense that its diffusions
    allow.
    """
    found = []
    if "n" in kinds and volts > BAND * vdd:
        found.append(1)
    if "p" in kinds and volts < (1 - BAND) * vdd:
        found.append(-1)
    return tuple(found)


def singles(nets, kinds, references, times, vdd):
    """Every internal net alone in each sense a strike can give, both stored values, every hit time, at the full charge."""
    found = []
    for stored, waves in sorted(references.items()):
        for moment, time in times.items():
            for net in nets:
                for direction in senses(waves.at(f"xdut.{net}", time), vdd, kinds[net]):
                    found.append(Case((net,), (direction,), stored, moment))
    return found


def pairs(nets, kinds, references, times, vdd):
    """Every pair of nets hit together in each pair of senses a strike can give, both stored values, every hit time, at the full charge."""
    found = []
    for stored, waves in sorted(references.items()):
        for moment, time in times.items():
            allowed = {net: senses(waves.at(f"xdut.{net}", time), vdd, kinds[net]) for net in nets}
            for first, second in itertools.combinations(nets, 2):
                for both in itertools.product(allowed[first], allowed[second]):
                    found.append(Case((first, second), both, stored, moment))
    return found


def ladder(outcomes):
    """The smaller charges of every single-net case that did not simply hold at the full charge."""
    found = []
    for outcome in outcomes:
        case = outcome.case
        if case.pair or case.fraction != 1.0 or outcome.held:
            continue
        for fraction in FRACTIONS[:-1]:
            found.append(Case(case.nets, case.senses, case.stored, case.moment, fraction))
    return found


def within_budget(runs, budget=BUDGET):
    if runs > budget:
        raise UpsetError(f"the bench needs {runs} transient runs, over its budget of {budget}")
    return runs


def pooled(function, jobs, processes):
    """Outcomes and transient runs of jobs that function runs in a spawn pool, each job in a fresh process."""
    context = multiprocessing.get_context("spawn")
    outcomes, runs = [], 0
    with concurrent.futures.ProcessPoolExecutor(processes, mp_context=context, max_tasks_per_child=1) as pool:
        for found, count in pool.map(function, jobs):
            outcomes += found
            runs += count
    return outcomes, runs


def staged(first, runs, run, budget=BUDGET):
    """The full-charge cases, then the ladder of those that did not hold, each stage checked against the budget first.

    run takes the cases and a stage name and returns their outcomes and transient runs.
    """
    within_budget(runs + len(first), budget)
    outcomes, count = run(first, "full")
    runs += count
    second = ladder(outcomes)
    within_budget(runs + len(second), budget)
    if second:
        more, count = run(second, "ladder")
        outcomes += more
        runs += count
    return outcomes, runs


def monotone(outcomes):
    """Nets whose every charge ladder holds below some charge and fails from it on, and the ladders that do not.

    A ladder is one net hit in one sense at one stored value and time. One
    that fails at a charge and holds at a larger one breaks the premise that a
    net holding at the full charge holds at every smaller one.
    """
    ladders = {}
    for outcome in outcomes:
        case = outcome.case
        if not case.pair:
            ladders.setdefault((case.nets, case.senses, case.stored, case.moment), []).append(outcome)
    good, broken = set(), []
    for key, rungs in ladders.items():
        if len(rungs) < 2:
            continue
        rungs.sort(key=lambda outcome: outcome.case.fraction)
        failing = [not outcome.held for outcome in rungs]
        if failing != sorted(failing):
            broken.append(key)
        else:
            good.add(key[0][0])
    for key in broken:
        good.discard(key[0][0])
    return sorted(good), broken


def judge(case, waves, vdd, cell, hit, stop, keeper=None):
    """The outcome of one hit, from the output and storage nodes read 3 ns after it and the keeper node at stop.

    An upset is an output on the wrong side of mid-rail at the read. A glitch
    is an output that crosses mid-rail away from its level after the hit. A
    latent flip leaves a storage node off its rail while the output is right.
    A static loss is the output or the keeper node on the wrong side at stop,
    after a steady current has pushed the keeper node away from its level.
    The recovery time is None for an upset or a static loss, and wherever a
    storage node or the output stands outside its band at the read.
    """
    output = cell.timing.output.lower()
    read = hit + READ_AFTER
    expected = levels(cell, case.stored, output, "xdut.")
    middle = THRESHOLD * vdd

    def wrong_side(name, time):
        return (waves.at(name, time) >= middle) != bool(expected[name])

    upset = wrong_side(output, read)
    try:
        waves.crossing(output, middle, not expected[output], hit, read)
        glitch = True
    except MeasureError:
        glitch = False
    stored = {name: level for name, level in expected.items() if name != output}
    wrong = tuple(sorted(name.removeprefix("xdut.") for name, level in stored.items()
                         if not settled(waves, read, {name: level}, vdd)))
    static_loss = wrong_side(output, stop) or (keeper is not None and wrong_side(f"xdut.{keeper}", stop))
    recovery = None if upset or static_loss else recovery_time(waves, expected, vdd, hit, read)
    return Outcome(case, upset, static_loss, bool(wrong) and not upset, glitch, wrong, recovery)


def recovery_time(waves, expected, vdd, hit, read):
    """Time from hit until every named vector last comes back within 10% of the rail of its level, searched up to read.

    It is zero where nothing left its band, and None where a vector is still
    outside its band at read.
    """
    if not settled(waves, read, expected, vdd):
        return None
    last = hit
    for name, level in expected.items():
        edge = (1 - BAND) * vdd if level else BAND * vdd
        start = hit
        while True:
            try:
                entry = waves.crossing(name, edge, bool(level), start, read)
            except MeasureError:
                break
            last = max(last, entry)
            start = numpy.nextafter(entry, numpy.inf)
    return last - hit


def slowest_recovery(outcomes):
    """The greatest recovery time over the single-net hits in hold."""
    hold = [outcome for outcome in outcomes if not outcome.case.pair and outcome.case.moment == "hold"]
    undecided = [outcome for outcome in hold if outcome.recovery is None and not (outcome.flipped or outcome.latent)]
    if undecided:
        shown = ", ".join(f"{outcome.case.nets[0]} holding {outcome.case.stored} at {outcome.case.fraction:g} of the charge"
                          for outcome in undecided[:4])
        raise UpsetError(f"{len(undecided)} hits in hold leave the output right but outside its band at the read, "
                         f"so their recovery is not decided ({shown})")
    found = [outcome.recovery for outcome in hold if outcome.recovery is not None]
    if not found:
        raise UpsetError(f"none of the {len(hold)} single-net hits in hold recovered, so there is no recovery time")
    return max(found)


def pair_flips(outcomes):
    """Pairs that flip the cell together where neither net flips it alone, in the same sense, at the same value, time and charge."""
    alone = {(outcome.case.nets[0], outcome.case.senses[0], outcome.case.stored, outcome.case.moment, outcome.case.fraction)
             for outcome in outcomes if not outcome.case.pair and outcome.flipped}
    found = set()
    for outcome in outcomes:
        case = outcome.case
        if case.pair and outcome.flipped and not any((net, direction, case.stored, case.moment, case.fraction) in alone
                                                     for net, direction in zip(case.nets, case.senses)):
            found.add(frozenset(case.nets))
    return found


def tally(outcomes):
    """The single-hit figures from every outcome."""
    single = [outcome for outcome in outcomes if not outcome.case.pair]
    return {
        "upsets": sum(outcome.flipped for outcome in single),
        "static_losses": sum(outcome.static_loss and not outcome.upset for outcome in single),
        "latent": sum(outcome.latent and not outcome.flipped for outcome in single),
        "transients": sum(outcome.glitch and not outcome.flipped for outcome in single),
        "single_hits": len(single),
    }


def pair_tally(outcomes, listed_pairs):
    """The pair figures from every outcome, the single hits among them serving to tell which nets flip the cell alone."""
    listed = {frozenset(pair) for pair in listed_pairs}
    flipping = pair_flips(outcomes)
    return {
        "single_hits": sum(not outcome.case.pair for outcome in outcomes),
        "pair_hits": sum(outcome.case.pair for outcome in outcomes),
        "flipping_pair_hits": sum(outcome.case.pair and outcome.flipped for outcome in outcomes),
        "pair_flips": len(flipping & listed),
        "unlisted_pair_flips": len(flipping - listed),
    }
