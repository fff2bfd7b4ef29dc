import json
import time

from benches import pulse
from benches import seu
from vettedlatch.char.run import workers
from vettedlatch.hardening import upset

MOMENTS = ("hold", "close-200")
BUDGET = 700


def plan(setup, references):
    """Every net alone and every pair of nets, in each sense a strike can give, at the full charge and the bench's hit times."""
    times = {moment: setup["times"][moment] for moment in MOMENTS}
    vdd = setup["place"].vdd
    return (upset.singles(setup["nets"], setup["kinds"], references, times, vdd)
            + upset.pairs(setup["nets"], setup["kinds"], references, times, vdd))


def listed_nets(listed, nets, where):
    """Refuses a list of redundant pairs that names a net the netlist does not have, which the bench could never hit."""
    strays = sorted({net for pair in listed for net in pair if net not in nets})
    if strays:
        raise seu.UpsetBenchError(f"listed pairs name {', '.join(strays)}, which are no internal nets of {where}")


def flipping(outcomes):
    """The pair hits that flip the cell where neither net flips it alone, by pair."""
    pairs = upset.pair_flips(outcomes)
    found = {}
    for outcome in outcomes:
        case = outcome.case
        if case.pair and outcome.flipped and frozenset(case.nets) in pairs:
            found.setdefault(" ".join(sorted(case.nets)), []).append(
                {"nets": list(case.nets), "senses": list(case.senses), "stored": case.stored, "moment": case.moment})
    return found


def bench(name, environment, processes=None, budget=BUDGET):
    start = time.monotonic()
    setup = seu.prepare(name, environment)
    listed_nets(setup["listed"], setup["nets"], f"{name} in {setup['base']['netlist']}")
    base = setup["base"] | {"static": False, "times": {moment: setup["times"][moment] for moment in MOMENTS}}
    setup["times"] = base["times"]
    processes = processes or workers()
    references, _, runs = seu.references(setup, base)
    runs += setup["runs"]

    cases = plan(setup, references)
    upset.within_budget(runs + len(cases), budget)
    outcomes, count = upset.pooled(seu.work, seu.chunks(base, cases, setup["folder"] / "pairs", processes), processes)
    runs += count

    found = upset.pair_tally(outcomes, setup["listed"]) | {"runs": runs, "budget": budget, "nets": len(setup["nets"])}
    record = {"cell": name, "corner": setup["place"].name, "netlist": base["netlist"], "header": str(pulse.setting(environment, "SIGNOFF_HEADER")),
              "nets": setup["nets"], "diffusions": {net: sorted(kinds) for net, kinds in setup["kinds"].items()},
              "listed_pairs": setup["listed"], "times": base["times"], "charge_fc": setup["shape"].charge * 1e15, "figures": found,
              "flipping": flipping(outcomes), "job": base, "seconds": round(time.monotonic() - start, 1), "processes": processes,
              "outcomes": seu.outcome_records(outcomes)}
    (setup["folder"] / "pairs.json").write_text(json.dumps(record, indent=1) + "\n")
    return found


def main(argv=None, environment=None):
    return seu.command(bench, "every pair of internal nets of a latch hit together", "pair bench", argv, environment)


if __name__ == "__main__":
    raise SystemExit(main())
