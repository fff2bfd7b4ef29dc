import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM_LIBS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
FIGURES = {
    "setup_slack_ns": re.compile(r"^worst slack max (\S+)$", re.M),
    "hold_slack_ns": re.compile(r"^worst slack min (\S+)$", re.M),
    "chain_hold_slack_ns": re.compile(r"^chain_hold_slack_ns (\S+)$", re.M),
    "pulse_opening_skew_ns": re.compile(r"^pulse_opening_skew_ns (\S+)$", re.M),
    "pulse_closing_skew_ns": re.compile(r"^pulse_closing_skew_ns (\S+)$", re.M),
    "pulse_width_ns": re.compile(r"^pulse_width_ns (\S+)$", re.M),
    "pulse_width_slack_ns": re.compile(r"^stage\d+/CLK \(high\)\s+\S+\s+\S+\s+(\S+) \((?:MET|VIOLATED)\)$", re.M),
}


class TimingError(Exception):
    pass


def arcs_beside(sdf):
    """The file of pulse generator arcs that the timing script writes beside an SDF."""
    sdf = Path(sdf)
    return sdf.with_name(f"{sdf.stem}_pulse_arcs.txt")


def parse(output):
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise TimingError(f"OpenSTA: {errors[0]}")
    figures = {}
    for name, pattern in FIGURES.items():
        found = pattern.findall(output)
        if len(found) != 1:
            raise TimingError(f"OpenSTA printed {len(found)} values of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise TimingError(f"{name} is {found[0]}, not a number") from None
    return figures


def analyse(corner, block, project_lib, work, sdf=None):
    if corner not in KIT_LIBERTY:
        raise TimingError(f"no kit Liberty for corner {corner}")
    if shutil.which("sta") is None:
        raise TimingError("sta is not on the path")
    block = Path(block)
    liberty = [PLATFORM_LIBS / KIT_LIBERTY[corner], Path(project_lib) / corner / f"vettedlatch_{corner}.lib"]
    inputs = {"NETLIST": block / "6_final.v", "SDC": block / "6_final.sdc", "SPEF": block / "6_final.spef"}
    for path in [*liberty, *inputs.values()]:
        if not path.is_file():
            raise TimingError(f"missing {path}")
    environment = dict(os.environ, LIBERTY=" ".join(map(str, liberty)), **{key: str(value) for key, value in inputs.items()})
    if sdf:
        environment["SDF"] = str(sdf)
        environment["PULSE_ARCS"] = str(arcs_beside(sdf))
    script = Path(__file__).resolve().parents[2] / "block/hk_regbank/timing.tcl"
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, env=environment, timeout=600)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TimingError(f"sta exited with {run.returncode}")
    return parse(run.stdout + run.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.block.timing", description="OpenSTA on the routed block with the flow's parasitics")
    parser.add_argument("--block", default="build/block")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--sdf", default="build/block/6_final_tt.sdf", help="SDF written at tt for the gate-level simulation")
    arguments = parser.parse_args(argv)
    rows = []
    try:
        for corner in arguments.corners:
            figures = analyse(corner, arguments.block, arguments.lib, arguments.block, arguments.sdf if corner == "tt" else None)
            rows.append((corner, figures))
    except (TimingError, subprocess.TimeoutExpired, OSError) as error:
        print(f"timing failed: {error}", file=sys.stderr)
        return 1
    names = list(FIGURES)
    lines = ["corner " + " ".join(names)] + [f"{corner} " + " ".join(f"{figures[name]:.3f}" for name in names) for corner, figures in rows]
    Path(arguments.block, "timing.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(figures["setup_slack_ns"] >= 0 and figures["hold_slack_ns"] >= 0 and figures["pulse_width_slack_ns"] >= 0
                    for _, figures in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
