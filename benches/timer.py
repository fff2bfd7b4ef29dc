import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.pulse import PulseError, corner, setting
from vettedlatch.char import cell as cells
from vettedlatch.char.bench import BenchError
from vettedlatch.char.clocked import Pair, latest_writes
from vettedlatch.char.ngspice import SimulationError
from vettedlatch.char.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "ve_pulsegen_x1"
LATCH = "ve_sehpl_x1"
CONSTRAINTS = ROOT / "block/hk_regbank/constraint.sdc"
SHIPPED = ROOT / "views/lib"
PULSE_LOAD = 1e-15
OUTPUT_LOAD = 1e-15
LATE = 3e-9
EDGES = {"rise": True, "fall": False}

# the pair in the block's instance names, so that the block's clock lines find their pins
NETLIST = f"""module timer_pair (CK, D, Q_N);
    input CK;
    input D;
    output Q_N;
    wire clk;
    wire clkb;
    {GENERATOR} pulse (.CK(CK), .CLK(clk), .CLKB(clkb));
    {LATCH} latch (.D(D), .CLK(clk), .CLKB(clkb), .Q_N(Q_N));
endmodule
"""

TIMER_LINE = re.compile(r"^latest (rise|fall) ([01]) (\S+)$", re.M)


class TimerError(Exception):
    pass


def clock_lines(path=CONSTRAINTS):
    """The block's clock period, CK clock and generated pulse clocks, each a command of one line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimerError(f"cannot read {path}: {error}") from error
    lines = [line.strip() for line in text.splitlines() if re.match(r"\s*(set clk_period|create_clock|create_generated_clock)\b", line)]
    if not any(line.startswith("create_generated_clock") for line in lines):
        raise TimerError(f"{path} declares no generated clock")
    if sum(line.startswith("create_clock") for line in lines) != 1:
        raise TimerError(f"{path} declares other than one create_clock")
    return lines


def script(liberty, netlist, clocks, data_slew, clock_slew):
    """OpenSTA commands that print the latest D arrival after each CK edge, for a rising (1) and a falling (0) D.

    D arrives LATE after the edge, past the pulse that edge starts, so the worst latch check of D over every path group
    fails by the time it borrows past its limit, and the latest arrival is LATE plus that slack.
    """
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design timer_pair", *clocks,
             "set_propagated_clock [all_clocks]",
             f"set_input_transition {data_slew * 1e9:.6g} [get_ports D]",
             f"set_input_transition {clock_slew * 1e9:.6g} [get_ports CK]",
             f"set_load {PULSE_LOAD * 1e12:.6g} [get_nets {{clk clkb}}]",
             f"set_load {OUTPUT_LOAD * 1e12:.6g} [get_ports Q_N]"]
    for edge in EDGES:
        option = "" if edge == "rise" else " -clock_fall"
        lines.append(f"set_input_delay {LATE * 1e9:.6g} -clock CK{option} [get_ports D]")
        for value, sense in ((1, "rise"), (0, "fall")):
            lines += [
                "set worst {}",
                f"foreach path [find_timing_paths -{sense}_to [get_pins latch/D] -path_delay max] {{",
                "  set slack [get_property $path slack]",
                "  if { $worst == {} || $slack < $worst } { set worst $slack }",
                "}",
                f'if {{ $worst == {{}} }} {{ puts "no path of a {sense} of D"; exit 1 }}',
                f'puts "latest {edge} {value} [format %.6f [expr {{{LATE * 1e9:.6g} + $worst}}]]"',
            ]
    return "\n".join(lines) + "\n"


def parse(output):
    """{(edge, value): seconds} from the script's output. Any error line, a missing or repeated figure fails."""
    errors = [line for line in output.splitlines() if line.startswith("Error") or line.startswith("no path")]
    if errors:
        raise TimerError(f"OpenSTA: {errors[0]}")
    found = {}
    for edge, value, text in TIMER_LINE.findall(output):
        key = (edge, int(value))
        if key in found:
            raise TimerError(f"OpenSTA printed the latest arrival of a {value} after a {edge} of CK twice")
        try:
            seconds = float(text) * 1e-9
        except ValueError:
            raise TimerError(f"the latest arrival of a {value} after a {edge} of CK is {text}, not a number") from None
        if not math.isfinite(seconds):
            raise TimerError(f"the latest arrival of a {value} after a {edge} of CK is {text}")
        found[key] = seconds
    missing = [key for key in ((edge, value) for edge in EDGES for value in (1, 0)) if key not in found]
    if missing:
        raise TimerError(f"OpenSTA printed no latest arrival for {', '.join(f'a {value} after a {edge} of CK' for edge, value in missing)}")
    for (edge, value), seconds in found.items():
        if not 0 < seconds < LATE:
            raise TimerError(f"the timer's latest arrival of a {value} after a {edge} of CK, {seconds * 1e12:.4g} ps, "
                             f"is not between the edge and {LATE * 1e12:.4g} ps, so it is not a check on the pulse of that edge")
    return found


