import concurrent.futures
import json
import multiprocessing
import os
from pathlib import Path

from . import cell as cells
from .bench import Bench, leakage
from .latch import Latch
from .pulse import PulseBench
from .pulse import leakage as pulse_leakage

BUDGET = 500
DEFAULT_PULSE_GUESS = 100e-12
SWEEP_PARTS = 4


class CharacterisationError(Exception):
    pass


def jobs(cell_path, netlist, corner, folder):
    cell = cells.load(cell_path)
    timing = cell.timing
    common = {"cell": str(cell_path), "netlist": str(netlist), "corner": corner}
    found = []
    if timing.kind == "pulse":
        for row, slew in enumerate(timing.input_slews):
            found.append(common | {"kind": "edges", "row": row, "slew": slew})
        found.append(common | {"kind": "rest"})
        return named(found, folder)
    for row, slew in enumerate(timing.data_slews):
        found.append(common | {"kind": "data", "row": row, "slew": slew})
    for row, slew in enumerate(timing.pulse_slews):
        found.append(common | {"kind": "enable", "row": row, "slew": slew})
    for row, slew in enumerate(timing.constraint_slews):
        found.append(common | {"kind": "constraints", "row": row, "slew": slew})
    found.append(common | {"kind": "pulse"})
    found.append(common | {"kind": "passive"})
    for part in range(SWEEP_PARTS):
        found.append(common | {"kind": "sweep", "row": part})
    return named(found, folder)


def named(found, folder):
    for job in found:
        name = job["kind"] + (f"_{job['row']}" if "row" in job else "")
        job["folder"] = str(Path(folder) / name)
    return found


def pulse_work(cell, corner, job):
    result = {"kind": job["kind"], "row": job.get("row")}
    if job["kind"] == "rest":
        result["states"] = pulse_leakage(cell, corner, job["netlist"], Path(job["folder"]) / "leakage")
        result["runs"] = 0
        return result
    bench = PulseBench(cell, corner, job["netlist"], job["folder"])
    result["points"] = [bench.point(job["slew"], load) for load in cell.timing.loads]
    result["runs"] = bench.runs
    bench.session.close()
    return result


def work(job):
    cell = cells.load(job["cell"])
    corner = cells.corners()[job["corner"]]
    timing = cell.timing
    if timing.kind == "pulse":
        return pulse_work(cell, corner, job)
    bench = Bench(cell, corner, job["netlist"], job["folder"])
    latch = Latch(bench)
    result = {"kind": job["kind"], "row": job.get("row")}
    if job["kind"] == "data":
        result["points"] = [latch.data_arc(job["slew"], load) for load in timing.loads]
    elif job["kind"] == "enable":
        result["points"] = [latch.enable_arc(job["slew"], load) for load in timing.loads]
    elif job["kind"] == "constraints":
        guesses, points = {}, []
        for clock_slew in timing.pulse_slews:
            values, ahead, _ = latch.constraints(job["slew"], clock_slew, guesses)
            guesses = values
            point = {f"{kind}_{value}": time for (kind, value), time in values.items()}
            points.append(point | {f"ahead_{value}": delay for value, delay in ahead.items()})
        if job["row"] == 0:
            result["hold_excursions"] = latch.hold_excursions(job["slew"], timing.pulse_slews[0], holds_of(points[0]))
        result["points"] = points
    elif job["kind"] == "pulse":
        guess, points = DEFAULT_PULSE_GUESS, []
        for clock_slew in timing.pulse_slews:
            width, _ = latch.pulse_width(clock_slew, guess)
            guess = width
            points.append(width)
        result["points"] = points
    elif job["kind"] == "passive":
        result["values"] = latch.passive()
        result["states"] = leakage(cell, corner, job["netlist"], Path(job["folder"]) / "leakage")
    elif job["kind"] == "sweep":
        rows, _ = latch.sweep(timing.constraint_slews[0], timing.pulse_slews[0], *timing.sweep, part=job["row"], parts=SWEEP_PARTS)
        result["rows"] = rows
    result["runs"] = bench.runs
    bench.session.close()
    return result


def holds_of(point):
    return {("hold", value): point[f"hold_{value}"] for value in (1, 0)}


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def characterise(cells_and_netlists, corner_names, folder, processes=None):
    """{corner: {cell: results}}, from a pool of one process a job, each with its own run folder."""
    everything = []
    for corner in corner_names:
        for cell_path, netlist in cells_and_netlists:
            if not Path(netlist).is_file():
                raise CharacterisationError(f"no extracted netlist {netlist}")
            name = Path(cell_path).stem
            everything += [(corner, name, job) for job in jobs(cell_path, netlist, corner, Path(folder) / corner / name)]
    context = multiprocessing.get_context("spawn")
    results = {}
    with concurrent.futures.ProcessPoolExecutor(processes or workers(), mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(work, job): (corner, name, job) for corner, name, job in everything}
        for future in concurrent.futures.as_completed(futures):
            corner, name, job = futures[future]
            try:
                found = future.result()
            except Exception as error:
                pool.shutdown(wait=True, cancel_futures=True)
                where = f"{job['kind']} {job.get('row', '')}".strip()
                raise CharacterisationError(f"{name} at {corner}, {where}: {error}") from error
            results.setdefault(corner, {}).setdefault(name, []).append(found)
    return results


def within_budget(runs, cell, corner, budget=BUDGET):
    if runs > budget:
        raise CharacterisationError(f"{cell} at {corner} took {runs} transient runs, over the budget of {budget}")
    return runs


def save(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True, default=str) + "\n")
