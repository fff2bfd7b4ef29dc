import argparse
import dataclasses
import sys
import time
from pathlib import Path

from . import cell as cells
from .liberty import LibertyError, write
from .run import CharacterisationError, characterise, save, workers
from .tables import assemble


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.char", description="characterise cells on their extracted netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files, one a corner")
    parser.add_argument("--work", default="build/char", help="folder of the run folders and results")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--processes", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        known = cells.corners()
        for corner in arguments.corners:
            if corner not in known:
                raise CharacterisationError(f"corner {corner} is not in the locked limits file")
        folder = Path(arguments.cells_folder)
        loaded = [cells.load(folder / name / f"{name}.toml") for name in arguments.cells]
        pairs = [(folder / cell.name / f"{cell.name}.toml", Path(arguments.extracted) / f"{cell.name}.spice") for cell in loaded]
        outputs = {corner: Path(arguments.lib) / corner / f"vettedlatch_{corner}.lib" for corner in arguments.corners}
        for path in outputs.values():
            path.unlink(missing_ok=True)
        start = time.monotonic()
        results = characterise(pairs, arguments.corners, arguments.work, arguments.processes)
        libraries = {}
        for corner_name in arguments.corners:
            corner = known[corner_name]
            assembled = []
            for cell in loaded:
                data = assemble(cell, corner, results[corner_name][cell.name], Path(arguments.lef) / f"{cell.name}.lef")
                save(Path(arguments.work) / corner_name / f"{cell.name}.json", data)
                assembled.append(data)
                print(f"{cell.name} at {corner_name}: {data['runs']} transient runs")
            libraries[corner_name] = assembled
        for corner_name, assembled in libraries.items():
            write(outputs[corner_name], assembled[0]["corner"], assembled, [dataclasses.asdict(cell.timing) for cell in loaded])
        print(f"characterised {len(loaded)} cells at {len(arguments.corners)} corners in {time.monotonic() - start:.0f} s on {arguments.processes or workers()} workers")
    except (CharacterisationError, cells.CellError, LibertyError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
