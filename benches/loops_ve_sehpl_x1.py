import argparse
import concurrent.futures
import json
import math
import multiprocessing
import sys
from pathlib import Path

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import Bench
from vettedlatch.char.latch import Latch
from vettedlatch.char.run import DEFAULT_PULSE_GUESS, workers
from vettedlatch.hardening.netlist import NetlistError, body, instanced

ROOT = Path(__file__).resolve().parents[1]
NAME = "ve_sehpl_x1"
CELL = ROOT / "cells" / NAME / f"{NAME}.toml"


class StudyError(Exception):
    pass


def devices(text):
    """Transistors of the cell's subcircuit, a multi-finger device counted once, parasitics not at all."""
    try:
        _, lines = body(text, NAME)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    return sum(1 for line in lines if line[0] in "MmXx")


def measure(job):
    """The first point of the D to Q_N table and the least CLK pulse at the first pulse slew, in one libngspice."""
    cell = cells.load(CELL)
    timing = cell.timing
    corner = cells.corners()[job["corner"]]
    bench = Bench(cell, corner, job["netlist"], job["folder"])
    latch = Latch(bench)
    try:
        arc = latch.data_arc(timing.data_slews[0], timing.loads[0])
        width, _ = latch.pulse_width(timing.pulse_slews[0], DEFAULT_PULSE_GUESS)
    finally:
        bench.session.close()
    return {"rise": arc["rise"], "fall": arc["fall"], "pulse": width, "runs": bench.runs}


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{what} is {value!r}, not a positive number")
    return value


def study(netlist, folder, corner_names, processes=None):
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise StudyError(f"no netlist {netlist}")
    known = cells.corners()
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        raise StudyError(f"corners {', '.join(unknown)} are not in the locked limits file")
    text = netlist.read_text()
    count = devices(text)
    timing = cells.load(CELL).timing

    # one netlist for every worker, one run folder each
    folder.mkdir(parents=True, exist_ok=True)
    simulated = folder / f"{NAME}.spice"
    simulated.write_text(instanced(text))
    jobs = [{"corner": corner, "netlist": str(simulated), "folder": str(folder / corner)} for corner in corner_names]

    results = {}
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(min(len(jobs), processes or workers()), mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(measure, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job["corner"]] = future.result()
            except Exception as error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise StudyError(f"the run at {job['corner']} failed, see {job['folder']}: {error}") from error

    records = {}
    for corner in corner_names:
        found = results[corner]
        record = {
            "cell": NAME,
            "corner": corner,
            "netlist": str(netlist),
            "devices": count,
            "data_slew_ps": round(timing.data_slews[0] * 1e12, 3),
            "load_ff": round(timing.loads[0] * 1e15, 3),
            "pulse_slew_ps": round(timing.pulse_slews[0] * 1e12, 3),
            "d_to_q_n_rise_ps": finite(found["rise"], f"the D to Q_N rise at {corner}") * 1e12,
            "d_to_q_n_fall_ps": finite(found["fall"], f"the D to Q_N fall at {corner}") * 1e12,
            "least_pulse_ps": finite(found["pulse"], f"the least CLK pulse at {corner}") * 1e12,
            "runs": found["runs"],
        }
        (folder / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
        records[corner] = record
    return records


def line(record):
    return (f"{record['corner']}: {record['devices']} devices, D to Q_N {record['d_to_q_n_rise_ps']:.1f} ps rise and "
            f"{record['d_to_q_n_fall_ps']:.1f} ps fall, least CLK pulse {record['least_pulse_ps']:.1f} ps, {record['runs']} runs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"D to Q_N delay, least CLK pulse and device count of a {NAME} netlist")
    parser.add_argument("netlist", help="xschem CDL or extracted netlist")
    parser.add_argument("folder", help="run folders and one JSON record a corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--processes", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        records = study(arguments.netlist, arguments.folder, arguments.corners, arguments.processes)
    except (StudyError, cells.CellError, OSError) as error:
        print(f"loop study failed: {error}", file=sys.stderr)
        return 1
    for corner in arguments.corners:
        print(line(records[corner]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
