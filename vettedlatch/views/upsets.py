import argparse
import json
import math
import sys
from pathlib import Path

from vettedlatch.hardening.upset import SENSE_NAMES
from vettedlatch.views.sweep import list_table

MOMENTS = ("hold", "close-200", "close-100", "close-50")
PAIR_MOMENTS = ("hold", "close-200")
KINDS = ("upset", "static loss", "latent", "transient")
CORNERS = ("tt", "ss")
FIGURES = ("upsets", "static_losses", "latent", "transients", "single_hits", "keeper_losses", "keeper_checks", "runs", "recovery_ps")
PAIR_FIGURES = ("pair_hits", "flipping_pair_hits", "pair_flips", "unlisted_pair_flips", "single_hits", "runs", "budget")
LOST = ("upset", "static loss", "latent")
HELD = ("held", "stored", "loss", "held_ua")
HIT = ("nets", "senses", "stored", "moment")


class ReportError(Exception):
    pass


def read(path, keys):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if not isinstance(record, dict):
        raise ReportError(f"{path} holds no record")
    for key in keys:
        if key not in record:
            raise ReportError(f"{path} has no {key}")
    return record


def figures(record, names, path):
    if not isinstance(record["figures"], dict):
        raise ReportError(f"{path}: the figures are no table")
    for name in names:
        if not number(record["figures"].get(name)):
            raise ReportError(f"{path}: the figure {name} is missing or not a finite number")
    if not number(record["seconds"]):
        raise ReportError(f"{path}: the seconds are not a finite number")


def corner_of(record, corner, path):
    if record["corner"] != corner:
        raise ReportError(f"{path} is a record of {record['corner']!r}, not {corner}")


def load(folder, corner):
    path = Path(folder) / corner / "seu.json"
    record = read(path, ("cell", "corner", "nets", "figures", "outcomes", "charge_fc", "listed_pairs", "keeper", "held", "written",
                         "closing", "seconds"))
    corner_of(record, corner, path)
    figures(record, FIGURES, path)
    for outcome in record["outcomes"]:
        if not isinstance(outcome, dict) or outcome.get("kind") not in KINDS + ("held",) or outcome.get("moment") not in MOMENTS:
            raise ReportError(f"{path}: an outcome of unknown kind or hit time: {outcome}")
        if not hit(outcome, record["nets"], MOMENTS) or not number(outcome.get("fraction")):
            raise ReportError(f"{path}: an outcome with unknown nets, senses, stored value or charge: {outcome}")
        if "recovery_ps" not in outcome:
            raise ReportError(f"{path}: an outcome without its recovery time: {outcome}")
        recovery = outcome["recovery_ps"]
        if outcome["kind"] in LOST:
            if recovery is not None:
                raise ReportError(f"{path}: an outcome that did not recover has a recovery time: {outcome}")
        elif not (number(recovery) and recovery >= 0):
            raise ReportError(f"{path}: an outcome that recovered has no recovery time: {outcome}")
    if not isinstance(record["held"], list):
        raise ReportError(f"{path}: the nets held wrong against the keeper are no list")
    for entry in record["held"]:
        if not (isinstance(entry, dict) and all(key in entry for key in HELD)):
            raise ReportError(f"{path}: a net held wrong against the keeper without {', '.join(HELD)}: {entry}")
        if (entry["held"] not in record["nets"] or not stored_value(entry["stored"]) or not isinstance(entry["loss"], bool)
                or not (number(entry["held_ua"]) and entry["held_ua"] >= 0)):
            raise ReportError(f"{path}: a net held wrong against the keeper with an unknown net, stored value, loss or current: {entry}")
    return record


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def stored_value(value):
    return value in (0, 1) and not isinstance(value, bool)


def hit(entry, nets, moments):
    """Whether entry names known nets, a sense for each, a stored value and a hit time."""
    if not (isinstance(entry, dict) and all(key in entry for key in HIT)):
        return False
    names, senses = entry["nets"], entry["senses"]
    if not (isinstance(names, list) and isinstance(senses, list) and len(names) in (1, 2) and len(senses) == len(names)):
        return False
    return (all(name in nets for name in names) and all(isinstance(sense, int) and not isinstance(sense, bool) and sense in SENSE_NAMES for sense in senses)
            and stored_value(entry["stored"]) and entry["moment"] in moments)


