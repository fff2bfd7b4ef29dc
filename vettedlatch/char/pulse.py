from .bench import LARGEST_STEP, BenchError, copies, edge, header, ports, quiet_charge, settle, source, window
from .ngspice import Session
from .trial import Trial
from .waves import MeasureError

LEAD = 0.1e-9
SPACING = 3e-9
QUICK = 50e-12


class PulseBench:
    """A pulse generator in one libngspice circuit, with a PWL source on its input and the same load on both outputs."""

    def __init__(self, cell, corner, netlist, folder):
        self.cell, self.corner, self.vdd = cell, corner, corner.vdd
        timing = cell.timing
        self.input, self.high, self.low = timing.input, timing.high, timing.low
        names = ports(netlist, cell.name)
        missing = set(cell.pins) - set(names)
        if missing:
            raise BenchError(f"{netlist}: .subckt {cell.name} lacks ports {sorted(missing)}")
        lines, osdi = header(netlist, corner)
        lines.append(f"{source('VDD')} VDD 0 {self.vdd}")
        lines.append(f"{source('VSS')} VSS 0 0")
        lines.append(f"{source(self.input)} {self.input} 0 pwl(0 0 1 0)")
        lines.append(f"xdut {' '.join(names)} {cell.name}")
        for pin in (self.high, self.low):
            lines.append(f"c{pin.lower()} {pin} 0 1f")
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", folder, osdi)
        self.vectors = [self.high.lower(), self.low.lower(), f"{source(self.input)}#branch", f"{source('VDD')}#branch"]

    @property
    def runs(self):
        return self.session.runs

    def run(self, trial, load, stop):
        self.session.alter_source(source(self.input), trial.points(self.input, self.vdd, stop))
        for pin in (self.high, self.low):
            self.session.alter(f"c{pin.lower()}", load)
        return self.session.transient(stop, LARGEST_STEP, self.vectors)

    def edge(self, waves, name, rising, start, stop):
        return edge(waves, name, rising, start, stop, self.vdd)

    def point(self, slew, load):
        """Delays and slews of both outputs after a rising and a falling input edge, with the energy of each edge."""
        half, wait = window(slew), SPACING + 2 * settle(load)
        trial = Trial({self.input: 0})
        rising = trial.edge(self.input, LEAD + half, slew)
        falling = trial.edge(self.input, rising + wait, slew)
        stop = falling + wait
        waves = self.run(trial, load, stop)
        result = {}
        for name, event in (("rise", rising), ("fall", falling)):
            start = event - half
            end = trial.quiet_end(start, stop)
            try:
                opened, opened_slew = self.edge(waves, self.high.lower(), True, start, end)
                closed, closed_slew = self.edge(waves, self.high.lower(), False, opened, end)
                low_opened, low_opened_slew = self.edge(waves, self.low.lower(), False, start, end)
                low_closed, low_closed_slew = self.edge(waves, self.low.lower(), True, low_opened, end)
            except MeasureError as error:
                raise BenchError(f"{self.cell.name} made no full pulse after the input {name} at slew {slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF: {error}") from None
            for output in (self.high.lower(), self.low.lower()):
                if abs(waves.at(output, end) - (0.0 if output == self.high.lower() else self.vdd)) > 0.1 * self.vdd:
                    raise BenchError(f"{self.cell.name}: {output} did not settle after the input {name}")
            result[name] = {
                "high_rise": opened - event,
                "high_rise_slew": opened_slew,
                "high_fall": closed - event,
                "high_fall_slew": closed_slew,
                "low_fall": low_opened - event,
                "low_fall_slew": low_opened_slew,
                "low_rise": low_closed - event,
                "low_rise_slew": low_closed_slew,
                "energy": self.vdd * quiet_charge(waves, trial, "VDD", start, end, self.cell.name) - 2 * load * self.vdd**2,
                "charge": abs(quiet_charge(waves, trial, self.input, start, event + half + QUICK, self.cell.name)),
            }
        return result


def leakage(cell, corner, netlist, folder):
    """Static power with the input low and high, from one operating point of two copies."""
    timing = cell.timing
    states = [{timing.input: level} for level in (0, 1)]
    levels, powers = copies(cell, corner, netlist, folder, states, lambda state: {}, [timing.high, timing.low])
    found = []
    for state, level, watts in zip(states, levels, powers):
        if level[timing.high] > 0.1 * corner.vdd or level[timing.low] < 0.9 * corner.vdd:
            raise BenchError(f"{cell.name} is not at rest with {timing.input} at {state[timing.input]}")
        found.append({"state": state, "power": watts})
    return found
