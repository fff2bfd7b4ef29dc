import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from vettedlatch.char.liberty import by_input_edge

from .timing import arcs_beside

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RESULT = re.compile(r"^hk_regbank cycles (\d+) checked (\d+) mismatches (\d+) unknown (\d+)$", re.M)


class SimulationError(Exception):
    pass


def tokens(text):
    return re.findall(r'"[^"]*"|\(|\)|[^\s()]+', text)


def tree(text):
    stack = [[]]
    for token in tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise SimulationError("the SDF closes more lists than it opens")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise SimulationError("the SDF is cut off")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise SimulationError("the SDF does not hold one DELAYFILE")
    return stack[0][0]


def text_of(node):
    return "(" + " ".join(text_of(item) if isinstance(item, list) else item for item in node) + ")"


ARC = re.compile(r"^(\S+) (\S+) (positive_unate|negative_unate) (\S+) (\S+)$")


def pulse_arcs(text):
    """{(instance, output): {sense: (rise, fall)}} from the lines that the block's timing script writes beside the SDF."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ARC.match(line.strip())
        if not match:
            raise SimulationError(f"cannot read the pulse arc line {line!r}")
        instance, output, sense, rise, fall = match.groups()
        try:
            delays = (float(rise), float(fall))
        except ValueError:
            raise SimulationError(f"the pulse arc line {line!r} holds a delay that is not a number") from None
        arcs = found.setdefault((instance, output), {})
        if sense in arcs:
            raise SimulationError(f"{instance}/{output} has two {sense} arcs")
        arcs[sense] = delays
    for (instance, output), arcs in found.items():
        if len(arcs) != 2:
            raise SimulationError(f"{instance}/{output} lacks a positive or a negative unate arc")
    return found


def triple(value):
    return [f"{value:.4f}:{value:.4f}:{value:.4f}"]


def pulse_paths(instance, arcs):
    """Edge paths of a pulse generator. OpenSTA writes its positive and negative unate arcs as two IOPATH entries with
    no edge, and SDF would apply the later to both CK edges."""
    outputs = sorted(output for name, output in arcs if name == instance)
    if not outputs:
        raise SimulationError(f"no pulse arcs for the pulse generator {instance}")
    paths = []
    for output in outputs:
        delays = by_input_edge(arcs[(instance, output)]["positive_unate"], arcs[(instance, output)]["negative_unate"])
        for edge, keyword in (("rise", "posedge"), ("fall", "negedge")):
            rise, fall = delays[edge]
            paths.append(["IOPATH", [keyword, "CK"], output, triple(rise), triple(fall)])
    return paths


def icarus_sdf(text, arcs=None):
    """The SDF that OpenSTA writes, in the subset that Icarus reads.

    Icarus refuses COND entries and min::max triples in the header, so the
    conditional delays are dropped (their unconditional twins stay) and so are
    the header's operating conditions. The paths of each pulse generator are
    written again from its arcs, by CK edge.
    """
    arcs = {} if arcs is None else arcs
    root = tree(text)
    root[:] = [item for item in root if not (isinstance(item, list) and item[:1] in (["VOLTAGE"], ["PROCESS"], ["TEMPERATURE"]))]
    paths = 0
    for cell in (item for item in root if isinstance(item, list) and item[:1] == ["CELL"]):
        kind = next((item[1] for item in cell if isinstance(item, list) and item[:1] == ["CELLTYPE"]), "")
        instance = next((" ".join(item[1:]) for item in cell if isinstance(item, list) and item[:1] == ["INSTANCE"]), "")
        for delay in (item for item in cell if isinstance(item, list) and item[:1] == ["DELAY"]):
            for absolute in (item for item in delay if isinstance(item, list)):
                entries = [item for item in absolute[1:] if not (isinstance(item, list) and item[:1] == ["COND"])]
                if kind.strip('"').startswith("ve_pulsegen_"):
                    entries = [item for item in entries if not (isinstance(item, list) and item[:1] == ["IOPATH"])]
                    entries += pulse_paths(instance, arcs)
                absolute[1:] = entries
                paths += sum(1 for item in entries if isinstance(item, list) and item[:1] == ["IOPATH"])
    if paths == 0:
        raise SimulationError("the SDF holds no IOPATH")
    return text_of(root) + "\n"


def kit_models(folder):
    """A copy of the kit's cell models without the ifnone edge paths, which Icarus cannot compile with -gspecify."""
    source = KIT_MODELS / "sg13g2_stdcell.v"
    if not source.is_file():
        raise SimulationError(f"no kit models at {source}")
    text = re.sub(r"ifnone\s*\n\s*\([^;]*;\n", "", source.read_text())
    target = Path(folder) / "sg13g2_stdcell.v"
    target.write_text(text)
    return [target, KIT_MODELS / "sg13g2_udp.v"]


def parse(output):
    found = RESULT.findall(output)
    if len(found) != 1:
        raise SimulationError("the bench printed no result line")
    cycles, checked, mismatches, unknown = map(int, found[0])
    if checked == 0:
        raise SimulationError("the bench checked no cycle")
    return {"cycles": cycles, "checked": checked, "mismatches": mismatches, "unknown": unknown}


def simulate(netlist, sdf, bench, models, work):
    arcs = arcs_beside(sdf)
    for path in [netlist, sdf, arcs, bench, *models]:
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the path")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    converted = work / "hk_regbank_icarus.sdf"
    converted.write_text(icarus_sdf(Path(sdf).read_text(), pulse_arcs(arcs.read_text())))
    with tempfile.TemporaryDirectory() as folder:
        command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", f'-DSDF="{converted.resolve()}"',
                   "-o", str(work / "hk_regbank.vvp"), "-s", "hk_regbank_tb", str(bench), str(netlist),
                   *map(str, kit_models(folder)), *map(str, models)]
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(work / "hk_regbank.vvp")], capture_output=True, text=True, timeout=600, cwd=work)
    (work / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp failed: {run.stderr.strip()[-2000:]}")
    errors = [line for line in run.stdout.splitlines() if line.startswith("SDF ERROR")]
    if errors:
        raise SimulationError(f"{len(errors)} SDF errors, the first: {errors[0]}")
    return parse(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.block.gatesim", description="gate-level simulation of hk_regbank in Icarus")
    parser.add_argument("netlist")
    parser.add_argument("sdf")
    parser.add_argument("--bench", default="block/hk_regbank/hk_regbank_tb.v")
    parser.add_argument("--models", nargs="+", default=sorted(str(path) for path in Path("build/verilog").glob("*.v")))
    parser.add_argument("--work", default="build/block/gatesim")
    arguments = parser.parse_args(argv)
    try:
        result = simulate(arguments.netlist, arguments.sdf, arguments.bench, arguments.models, arguments.work)
    except (SimulationError, subprocess.TimeoutExpired, OSError) as error:
        print(f"gate-level simulation failed: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{key} {value}" for key, value in result.items()))
    return 0 if result["mismatches"] == 0 and result["unknown"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
