import re
from pathlib import Path

from vettedlatch.hardening.netlist import NetlistError, internal_nets
from vettedlatch.layout.rules import RuleError, kit_root

from .criteria import moved
from .ngspice import Session
from .trial import THRESHOLD, ramp
from .waves import MeasureError

OPTIONS = "num_threads=1 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
LARGEST_STEP = 20e-12
STILL = 0.01
STILL_SPAN = 0.2e-9


class BenchError(Exception):
    pass


def kit():
    try:
        return kit_root() / "libs.tech/ngspice"
    except RuleError as error:
        raise BenchError(str(error)) from error


def ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read netlist {netlist}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist} has no .subckt {name}")
    return match.group(1).split()


def osdi():
    """The kit's compiled device models, which every deck loads itself."""
    found = sorted((kit() / "osdi").glob("*.osdi"))
    if not found:
        raise BenchError(f"no OSDI models under {kit() / 'osdi'}")
    return found


def header(netlist, corner, models=None):
    """Deck lines that load the kit's models at the corner, or a model header that `signoff` wrote for a bench.

    netlist is one file or a list of them.
    """
    files = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    lines = [f"* characterisation at {corner.name}"]
    if models:
        lines.append(f".include {Path(models).resolve()}")
    else:
        lines.append(f".lib {kit()}/models/cornerMOSlv.lib mos_{corner.process}")
    lines += [f".include {Path(path).resolve()}" for path in files]
    lines.append(f".option {OPTIONS}")
    if not models:
        lines.append(f".temp {corner.temp}")
    return lines, osdi()


def source(pin):
    return f"v{pin.lower()}"


class Bench:
    """One cell in one libngspice circuit, with a PWL source on each input and a capacitor on its output."""

    def __init__(self, cell, corner, netlist, folder, models=None):
        self.cell, self.corner, self.vdd = cell, corner, corner.vdd
        timing = cell.timing
        self.output = timing.output.lower()
        names = ports(netlist, cell.name)
        missing = set(cell.pins) - set(names)
        if missing:
            raise BenchError(f"{netlist}: .subckt {cell.name} lacks ports {sorted(missing)}")
        lines, osdi = header(netlist, corner, models)
        for pin in names:
            direction = cell.pins[pin]
            if pin == "VDD":
                lines.append(f"{source(pin)} {pin} 0 {self.vdd}")
            elif pin == "VSS":
                lines.append(f"{source(pin)} {pin} 0 0")
            elif direction == "input":
                lines.append(f"{source(pin)} {pin} 0 pwl(0 0 1 0)")
        lines.append(f"xdut {' '.join(names)} {cell.name}")
        lines.append(f"cload {timing.output} 0 1f")
        lines.append(".end")
        self.inputs = cell.inputs
        self.session = Session("\n".join(lines) + "\n", folder, osdi)
        self.nodes = [f"xdut.{node}" for node in cell.storage]
        try:
            nets = internal_nets(netlist, cell.name)
        except NetlistError as error:
            raise BenchError(str(error)) from None
        self.internal = [f"xdut.{net.lower()}" for net in nets]
        self.currents = [f"{source(pin)}#branch" for pin in self.inputs + ["VDD"]]

    @property
    def runs(self):
        return self.session.runs

    def run(self, trial, load, stop):
        for pin in self.inputs:
            self.session.alter_source(source(pin), trial.points(pin, self.vdd, stop))
        self.session.alter("cload", load)
        saved = [self.output, *self.nodes, *(net for net in self.internal if net not in self.nodes), *self.currents]
        return self.session.transient(stop, LARGEST_STEP, saved)

    def moving(self, waves, time, span=STILL_SPAN):
        """Internal nets that moved by more than STILL of the swing in the span before time."""
        return moved(waves, self.internal, time - span, time, self.vdd, STILL)

    def settle(self, load):
        return settle(load, self.cell.timing.settle)

    def expected(self, stored):
        return levels(self.cell, stored, self.output, "xdut.")

    def holds(self, waves, time, stored):
        return settled(waves, time, self.expected(stored), self.vdd)

    def edge(self, waves, name, rising, start, stop):
        return edge(waves, name, rising, start, stop, self.vdd)

    def energy(self, waves, trial, start, stop):
        """Supply energy of the edge that starts at start, up to stop, less the standing current at stop."""
        return self.vdd * self.charge(waves, trial, "VDD", start, stop)

    def charge(self, waves, trial, pin, start, stop):
        return quiet_charge(waves, trial, pin, start, stop, self.cell.name)


