import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block/pin_access/pin_access.tcl"
PLATFORM = "platforms/ihp-sg13g2"
SITE = "CoreSite"
SUPPLIES = ("POWER", "GROUND")
LEFT = "sg13g2_inv_1"
RIGHT = "sg13g2_nand2_1"
MARGIN = 7

# Empty sites between groups, so that the router takes each group as a row cluster of
# its own and names it alone when it finds no access pattern there.
GAP = 4
TIMEOUT = 1800

# A clean array routes in one or two iterations. The router stops after three and its
# remaining violations fail the check, rather than being ground down over the flow's 64.
ITERATIONS = 3


class PinAccessError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: float
    directions: dict = field(default_factory=dict)

    def pins(self, *directions):
        return [pin for pin, direction in self.directions.items() if direction in directions]


@dataclass
class Platform:
    folder: Path
    tech: Path
    kit: Path
    site: float
    height: float
    pitch: float
    layers: tuple


@dataclass
class Instance:
    name: str
    master: str
    site: int
    row: int
    library: bool


@dataclass
class Array:
    dbu: int
    site: int
    height: int
    width: int
    rows: int
    instances: list
    nets: dict
    groups: dict


@dataclass
class Pin:
    instance: str
    name: str
    net: str
    access: int
    refused: str
    connected: str

    @property
    def missed(self):
        return self.refused != "-" or self.access == 0 or self.connected == "no"


@dataclass
class Result:
    origin: int
    pitch: int
    locations: dict
    pins: dict
    violations: int


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PinAccessError(f"cannot read {path}: {error}") from error


def read_macros(path):
    text = re.sub(r"#[^\n]*", "", read_text(path))
    tokens = re.sub(r"\bPROPERTYDEFINITIONS\b.*?\bEND\s+PROPERTYDEFINITIONS\b", "", text, flags=re.S).split()

    def end_of(start, name):
        for position in range(start, len(tokens) - 1):
            if tokens[position] == "END" and tokens[position + 1] == name:
                return position
        raise PinAccessError(f"{path}: {name} has no END")

    macros = {}
    index = 0
    while index < len(tokens):
        if tokens[index] != "MACRO" or index + 1 == len(tokens):
            index += 1
            continue
        name = tokens[index + 1]
        end = end_of(index + 2, name)
        macro = Macro(name, 0.0)
        position = index + 2
        while position < end:
            token = tokens[position]
            if token == "SIZE":
                try:
                    macro.width = float(tokens[position + 1])
                except ValueError as error:
                    raise PinAccessError(f"{path}: {name} has a garbled SIZE") from error
                position += 2
            elif token == "PIN":
                pin = tokens[position + 1]
                pin_end = end_of(position + 2, pin)
                body = tokens[position + 2:pin_end]
                direction = body[body.index("DIRECTION") + 1] if "DIRECTION" in body else "INPUT"
                use = body[body.index("USE") + 1] if "USE" in body else "SIGNAL"
                if use not in SUPPLIES:
                    macro.directions[pin] = direction
                position = pin_end + 2
            elif token == "OBS":
                position = tokens.index("END", position) + 1
            else:
                position += 1
        if macro.width <= 0:
            raise PinAccessError(f"{path}: {name} has no SIZE")
        macros[name] = macro
        index = end + 2
    if not macros:
        raise PinAccessError(f"{path} holds no MACRO")
    return macros


def library(config):
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PinAccessError(f"cannot read {config}: {error}") from error
    section = table.get("library", {})
    names, patterns = section.get("cells"), section.get("lef")
    if not names or not patterns:
        raise PinAccessError(f"{config} has no [library] cells and lef")
    lefs = []
    for name in names:
        for pattern in patterns:
            path = Path(pattern.format(cell=name))
            if not path.is_file():
                raise PinAccessError(f"LEF {path} of {name} is missing")
            lefs.append(path)
    return names, lefs


