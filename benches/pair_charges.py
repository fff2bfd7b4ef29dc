import argparse
import json
import sys
from pathlib import Path

from benches import seu
from vettedlatch.char.bench import BenchError
from vettedlatch.char.ngspice import SimulationError
from vettedlatch.char.run import workers
from vettedlatch.char.waves import MeasureError
from vettedlatch.hardening import upset

STEPS = 7


class ChargeError(Exception):
    pass


def load(folder):
    path = Path(folder) / "pairs.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ChargeError(f"cannot read {path}: {error}") from error
    for key in ("cell", "corner", "charge_fc", "flipping", "job"):
        if key not in record:
            raise ChargeError(f"{path} has no {key}")
    for pair, hits in record["flipping"].items():
        if not hits or any(sorted(hit.get("nets", [])) != sorted(pair.split()) or len(hit.get("senses", [])) != 2
                           or hit.get("stored") not in (0, 1) or hit.get("moment") not in record["job"]["times"] for hit in hits):
            raise ChargeError(f"{path}: the flipping hits of {pair} are garbled")
    return record


def least(cases, flips, steps=STEPS):
    """The least fraction of the full charge at which any of cases flips the cell, by bisection, and the case that gives it.

    flips(case, fraction) runs one hit. Every case must flip at the full
    charge. A later case is first tried at the least fraction found so far and
    searched only where it flips there, so the result is the least over all
    cases to within 2**-steps of the full charge.
    """
    best, chosen, runs = 1.0, None, 0
    for case in cases:
        if chosen is None:
            runs += 1
            if not flips(case, 1.0):
                raise ChargeError(f"{' and '.join(case.nets)} holding {case.stored} at {case.moment} holds at the full charge")
        else:
            runs += 1
            if not flips(case, best):
                continue
        low, high = 0.0, best
        for _ in range(steps):
            middle = (low + high) / 2
            runs += 1
            if flips(case, middle):
                high = middle
            else:
                low = middle
        best, chosen = high, case
    if chosen is None:
        raise ChargeError("no flipping hit to search")
    return best, chosen, runs


def runner(deck, job):
    """flips(case, fraction) for least: whether the case's hit at that fraction of the full charge flips the cell on deck."""

    def flips(case, fraction):
        moved = upset.Case(case.nets, case.senses, case.stored, case.moment, fraction)
        waves, stop = deck.run(moved, job["times"][case.moment])
        return upset.judge(moved, waves, job["vdd"], deck.cell, job["times"][case.moment], stop, job["keeper"]).flipped

    return flips


def search(job):
    """The least charge of one pair at one stored value over its flipping hits, in its own folder and libngspice."""
    deck = seu.Deck(job)
    session = deck.open(job["folder"])
    try:
        cases = [upset.Case(tuple(hit["nets"]), tuple(hit["senses"]), hit["stored"], hit["moment"]) for hit in job["hits"]]
        fraction, case, _ = least(cases, runner(deck, job))
    finally:
        session.close()
    return [{"pair": job["pair"], "fraction": fraction, "nets": list(case.nets), "senses": list(case.senses), "stored": case.stored,
             "moment": case.moment}], session.runs


def charges(folder, processes=None):
    record = load(folder)
    processes = processes or workers()
    jobs = []
    for pair, hits in sorted(record["flipping"].items()):
        for stored in (0, 1):
            mine = [hit for hit in hits if hit["stored"] == stored]
            if mine:
                jobs.append(record["job"] | {"pair": pair, "stored": stored, "hits": mine, "cases": [],
                                             "folder": str(Path(folder) / "charges" / f"{pair.replace(' ', '_')}_{stored}")})
    results, runs = upset.pooled(search, jobs, processes)
    pairs = {}
    for result in results:
        known = pairs.get(result["pair"])
        if known is None or result["fraction"] < known["fraction"]:
            pairs[result["pair"]] = result
    found = {"cell": record["cell"], "corner": record["corner"], "charge_fc": record["charge_fc"], "steps": STEPS, "runs": runs,
             "pairs": {pair: {"least_fc": item["fraction"] * record["charge_fc"], "nets": item["nets"], "senses": item["senses"],
                              "stored": item["stored"], "moment": item["moment"]} for pair, item in sorted(pairs.items())}}
    (Path(folder) / "pair_charges.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="least charge of each flipping pair of a pair bench run, by bisection")
    parser.add_argument("folder", help="a corner's run folder of the pair bench, with its pairs.json")
    arguments = parser.parse_args(argv)
    try:
        found = charges(arguments.folder)
    except (ChargeError, seu.UpsetBenchError, upset.UpsetError, BenchError, SimulationError, MeasureError, OSError) as error:
        print(f"pair charge search failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(found['pairs'])} pairs searched in {found['runs']} transient runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