def quiet_charge(waves, trial, pin, start, stop, cell):
    """Charge that a pin's source delivers over the edge that starts at start, up to stop, less the standing current
    at stop. A window that runs into the next edge is refused."""
    try:
        trial.window_is_quiet(start, stop)
    except ValueError as error:
        raise BenchError(f"{cell}: {error}") from None
    return waves.charge(f"{source(pin)}#branch", start, stop)


def edge(waves, name, rising, start, stop, vdd):
    """Time of the 50% crossing, and the 20 to 80% slew, of an edge of a vector between start and stop."""
    middle = waves.crossing(name, THRESHOLD * vdd, rising, start, stop)
    first, last = (0.2, 0.8) if rising else (0.8, 0.2)
    try:
        slew = waves.crossing(name, last * vdd, rising, start, stop) - waves.crossing(name, first * vdd, rising, start, stop)
    except MeasureError:
        raise MeasureError(f"{name} does not complete its edge between {start:.4g} s and {stop:.4g} s") from None
    return middle, slew


def levels(cell, stored, output=None, prefix=""):
    """Level of each storage node of a latch holding stored, named with prefix, and of its output where one is named."""
    found = {} if output is None else {output: stored ^ cell.timing.output_inverted}
    for node in cell.storage:
        found[f"{prefix}{node}"] = stored ^ (node in cell.inverted)
    return found


def settled(waves, time, levels, vdd):
    """Whether every named vector stands within 10% of the rail of its level at time."""
    for name, level in levels.items():
        volts = waves.at(name, time)
        if (volts < 0.9 * vdd) if level else (volts > 0.1 * vdd):
            return False
    return True


def settle(load, base=0.6e-9):
    """Time for the output to settle at a load after the cell's own settling time, generous at ss."""
    return base + load * 25e3


def window(slew):
    return ramp(slew) / 2


def copies(cell, corner, netlist, folder, states, nodesets, probes):
    """The operating point of one copy of the cell a state, each input at the level its state gives.

    Returns the probed voltages of each copy, named as the cell's ports in lower case, and the power of each copy,
    counted over every source that feeds it, the inputs too.
    """
    names = ports(netlist, cell.name)
    lines, osdi = header(netlist, corner)
    sources, probed = [], []
    for index, state in enumerate(states):
        nodes = []
        for pin in names:
            net = f"{pin.lower()}_{index}"
            nodes.append(net)
            if pin == "VDD":
                volts = corner.vdd
            elif pin == "VSS":
                volts = 0.0
            elif cell.pins[pin] == "input":
                volts = corner.vdd * state[pin]
            else:
                continue
            lines.append(f"v{net} {net} 0 {volts}")
            sources.append((index, f"v{net}#branch", volts))
        lines.append(f"xs{index} {' '.join(nodes)} {cell.name}")
        for node, level in nodesets(state).items():
            lines.append(f".nodeset v(xs{index}.{node})={corner.vdd * level}")
        probed.append({pin: f"{pin.lower()}_{index}" for pin in probes})
    lines.append(".end")
    session = Session("\n".join(lines) + "\n", folder, osdi)
    values = session.operating_point([name for names in probed for name in names.values()] + [name for _, name, _ in sources])
    session.close()
    levels = [{pin: values[name] for pin, name in names.items()} for names in probed]
    powers = [-sum(volts * values[name] for at, name, volts in sources if at == index) for index in range(len(states))]
    return levels, powers


def leakage(cell, corner, netlist, folder):
    """Static power of each state, from one operating point of one copy of the cell a state.

    A held state is set by nodesets on the storage nodes.
    """
    timing = cell.timing
    states = []
    for open_ in (1, 0):
        for data in (0, 1):
            for stored in ((data,) if open_ else (0, 1)):
                states.append({timing.data: data, timing.enable: open_, timing.complement: 1 - open_, "stored": stored})

    found_levels, powers = copies(cell, corner, netlist, folder, states, lambda state: levels(cell, state["stored"]), [timing.output])
    found = []
    for state, level, watts in zip(states, found_levels, powers):
        shown = state["stored"] ^ timing.output_inverted
        volts = level[timing.output]
        if (volts < 0.9 * corner.vdd) if shown else (volts > 0.1 * corner.vdd):
            raise BenchError(f"the operating point of {cell.name} lost state {state}")
        found.append({"state": state, "power": watts})
    return found