def summary(rungs, charge):
    """The least charge of each kind of failure over one ladder, or held."""
    parts = []
    for kind in KINDS:
        found = [rung["fraction"] for rung in rungs if rung["kind"] == kind]
        if found:
            parts.append((min(found), kind))
    if not parts:
        return "held"
    return ", ".join(f"{kind} from {fraction * charge:.3g} fC" for fraction, kind in sorted(parts))


def hit_summary(ladders, charge):
    """The summary of the one ladder of a net, or of each sense, down before up, where a strike can hit it both ways."""
    if not ladders:
        return "not hit"
    if len(ladders) == 1:
        return summary(next(iter(ladders.values())), charge)
    return "; ".join(f"{SENSE_NAMES[sense]}: {summary(ladders[sense], charge)}" for sense in SENSE_NAMES)


def single_rows(record):
    ladders = {}
    for outcome in record["outcomes"]:
        if len(outcome["nets"]) == 1:
            key = (outcome["nets"][0], outcome["stored"], outcome["moment"])
            ladders.setdefault(key, {}).setdefault(outcome["senses"][0], []).append(outcome)
    rows = []
    for net in sorted(record["nets"]):
        for stored in (0, 1):
            cells = [hit_summary(ladders.get((net, stored, moment), {}), record["charge_fc"]) for moment in MOMENTS]
            rows.append([net, str(stored), *cells])
    return rows


def recovery_rows(records):
    """The greatest recovery time over the single-net hits in hold on each net, at each corner."""
    rows = []
    for net in sorted(records[0]["nets"]):
        cells = []
        for record in records:
            hits = [outcome for outcome in record["outcomes"] if outcome["nets"] == [net] and outcome["moment"] == "hold"]
            if not hits:
                cells.append("not hit")
            elif any(outcome["kind"] in LOST for outcome in hits):
                cells.append("not recovered")
            else:
                cells.append(f"{max(outcome['recovery_ps'] for outcome in hits):.0f}")
        rows.append([net, *cells])
    return rows


def keeper_rows(records):
    """The current that the keeper holds against with each net held wrong at each stored value, at each corner."""
    found = []
    for record in records:
        entries = {(entry["held"], entry["stored"]): entry for entry in record["held"]}
        if len(entries) != len(record["held"]):
            raise ReportError(f"{record['cell']} at {record['corner']}: a net held wrong twice at one stored value")
        found.append(entries)
    keys = set(found[0])
    if any(set(entries) != keys for entries in found):
        shown = "; ".join(f"{record['corner']} holds " + (", ".join(f"{net} at {stored}" for net, stored in sorted(entries)) or "none")
                          for record, entries in zip(records, found))
        raise ReportError(f"the corners hold different nets wrong against the keeper ({shown})")
    if not keys:
        raise ReportError(f"{records[0]['cell']}: no net held wrong against the keeper, so there is no keeper table")
    rows = []
    for net, stored in sorted(keys):
        cells = []
        for entries in found:
            entry = entries[(net, stored)]
            cells.append(f"{entry['held_ua']:.1f}" + (" (lost)" if entry["loss"] else ""))
        rows.append([net, str(stored), *cells])
    return rows


