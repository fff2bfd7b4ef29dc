import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from vettedlatch.views.pins import PinError, directions

from .criteria import CriterionError, covers_recovery

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/vettedlatch.limits.toml"
KINDS = ("latch", "pulse")
SETTLE = 0.6e-9


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Timing:
    kind: str
    data: str
    enable: str
    complement: str
    output: str
    output_inverted: bool
    data_slews: list
    pulse_slews: list
    loads: list
    constraint_slews: list
    pulse_max_transition: float
    sweep: tuple
    settle: float = SETTLE
    recovery: dict = field(default_factory=dict)


@dataclass
class PulseTiming:
    kind: str
    input: str
    high: str
    low: str
    input_slews: list
    loads: list


@dataclass
class Cell:
    name: str
    pins: dict
    storage: list
    inverted: list
    timing: Timing

    @property
    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "input"]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read {path}: {error}") from error


def corners(path=LIMITS):
    table = read_toml(path)
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CellError(f"{path}: a corner lacks name, process, vdd or temp: {error}") from error
        found[corner.name] = corner
    if not found:
        raise CellError(f"{path} defines no corner")
    return found


def ascending(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise CellError(f"{what} needs two or more values")
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise CellError(f"{what} holds a value that is not a number") from error
    if any(b <= a for a, b in zip(numbers, numbers[1:])) or numbers[0] <= 0:
        raise CellError(f"{what} must rise and be positive")
    return numbers


def load(path):
    path = Path(path)
    table = read_toml(path)
    name = table.get("name")
    if name != path.stem:
        raise CellError(f"{path} names cell {name!r}")
    try:
        pins = directions(path)
    except PinError as error:
        raise CellError(str(error)) from error
    entry = table.get("timing")
    if not isinstance(entry, dict):
        raise CellError(f"{path} has no [timing] table")
    if entry.get("kind") == "pulse":
        return Cell(name, pins, [], [], pulse_timing(path, entry, pins))
    storage = table.get("storage", {})
    nodes = storage.get("nodes", [])
    inverted = storage.get("inverted", [])
    if not nodes or any(node not in nodes for node in inverted):
        raise CellError(f"{path}: [storage] needs nodes, and inverted must name some of them")
    try:
        timing = Timing(
            kind=entry["kind"],
            data=entry["data"],
            enable=entry["enable"],
            complement=entry["complement"],
            output=entry["output"],
            output_inverted=bool(entry["output_inverted"]),
            data_slews=[value * 1e-9 for value in ascending(entry["data_slews_ns"], "data_slews_ns")],
            pulse_slews=[value * 1e-9 for value in ascending(entry["pulse_slews_ns"], "pulse_slews_ns")],
            loads=[value * 1e-12 for value in ascending(entry["loads_pf"], "loads_pf")],
            constraint_slews=[value * 1e-9 for value in ascending(entry["constraint_slews_ns"], "constraint_slews_ns")],
            pulse_max_transition=float(entry["pulse_max_transition_ns"]) * 1e-9,
            sweep=tuple(value * 1e-12 for value in entry["sweep_ps"]),
            settle=float(entry.get("settle_ns", SETTLE * 1e9)) * 1e-9,
            recovery=recovery(path, entry.get("recovery_ns", {})),
        )
    except KeyError as error:
        raise CellError(f"{path}: [timing] lacks {error.args[0]}") from error
    except (TypeError, ValueError) as error:
        raise CellError(f"{path}: [timing] holds a bad value: {error}") from error
    if timing.kind != "latch":
        raise CellError(f"{path}: timing kind {timing.kind!r} is not one of {', '.join(KINDS)}")
    wanted(path, pins, ((timing.data, "input"), (timing.enable, "input"), (timing.complement, "input"), (timing.output, "output")))
    if len(timing.sweep) != 2 or timing.sweep[0] >= timing.sweep[1]:
        raise CellError(f"{path}: sweep_ps is [first, last]")
    if timing.settle <= 0:
        raise CellError(f"{path}: settle_ns must be positive")
    try:
        covers_recovery(timing.settle, timing.recovery)
    except CriterionError as error:
        raise CellError(f"{path}: {error}") from None
    return Cell(name, pins, nodes, inverted, timing)


def recovery(path, entry):
    """Slowest recovery of a single hit at each corner, in seconds, from the cell's upset bench where it has one."""
    if not isinstance(entry, dict):
        raise CellError(f"{path}: recovery_ns is a table of corners")
    known = corners()
    found = {}
    for corner, value in entry.items():
        if corner not in known:
            raise CellError(f"{path}: recovery_ns names corner {corner!r}, which the locked limits file lacks")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CellError(f"{path}: the recovery at {corner} is not a positive number: {value!r}")
        found[corner] = float(value) * 1e-9
    return found


def wanted(path, pins, directions):
    for pin, direction in directions:
        if pins.get(pin) != direction:
            raise CellError(f"{path}: {pin} is not an {direction} pin")


def pulse_timing(path, entry, pins):
    try:
        timing = PulseTiming(
            kind=entry["kind"],
            input=entry["input"],
            high=entry["high"],
            low=entry["low"],
            input_slews=[value * 1e-9 for value in ascending(entry["input_slews_ns"], "input_slews_ns")],
            loads=[value * 1e-12 for value in ascending(entry["loads_pf"], "loads_pf")],
        )
    except KeyError as error:
        raise CellError(f"{path}: [timing] lacks {error.args[0]}") from error
    wanted(path, pins, ((timing.input, "input"), (timing.high, "output"), (timing.low, "output")))
    if timing.high == timing.low:
        raise CellError(f"{path}: high and low name one pin")
    return timing
