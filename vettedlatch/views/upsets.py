import argparse
import json
import math
import sys
from pathlib import Path

from vettedlatch.views.sweep import list_table

MOMENTS = ("hold", "close-200", "close-100", "close-50")
KINDS = ("upset", "static loss", "latent", "transient")
CORNERS = ("tt", "ss")
FIGURES = ("upsets", "static_losses", "latent", "transients", "pair_flips", "unlisted_pair_flips", "single_hits", "pair_hits", "runs",
           "recovery_ps")
LOST = ("upset", "static loss", "latent")


class ReportError(Exception):
    pass


def load(folder, corner):
    path = Path(folder) / corner / "seu.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    for key in ("cell", "nets", "figures", "outcomes", "charge_fc", "listed_pairs", "written", "closing", "seconds"):
        if key not in record:
            raise ReportError(f"{path} has no {key}")
    for name in FIGURES:
        if not number(record["figures"].get(name)):
            raise ReportError(f"{path}: the figure {name} is missing or not a finite number")
    for outcome in record["outcomes"]:
        if outcome.get("kind") not in KINDS + ("held",) or outcome.get("moment") not in MOMENTS:
            raise ReportError(f"{path}: an outcome of unknown kind or hit time: {outcome}")
        if "recovery_ps" not in outcome:
            raise ReportError(f"{path}: an outcome without its recovery time: {outcome}")
        recovery = outcome["recovery_ps"]
        if outcome["kind"] in LOST:
            if recovery is not None:
                raise ReportError(f"{path}: an outcome that did not recover has a recovery time: {outcome}")
        elif not (number(recovery) and recovery >= 0):
            raise ReportError(f"{path}: an outcome that recovered has no recovery time: {outcome}")
    return record


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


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


def single_rows(record):
    ladders = {}
    for outcome in record["outcomes"]:
        if len(outcome["nets"]) == 1:
            ladders.setdefault((outcome["nets"][0], outcome["stored"], outcome["moment"]), []).append(outcome)
    rows = []
    for net in sorted(record["nets"]):
        for stored in (0, 1):
            cells = []
            for moment in MOMENTS:
                rungs = ladders.get((net, stored, moment))
                if not rungs:
                    raise ReportError(f"{record['cell']} at {record['corner']}: no hit on {net} holding {stored} at {moment}")
                cells.append(summary(rungs, record["charge_fc"]))
            rows.append([net, str(stored), *cells])
    return rows


def pair_rows(records):
    listed = {frozenset(pair) for pair in records[0]["listed_pairs"]}
    alone = {}
    flips = {}
    for record in records:
        corner = record["corner"]
        alone[corner] = {(o["nets"][0], o["stored"], o["moment"]) for o in record["outcomes"]
                         if len(o["nets"]) == 1 and o["fraction"] == 1.0 and o["kind"] in ("upset", "static loss")}
        for outcome in record["outcomes"]:
            if len(outcome["nets"]) != 2 or outcome["kind"] not in ("upset", "static loss"):
                continue
            if any((net, outcome["stored"], outcome["moment"]) in alone[corner] for net in outcome["nets"]):
                continue
            flips.setdefault(frozenset(outcome["nets"]), {}).setdefault(corner, set()).add(outcome["moment"])
    rows = []
    for pair in sorted(flips, key=sorted):
        cells = [", ".join(moment for moment in MOMENTS if moment in flips[pair].get(record["corner"], ())) or "none"
                 for record in records]
        rows.append([" and ".join(sorted(pair)), "yes" if pair in listed else "no", *cells])
    return rows


def recovery_rows(records):
    """The greatest recovery time over the single-net hits in hold on each net, at each corner."""
    rows = []
    for net in sorted(records[0]["nets"]):
        cells = []
        for record in records:
            hits = [outcome for outcome in record["outcomes"] if outcome["nets"] == [net] and outcome["moment"] == "hold"]
            if not hits:
                raise ReportError(f"{record['cell']} at {record['corner']}: no hit on {net} in hold")
            if any(outcome["kind"] in LOST for outcome in hits):
                cells.append("not recovered")
            else:
                cells.append(f"{max(outcome['recovery_ps'] for outcome in hits):.0f}")
        rows.append([net, *cells])
    return rows


def report(folder):
    records = [load(folder, corner) for corner in CORNERS]
    cell = records[0]["cell"]
    if any(record["cell"] != cell for record in records):
        raise ReportError("the records name different cells")
    note = f"generated by vettedlatch.views.upsets from the seu_{cell} records of both corners, rebuild with make upset-report"
    rows = [[name, *(f"{record['figures'][name]:.0f}" if name == "recovery_ps" else f"{record['figures'][name]:g}" for record in records)]
            for name in FIGURES]
    rows.append(["seconds", *(f"{record['seconds']:g}" for record in records)])
    tables = [list_table(note, f"Figures of seu_{cell}", ["figure", *CORNERS], rows)]
    columns = [(record, stored) for record in records for stored in (0, 1)]
    nodes = list(records[0]["written"]["0"])
    rows = [[node, *(f"{(record['written'][str(stored)][node] - record['closing']) * 1e12:.0f}" for record, stored in columns)]
            for node in nodes]
    caption = f"Mid-rail crossing of each node of {cell} towards the written value against the closing edge of the far-end pulse, unhit (ps)"
    tables.append(list_table(note, caption, ["node", *(f"{record['corner']}, {stored} written" for record, stored in columns)], rows))
    for record in records:
        caption = (f"Single-net hits on {cell} at {record['corner']}, least charge of each outcome up to "
                   f"{record['charge_fc']:g} fC, hits before closing during a write of the stored value")
        tables.append(list_table(note, caption, ["net", "stored", *MOMENTS], single_rows(record)))
    caption = f"Pairs of storage nodes of {cell} that flip it together at {records[0]['charge_fc']:g} fC where neither flips it alone"
    tables.append(list_table(note, caption, ["pair", "listed", *(f"hit times at {corner}" for corner in CORNERS)], pair_rows(records)))
    caption = (f"Greatest recovery time of {cell} over the single-net hits in hold on each net, up to {records[0]['charge_fc']:g} fC "
               "and at both stored values (ps)")
    return "\n".join(tables), list_table(note, caption, ["net", *CORNERS], recovery_rows(records))


def main(argv=None):
    parser = argparse.ArgumentParser(description="upset tables of one cell from the bench records of both corners")
    parser.add_argument("folder", help="folder with tt/seu.json and ss/seu.json")
    parser.add_argument("output")
    parser.add_argument("recovery", help="file for the table of recovery times")
    arguments = parser.parse_args(argv)
    try:
        text, recovery = report(arguments.folder)
    except ReportError as error:
        print(f"upset report failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    Path(arguments.recovery).write_text(recovery)
    return 0


if __name__ == "__main__":
    sys.exit(main())