def report(folder):
    """The figure, write, single-hit tables, the recovery table and the keeper table of the seu records of both corners."""
    records = [load(folder, corner) for corner in CORNERS]
    cell, keeper = records[0]["cell"], records[0]["keeper"]
    if any(record["cell"] != cell for record in records):
        raise ReportError("the records name different cells")
    if any(record["keeper"] != keeper for record in records):
        raise ReportError("the records name different keeper nodes")
    if not isinstance(keeper, str):
        raise ReportError(f"the records of {cell} name no keeper node")
    note = f"generated by vettedlatch.views.upsets from the seu_{cell} records of both corners, rebuild with make upset-report"

    # figures
    rows = [[name, *(f"{record['figures'][name]:.0f}" if name == "recovery_ps" else f"{record['figures'][name]:g}" for record in records)]
            for name in FIGURES]
    rows.append(["seconds", *(f"{record['seconds']:g}" for record in records)])
    tables = [list_table(note, f"Figures of seu_{cell}", ["figure", *CORNERS], rows)]

    # write times
    columns = [(record, stored) for record in records for stored in (0, 1)]
    nodes = list(records[0]["written"]["0"])
    rows = [[node, *(f"{(record['written'][str(stored)][node] - record['closing']) * 1e12:.0f}" for record, stored in columns)]
            for node in nodes]
    caption = f"Mid-rail crossing of each node of {cell} towards the written value against the closing edge of the far-end pulse, unhit (ps)"
    tables.append(list_table(note, caption, ["node", *(f"{record['corner']}, {stored} written" for record, stored in columns)], rows))

    # single hits
    for record in records:
        caption = (f"Single-net hits on {cell} at {record['corner']} in each sense a strike can give, least charge of each outcome up to "
                   f"{record['charge_fc']:g} fC, hits before closing during a write of the stored value")
        tables.append(list_table(note, caption, ["net", "stored", *MOMENTS], single_rows(record)))

    # recovery and keeper
    caption = (f"Greatest recovery time of {cell} over the single-net hits in hold on each net, up to {records[0]['charge_fc']:g} fC "
               "and at both stored values (ps)")
    recovery = list_table(note, caption, ["net", *CORNERS], recovery_rows(records))
    caption = (f"Greatest steady current away from its level that the keeper of {cell} holds {keeper} against for 20 ns "
               "with one loop held wrong (uA)")
    held = list_table(note, caption, ["net held wrong", "stored", *CORNERS], keeper_rows(records))
    return "\n".join(tables), recovery, held


def load_pairs(folder, corner):
    path = Path(folder) / corner / "pairs.json"
    record = read(path, ("cell", "corner", "nets", "listed_pairs", "charge_fc", "figures", "flipping", "seconds", "outcomes"))
    corner_of(record, corner, path)
    figures(record, PAIR_FIGURES, path)
    flipping = record["flipping"]
    if not isinstance(flipping, dict):
        raise ReportError(f"{path}: the flipping pairs are no table")
    for key, hits in flipping.items():
        nets = key.split(" ")
        if len(nets) != 2 or nets[0] == nets[1] or not isinstance(hits, list) or not hits:
            raise ReportError(f"{path}: the flipping pair {key!r} names no two nets or no hits")
        if nets != sorted(nets):
            raise ReportError(f"{path}: the flipping pair {key!r} is not named in sorted order")
        for entry in hits:
            if not hit(entry, record["nets"], PAIR_MOMENTS) or sorted(entry["nets"]) != sorted(nets):
                raise ReportError(f"{path}: a hit of the flipping pair {key!r} with other nets, unknown senses, stored value or hit time: "
                                  f"{entry}")
    count = record["figures"]["pair_flips"] + record["figures"]["unlisted_pair_flips"]
    if count != len(flipping):
        raise ReportError(f"{path}: {len(flipping)} flipping pairs, but the figures count {count:g}")
    return record


def load_charges(folder):
    path = Path(folder) / "tt" / "pair_charges.json"
    record = read(path, ("cell", "corner", "charge_fc", "steps", "runs", "pairs"))
    corner_of(record, "tt", path)
    if not isinstance(record["pairs"], dict):
        raise ReportError(f"{path}: the pairs are no table")
    for key, entry in record["pairs"].items():
        if not (isinstance(entry, dict) and all(name in entry for name in ("least_fc", *HIT))):
            raise ReportError(f"{path}: the pair {key!r} without least_fc, {', '.join(HIT)}")
        if not (number(entry["least_fc"]) and entry["least_fc"] > 0):
            raise ReportError(f"{path}: the least charge of the pair {key!r} is not a finite positive number")
    return record


