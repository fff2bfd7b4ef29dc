import argparse
import re
import shutil
import sys
from pathlib import Path

RESULTS = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc", "6_final.spef")
HOLD_CELL = re.compile(r"^\s*(sg13g2_dlygate\w+)\s+(\\?\S+)\s*\(", re.M)


class FlowError(Exception):
    pass


def collect(results, target):
    """Copy the flow's final results of the block into target, refusing any that is missing or empty."""
    results, target = Path(results), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for name in RESULTS:
        source = results / name
        if not source.is_file() or source.stat().st_size == 0:
            raise FlowError(f"the flow left no {name} in {results}")
        shutil.copyfile(source, target / name)
    text = (target / "6_final.v").read_text(errors="replace")
    if not re.search(r"^\s*module\s+hk_regbank\b", text, re.M) or "endmodule" not in text:
        raise FlowError("6_final.v holds no complete module hk_regbank")
    if not (target / "6_final.spef").read_text(errors="replace").startswith("*SPEF"):
        raise FlowError("6_final.spef is not SPEF")


def hold_cells(path):
    """Names of the hold cells that a Verilog netlist instantiates."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    text = path.read_text(errors="replace")
    if "endmodule" not in text:
        raise FlowError(f"{path} is cut off")
    return sorted(name.lstrip("\\") for _, name in HOLD_CELL.findall(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.block.flow", description="results of the routed block")
    commands = parser.add_subparsers(dest="command", required=True)
    copy = commands.add_parser("collect", help="copy the flow's final results")
    copy.add_argument("results")
    copy.add_argument("target")
    holds = commands.add_parser("holds", help="compare the hold cells of the routed netlist with the block's")
    holds.add_argument("routed")
    holds.add_argument("source")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "collect":
            collect(arguments.results, arguments.target)
            print(f"collected {', '.join(RESULTS)} into {arguments.target}")
            return 0
        routed, source = hold_cells(arguments.routed), hold_cells(arguments.source)
    except (FlowError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"hold cells: {len(routed)} routed, {len(source)} in the block's netlist")
    if routed != source:
        lost, added = sorted(set(source) - set(routed)), sorted(set(routed) - set(source))
        print(f"lost {' '.join(lost) or 'none'}, added {' '.join(added) or 'none'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