def timer(liberty, folder, data_slew, clock_slew, constraints=CONSTRAINTS):
    if shutil.which("sta") is None:
        raise TimerError("sta is not on the path")
    if not Path(liberty).is_file():
        raise TimerError(f"no Liberty {liberty}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "timer_pair.v"
    netlist.write_text(NETLIST)
    commands = folder / "timer.tcl"
    commands.write_text(script(Path(liberty).resolve(), netlist.resolve(), clock_lines(constraints), data_slew, clock_slew))
    run = subprocess.run(["sta", "-no_splash", "-exit", str(commands)], capture_output=True, text=True, timeout=300)
    (folder / "timer.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TimerError(f"sta exited with {run.returncode}: {(run.stdout + run.stderr).strip()[-500:]}")
    return parse(run.stdout + run.stderr)


def margins(cells_latest, timer_latest):
    """Least margin of the cells' latest arrival over the timer's, for each CK edge over both values, in seconds."""
    found = {}
    for edge in EDGES:
        keys = [(edge, value) for value in (1, 0)]
        missing = [key for key in keys if key not in cells_latest or key not in timer_latest]
        if missing:
            raise TimerError(f"no latest arrival of a {missing[0][1]} after a {edge} of CK")
        found[edge] = min(cells_latest[key] - timer_latest[key] for key in keys)
    return found


def figures(cells_latest, timer_latest):
    found = {}
    for (edge, value), seconds in sorted(cells_latest.items()):
        found[f"cells_{edge}_{value}_ps"] = seconds * 1e12
    for (edge, value), seconds in sorted(timer_latest.items()):
        found[f"timer_{edge}_{value}_ps"] = seconds * 1e12
    for edge, seconds in margins(cells_latest, timer_latest).items():
        found[f"margin_{edge}_ps"] = seconds * 1e12
    return found


def bench(environment):
    place = corner(environment)
    header = Path(setting(environment, "SIGNOFF_HEADER"))
    netlist = Path(setting(environment, "SIGNOFF_NETLIST"))
    folder = Path(setting(environment, "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise TimerError(f"no file {path}")
    latch = cells.load(ROOT / "cells" / LATCH / f"{LATCH}.toml")
    generator = cells.load(ROOT / "cells" / GENERATOR / f"{GENERATOR}.toml")
    data_slew, clock_slew = latch.timing.constraint_slews[0], generator.timing.input_slews[0]
    if abs(data_slew - clock_slew) > 1e-15:
        raise TimerError("the first D slew of the latch and the first CK slew of the generator differ, and the pair runs both at one slew")

    timer_latest = timer(SHIPPED / place.name / f"vettedlatch_{place.name}.lib", folder / "timer", data_slew, clock_slew)
    pair = Pair(latch, generator, place, {LATCH: netlist, GENERATOR: netlist}, folder / "pair", models=header, pulse_load=PULSE_LOAD)
    cells_latest, record = {}, {"corner": place.name, "slew": data_slew, "pulse_load": PULSE_LOAD}
    try:
        for edge, rising in EDGES.items():
            found = latest_writes(pair, data_slew, rising)
            record[edge] = found
            cells_latest |= {(edge, value): seconds for value, seconds in found["latest"].items()}
    finally:
        pair.session.close()
    found = figures(cells_latest, timer_latest)
    record |= {"timer": {f"{edge} {value}": seconds for (edge, value), seconds in timer_latest.items()}, "figures": found}
    (folder / "timer.json").write_text(json.dumps(record, indent=1, default=str) + "\n")
    return found


def main(environment=None):
    environment = os.environ if environment is None else environment
    start = time.monotonic()
    try:
        found = bench(environment)
    except (TimerError, PulseError, BenchError, SimulationError, MeasureError, cells.CellError, OSError, subprocess.TimeoutExpired) as error:
        print(f"timer bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"timer bench took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