def hit_times(hits):
    """The hit times and stored values at which a pair flips the cell, in bench order, or none."""
    found = {(hit["moment"], hit["stored"]) for hit in hits}
    ordered = sorted(found, key=lambda item: (PAIR_MOMENTS.index(item[0]), item[1]))
    return ", ".join(f"{moment} holding {stored}" for moment, stored in ordered) or "none"


def pair_rows(records, charges):
    listed = {frozenset(pair) for pair in records[0]["listed_pairs"]}
    tt = records[0]["flipping"]
    strays = sorted(set(charges["pairs"]) - set(tt))
    if strays:
        raise ReportError(f"pair_charges.json gives a least charge for {', '.join(strays)}, which do not flip the cell at tt")
    rows = []
    for name in sorted({key for record in records for key in record["flipping"]}, key=str.split):
        shown = name.replace(" ", " and ")
        cells = [hit_times(record["flipping"].get(name, [])) for record in records]
        if name not in tt:
            least = "none"
        elif name in charges["pairs"]:
            least = f"{charges['pairs'][name]['least_fc']:.3g}"
        else:
            raise ReportError(f"{shown} flip the cell at tt, but pair_charges.json gives no least charge for them")
        rows.append([shown, "yes" if frozenset(name.split(" ")) in listed else "no", *cells, least])
    return rows


def pair_report(folder):
    """The figure and pair tables of the pair records of both corners and the least charges of the pairs that flip at tt."""
    records = [load_pairs(folder, corner) for corner in CORNERS]
    charges = load_charges(folder)
    cell = records[0]["cell"]
    if any(record["cell"] != cell for record in [*records, charges]):
        raise ReportError("the pair records name different cells")
    if any({frozenset(pair) for pair in record["listed_pairs"]} != {frozenset(pair) for pair in records[0]["listed_pairs"]}
           for record in records):
        raise ReportError("the pair records list different redundant pairs")
    note = (f"generated by vettedlatch.views.upsets from the pairs_{cell} records of both corners and tt/pair_charges.json, "
            "rebuild with make pair-report")

    # figures
    rows = [[name, *(f"{record['figures'][name]:g}" for record in records)] for name in PAIR_FIGURES]
    rows.append(["seconds", *(f"{record['seconds']:g}" for record in records)])
    tables = [list_table(note, f"Figures of pairs_{cell}", ["figure", *CORNERS], rows)]

    # pairs
    charge = ", ".join(f"{record['charge_fc']:g} fC at {record['corner']}" for record in records)
    caption = (f"Pairs of nets of {cell} that flip it together where neither flips it alone in the same sense, hit with {charge}, "
               "and the least charge that flips each at tt")
    header = ["pair", "listed", *(f"hit times at {corner}" for corner in CORNERS), "least charge at tt (fC)"]
    tables.append(list_table(note, caption, header, pair_rows(records, charges)))
    return "\n".join(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.views.upsets",
                                     description="upset tables of one cell from the bench records of both corners")
    parser.add_argument("--pairs", action="store_true",
                        help="the pair tables from FOLDER/tt/pairs.json, ss/pairs.json and tt/pair_charges.json into OUTPUT")
    parser.add_argument("folder", help="folder with tt/seu.json and ss/seu.json, or the pair records with --pairs")
    parser.add_argument("output")
    parser.add_argument("recovery", nargs="?", help="file for the table of recovery times")
    parser.add_argument("keeper", nargs="?", help="file for the table of keeper currents")
    arguments = parser.parse_args(argv)
    if arguments.pairs and arguments.recovery is not None:
        parser.error("--pairs takes a folder and one output")
    if not arguments.pairs and arguments.keeper is None:
        parser.error("the upset tables need the output, recovery and keeper files")
    try:
        if arguments.pairs:
            texts = [(arguments.output, pair_report(arguments.folder))]
        else:
            texts = list(zip((arguments.output, arguments.recovery, arguments.keeper), report(arguments.folder)))
    except ReportError as error:
        print(f"upset report failed: {error}", file=sys.stderr)
        return 1
    for path, text in texts:
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