def platform():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise PinAccessError("FLOW_HOME is not set, so the ihp-sg13g2 platform is unknown")
    folder = Path(flow) / PLATFORM
    tech, kit = folder / "lef/sg13g2_tech.lef", folder / "lef/sg13g2_stdcell.lef"
    for path in (tech, kit, folder / "make_tracks.tcl", folder / "fastroute.tcl"):
        if not path.is_file():
            raise PinAccessError(f"the platform has no {path}")
    site = re.search(rf"\bSITE\s+{SITE}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", read_text(kit), re.S)
    pitch = re.search(r"^\s*make_tracks\s+Metal2\b.*-x_pitch\s+([\d.]+)", read_text(folder / "make_tracks.tcl"), re.M)
    config = read_text(folder / "config.mk")
    layers = [re.search(rf"^export\s+{name}\s*\??=\s*(\S+)", config, re.M) for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER")]
    if not site or not pitch or not all(layers):
        raise PinAccessError(f"cannot find the site {SITE}, the Metal2 pitch or the routing layers in {folder}")
    return Platform(folder, tech, kit, float(site[1]), float(site[2]), float(pitch[1]), tuple(layer[1] for layer in layers))


def wire(owner, cell, kit):
    """Nets of one group, each with one driver and at least one load.

    Each output of the library cell drives a kit input and each kit output drives a
    library input. The pins left over then pair up or join a net as further loads.
    """
    name, macro = cell
    library_drivers = [(name, pin) for pin in macro.pins("OUTPUT")]
    kit_drivers = [(member, pin) for member, master in kit for pin in master.pins("OUTPUT")]
    library_loads = [(name, pin) for pin in macro.pins("INPUT", "INOUT")]
    kit_loads = [(member, pin) for member, master in kit for pin in master.pins("INPUT")]
    drivers = library_drivers + kit_drivers
    loads = {driver: [] for driver in drivers}
    for driver, load in list(zip(library_drivers, kit_loads)) + list(zip(kit_drivers, library_loads)):
        loads[driver].append(load)
    taken = {load for group in loads.values() for load in group}
    spare = [load for load in library_loads + kit_loads if load not in taken]
    for driver in drivers:
        if not loads[driver]:
            if not spare:
                raise PinAccessError(f"group {owner} has more drivers than loads")
            loads[driver].append(spare.pop(0))
    for index, load in enumerate(spare):
        loads[drivers[index % len(drivers)]].append(load)
    return {f"{owner}_{index}": [driver] + loads[driver] for index, driver in enumerate(drivers)}


def build(cells, kit, plan):
    dbu = 1000
    site = round(plan.site * dbu)
    height = round(plan.height * dbu)
    pitch = round(plan.pitch * dbu)
    offsets = math.lcm(site, pitch) // site
    left, right = kit[LEFT], kit[RIGHT]
    instances, nets, groups, ends = [], {}, {}, []
    for row, cell in enumerate(cells):
        rights = max(1, len(cell.pins("OUTPUT")) - len(cell.pins("INPUT", "INOUT")))
        widths = [round(macro.width * dbu) for macro in (left, cell, right)]
        if any(width % site for width in widths):
            raise PinAccessError(f"{cell.name} or a kit neighbour is not a whole number of {plan.site} um sites wide")
        sizes = [width // site for width in widths]
        span = sizes[0] + sizes[1] + rights * sizes[2] + GAP
        # successive groups step by one site more than a whole number of track periods
        step = span + (1 - span) % offsets
        for group in range(offsets):
            owner = f"{cell.name}_{group}"
            start = MARGIN + group * step
            members = [Instance(f"{owner}_left", LEFT, start, row, False),
                       Instance(owner, cell.name, start + sizes[0], row, True)]
            members += [Instance(f"{owner}_right{index}", RIGHT, start + sizes[0] + sizes[1] + index * sizes[2], row, False)
                        for index in range(rights)]
            instances += members
            macros = {LEFT: left, RIGHT: right, cell.name: cell}
            pairs = [(member.name, macros[member.master]) for member in members]
            nets.update(wire(owner, pairs[1], [pairs[0]] + pairs[2:]))
            groups[owner] = [f"{name}/{pin}" for name, macro in [pairs[0]] + pairs[2:] + [pairs[1]] for pin in macro.directions]
        ends.append(start + span)
    return Array(dbu, site, height, max(ends) + MARGIN, len(cells), instances, nets, groups)


def write_def(array, path):
    site, height = array.site, array.height
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             f"UNITS DISTANCE MICRONS {array.dbu} ;",
             f"DIEAREA ( 0 0 ) ( {array.width * site} {(array.rows + 2) * height} ) ;"]
    for row in range(array.rows):
        orient = "FS" if row % 2 else "N"
        lines.append(f"ROW row_{row} {SITE} {MARGIN * site} {(row + 1) * height} {orient} DO {array.width - 2 * MARGIN} BY 1 STEP {site} 0 ;")
    lines.append(f"COMPONENTS {len(array.instances)} ;")
    for instance in array.instances:
        orient = "FS" if instance.row % 2 else "N"
        lines.append(f"- {instance.name} {instance.master} + FIXED ( {instance.site * site} {(instance.row + 1) * height} ) {orient} ;")
    lines.append("END COMPONENTS")
    lines.append(f"NETS {len(array.nets)} ;")
    for net, pins in array.nets.items():
        lines.append(f"- {net} " + " ".join(f"( {name} {pin} )" for name, pin in pins) + " + USE SIGNAL ;")
    lines += ["END NETS", "END DESIGN", ""]
    path.write_text("\n".join(lines))


def parse(log, array):
    """Records of the Tcl script from the OpenROAD log, checked against the array.

    The router's own errors are expected only inside the pin access attempts,
    which the script catches to find the pins it cannot reach.
    """
    fields = {"dbu": 1, "track": 4, "inst": 5, "attempt": 2, "pin": 6, "violations": 1, "end": 0}
    records = {kind: [] for kind in fields}
    inside = False
    for number, line in enumerate(log.splitlines(), 1):
        if line.startswith("Error") or (line.startswith("[ERROR") and not inside):
            raise PinAccessError(f"OpenROAD reported an error at log line {number}: {line}")
        if not line.startswith("PA "):
            continue
        words = line.split()[1:]
        if not words or words[0] not in fields or len(words) - 1 != fields[words[0]]:
            raise PinAccessError(f"cannot parse log line {number}: {line}")
        if words[0] == "attempt":
            if words[1] != ("end" if inside else "begin"):
                raise PinAccessError(f"log line {number} breaks the order of the pin access attempts: {line}")
            inside = not inside
        records[words[0]].append(words[1:])
    if inside:
        raise PinAccessError("the log ends inside a pin access attempt")
    for kind, found in records.items():
        if not found:
            raise PinAccessError(f"the log has no {kind} record")
    for kind in ("dbu", "track", "violations", "end"):
        if len(records[kind]) != 1:
            raise PinAccessError(f"the log has {len(records[kind])} {kind} records")

    def integer(text):
        try:
            return int(text)
        except ValueError as error:
            raise PinAccessError(f"cannot parse {text!r} as a whole number in the log") from error

    dbu = integer(records["dbu"][0][0])
    layer, origin, pitch, patterns = records["track"][0]
    if layer != "Metal2" or integer(patterns) != 1 or integer(pitch) <= 0:
        raise PinAccessError(f"expected one pattern of vertical Metal2 tracks, found {' '.join(records['track'][0])}")
    if dbu != array.dbu:
        raise PinAccessError(f"OpenROAD works in {dbu} units a micron, the array in {array.dbu}")
    locations = {name: integer(x) for name, _, x, _, _ in records["inst"]}
    expected = {instance.name for instance in array.instances}
    if set(locations) != expected:
        raise PinAccessError(f"the log places {len(locations)} instances, the array has {len(expected)}")
    wired = {(name, pin): net for net, pins in array.nets.items() for name, pin in pins}
    pins = {}
    for name, pin, net, access, refused, connected in records["pin"]:
        key = (name, pin)
        if key in pins:
            raise PinAccessError(f"the log has two records for {name}/{pin}")
        if wired.get(key, "-") != net:
            raise PinAccessError(f"{name}/{pin} is on net {net} in the log, not on {wired.get(key, '-')}")
        if refused not in ("-", "point", "pattern") or connected not in ("-", "yes", "no", "alone"):
            raise PinAccessError(f"cannot read the state {refused} {connected} of {name}/{pin} in the log")
        pins[key] = Pin(name, pin, net, integer(access), refused, connected)
    if set(pins) != set(wired):
        raise PinAccessError(f"the log has records for {len(pins)} pins, the array wires {len(wired)}")
    return Result(integer(origin), integer(pitch), locations, pins, integer(records["violations"][0][0]))


def offset(x, origin, site, pitch):
    period = math.lcm(site, pitch)
    return round(((x - origin) % period) / site) % (period // site)


def tabulate(array, result):
    """Pins, pins without an access point, unconnected pins and missed pins by master and offset."""
    period = math.lcm(array.site, result.pitch) // array.site
    masters = {instance.name: instance for instance in array.instances}
    table = {}
    misses = []
    for key, pin in sorted(result.pins.items()):
        instance = masters[pin.instance]
        place = offset(result.locations[pin.instance], result.origin, array.site, result.pitch)
        row = table.setdefault((instance.library, instance.master, place), [0, 0, 0, 0, 0])
        row[0] += 1
        row[1] += pin.refused == "point" or (pin.refused == "-" and pin.access == 0)
        row[2] += pin.refused == "pattern"
        row[3] += pin.connected == "no"
        row[4] += pin.missed
        if pin.missed:
            misses.append((instance.library, instance.master, place, pin))
    for cell in {instance.master for instance in array.instances if instance.library}:
        covered = {place for library, master, place in table if library and master == cell}
        if covered != set(range(period)):
            raise PinAccessError(f"{cell} sits at offsets {sorted(covered)} only, not at all {period}")
    misses.sort(key=lambda miss: (not miss[0], miss[1], miss[2], miss[3].name))
    return table, misses


REASONS = {"point": "no access point", "pattern": "no access pattern for the cell with the pins before it"}


def reasons(pin):
    found = []
    if pin.refused != "-":
        found.append(REASONS[pin.refused])
    elif pin.access == 0:
        found.append(REASONS["point"])
    if pin.connected == "no":
        found.append("left unconnected by the detailed router")
    return " and ".join(found)


def report(table, misses, violations):
    heading = f"{'offset':>6} {'pins':>5} {'no point':>8} {'no pattern':>10} {'unconnected':>11} {'missed':>6}"
    lines = []
    totals = {}
    for library, title in ((True, "library cell"), (False, "kit cell")):
        lines.append(f"{title:18} {heading}")
        for (kind, master, place), row in sorted(table.items()):
            if kind == library:
                lines.append(f"{master:18} {place:6d} {row[0]:5d} {row[1]:8d} {row[2]:10d} {row[3]:11d} {row[4]:6d}")
        totals[library] = sum(row[4] for (kind, _, _), row in table.items() if kind == library)
        lines.append("")
    for library, master, place, pin in misses:
        lines.append(f"missed {'library' if library else 'kit'} pin {master} {pin.name} at offset {place} ({pin.instance}): {reasons(pin)}")
    if misses:
        lines.append("")
    lines.append(f"missed library pins: {totals[True]}")
    lines.append(f"missed kit pins: {totals[False]}")
    lines.append(f"detailed router violations: {violations}")
    return "\n".join(lines), totals[True] + totals[False]


def run(config, run_folder):
    names, lefs = library(config)
    plan = platform()
    kit = read_macros(plan.kit)
    for cell in (LEFT, RIGHT):
        if cell not in kit:
            raise PinAccessError(f"the kit LEF has no {cell}")
    macros = {}
    for path in lefs:
        macros.update(read_macros(path))
    cells = []
    for name in names:
        if name not in macros:
            raise PinAccessError(f"no LEF of {config} holds a MACRO {name}")
        cells.append(macros[name])
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")

    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    array = build(cells, kit, plan)
    write_def(array, run_folder / "array.def")
    (run_folder / "groups.txt").write_text("".join(f"{owner} {' '.join(keys)}\n" for owner, keys in array.groups.items()))
    environment = dict(os.environ,
                       PIN_ACCESS_PLATFORM=str(plan.folder),
                       PIN_ACCESS_TECH_LEF=str(plan.tech),
                       PIN_ACCESS_LEFS=" ".join(str(Path(path).resolve()) for path in [plan.kit] + lefs),
                       PIN_ACCESS_DEF=str((run_folder / "array.def").resolve()),
                       PIN_ACCESS_GROUPS=str((run_folder / "groups.txt").resolve()),
                       PIN_ACCESS_DRC=str((run_folder / "drc.rpt").resolve()),
                       PIN_ACCESS_ITERATIONS=str(ITERATIONS),
                       MIN_ROUTING_LAYER=plan.layers[0],
                       MAX_ROUTING_LAYER=plan.layers[1])
    start = time.monotonic()
    log_path = run_folder / "openroad.log"
    try:
        with open(log_path, "w") as handle:
            process = subprocess.run(["openroad", "-exit", "-no_splash", "-threads", "1", str(SCRIPT)],
                                     cwd=run_folder, env=environment, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise PinAccessError(f"openroad ran longer than {TIMEOUT} s, see {log_path}") from error
    log = read_text(log_path)
    if process.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise PinAccessError(f"openroad exited with {process.returncode}, see {log_path}\n{tail}")
    result = parse(log, array)
    table, misses = tabulate(array, result)
    text, missed = report(table, misses, result.violations)
    return text, missed, result.violations, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vettedlatch.block.pin_access",
                                     description="route every library cell at every offset against the Metal2 tracks")
    parser.add_argument("config", help="the sign-off file whose [library] names the cells and their LEFs")
    parser.add_argument("--run", default="build/pin_access", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        text, missed, violations, seconds = run(arguments.config, arguments.run)
    except PinAccessError as error:
        print(f"pin access check failed: {error}", file=sys.stderr)
        return 2
    print(text)
    print(f"OpenROAD ran for {seconds:.0f} s")
    if missed or violations:
        print("PIN ACCESS FAIL")
        return 1
    print("PIN ACCESS PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
