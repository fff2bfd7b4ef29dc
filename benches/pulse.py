import json
import math
import os
import re
import sys
import time
from pathlib import Path

from vettedlatch.char import cell as cells
from vettedlatch.char.bench import LARGEST_STEP, OPTIONS, Bench, BenchError, levels, osdi, ports, settled
from vettedlatch.char.latch import QUICK, Latch
from vettedlatch.char.ngspice import Session, SimulationError
from vettedlatch.char.run import DEFAULT_PULSE_GUESS
from vettedlatch.char.search import SearchError
from vettedlatch.char.trial import SLEW_LOWER, SLEW_UPPER, THRESHOLD, Trial
from vettedlatch.char.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "ve_pulsegen_x1"
LATCH = "ve_sehpl_x1"
LATCH_CELL = ROOT / "cells" / LATCH / f"{LATCH}.toml"
SETRC = "platforms/ihp-sg13g2/setRC.tcl"

WIRE_UM = 550
TAPS = 16
CK_SLEW = 100e-12
SPACING = 5e-9
LEAD = 0.5e-9
SETTLE = 0.4e-9
READ = 0.1e-9

# The characteriser's trtol=0.15 triples the time points of this run of sixteen latches, and the figures
# move by less than 1.5 ps without it (against a 5 ps step at reltol=1e-4), so the load run drops it.
LOAD_OPTIONS = OPTIONS.replace(" trtol=0.15", "")


class PulseError(Exception):
    pass


def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PulseError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PulseError(f"{what} is not a finite number: {text!r}")
    return value


def wire_rc(path):
    """Resistance in ohm and capacitance in farad per um of a signal wire, from the platform's set_wire_rc -signal line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PulseError(f"cannot read {path}: {error}") from error
    lines = [line for line in text.splitlines() if re.match(r"\s*set_wire_rc\b.*\s-signal\b", line)]
    if len(lines) != 1:
        raise PulseError(f"{path} holds {len(lines)} set_wire_rc -signal lines, not one")
    values = {}
    for key in ("resistance", "capacitance"):
        match = re.search(rf"\s-{key}\s+(\S+)", lines[0])
        if not match:
            raise PulseError(f"the set_wire_rc -signal line of {path} has no -{key}")
        values[key] = finite(match.group(1), f"the -{key} of {path}")
        if values[key] <= 0:
            raise PulseError(f"the -{key} of {path} is not positive")
    return values["resistance"] * 1e3, values["capacitance"] * 1e-12


def setting(environment, name):
    value = environment.get(name)
    if not value:
        raise PulseError(f"{name} is not set")
    return value


def corner(environment):
    return cells.Corner(
        setting(environment, "SIGNOFF_CORNER"),
        setting(environment, "SIGNOFF_PROCESS"),
        finite(setting(environment, "SIGNOFF_VDD"), "SIGNOFF_VDD"),
        finite(setting(environment, "SIGNOFF_TEMP"), "SIGNOFF_TEMP"),
    )


def instance(name, cell, netlist, nets):
    pins = ports(netlist, cell)
    unknown = [pin for pin in pins if pin not in nets]
    if unknown or len(pins) != len(nets):
        raise PulseError(f"{netlist}: .subckt {cell} has ports {' '.join(pins)}, the bench connects {' '.join(nets)}")
    return f"{name} {' '.join(nets[pin] for pin in pins)} {cell}"


def net(pin, tap):
    return f"{pin.lower()}_{tap}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"


class Stimulus:
    """CK rises and then falls, SPACING apart, over latches that hold 0. D turns over midway, so each pulse writes the opposite of the last."""

    def __init__(self, vdd):
        self.vdd, self.start_value = vdd, 0
        self.trial = Trial({"CK": 0, "D": 1 - self.start_value})
        self.edges = [(self.trial.edge("CK", LEAD, CK_SLEW), True), (self.trial.edge("CK", LEAD + SPACING, CK_SLEW), False)]
        moves = [self.trial.edge("D", at + SPACING / 2, QUICK) for at, _ in self.edges[:-1]]
        self.stop = self.edges[-1][0] + SPACING / 2
        self.ends = moves + [self.stop]
        self.writes = [(end - READ, (1 - self.start_value + index) % 2) for index, end in enumerate(self.ends)]

    def points(self, pin):
        return self.trial.points(pin, self.vdd, self.stop)


class Load:
    """ve_pulsegen_x1 into two equal RC ladders, CLK and CLKB, with one ve_sehpl_x1 at each tap.

    stimulus gives the PWL points of CK and D and the value that the latches
    start from, and extra lines go into the deck after the latches.
    """

    def __init__(self, header, netlist, latch, rc, vdd, stimulus=None, extra=()):
        self.latch, self.vdd = latch, vdd
        self.stimulus = Stimulus(vdd) if stimulus is None else stimulus
        ohms, farads = rc
        self.segment_ohms = ohms * WIRE_UM / TAPS
        self.segment_farads = farads * WIRE_UM / TAPS
        lines = [
            f"* pulse bench, {GENERATOR} into {TAPS} {LATCH} on {WIRE_UM} um of wire",
            f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}",
            f".option {LOAD_OPTIONS}",
            f"vvdd VDD 0 {vdd}",
            "vvss VSS 0 0",
            f"vck CK 0 {pwl(self.stimulus.points('CK'))}",
            f"vd D 0 {pwl(self.stimulus.points('D'))}",
            instance("xgen", GENERATOR, netlist, {"CK": "CK", "CLK": net("CLK", 0), "CLKB": net("CLKB", 0), "VDD": "VDD", "VSS": "VSS"}),
        ]

        # pi sections of equal length
        for pin in ("CLK", "CLKB"):
            for tap in range(1, TAPS + 1):
                lines.append(f"r{net(pin, tap)} {net(pin, tap - 1)} {net(pin, tap)} {self.segment_ohms:.6g}")
            for tap in range(TAPS + 1):
                share = 0.5 if tap in (0, TAPS) else 1.0
                lines.append(f"c{net(pin, tap)} {net(pin, tap)} 0 {share * self.segment_farads:.6g}")

        # .ic holds the stored value through the operating point, where ngspice's gmin stepping lost a nodeset
        timing = latch.timing
        for tap in range(1, TAPS + 1):
            nets = {timing.data: "D", timing.enable: net("CLK", tap), timing.complement: net("CLKB", tap),
                    timing.output: net("Q", tap), "VDD": "VDD", "VSS": "VSS"}
            lines.append(instance(f"xl{tap}", LATCH, netlist, nets))
            for node, level in self.levels(tap, self.stimulus.start_value).items():
                if node != net("Q", tap):
                    lines.append(f".ic v({node})={vdd * level}")
        lines += extra
        lines.append(".end")
        self.deck = "\n".join(lines) + "\n"

    def levels(self, tap, stored):
        return levels(self.latch, stored, net("Q", tap), f"xl{tap}.")

    def names(self):
        found = ["ck"]
        for tap in range(TAPS + 1):
            found += [net("CLK", tap), net("CLKB", tap)]
        for tap in range(1, TAPS + 1):
            found += list(self.levels(tap, 0))
        return found

    def run(self, folder):
        session = Session(self.deck, folder, osdi())
        try:
            return session.transient(self.stimulus.stop, LARGEST_STEP, self.names())
        finally:
            session.close()

    def written(self, waves):
        """Writes that left every storage node and the output of a latch at the new value, and the writes attempted."""
        stimulus, count = self.stimulus, 0
        first = stimulus.edges[0][0] - CK_SLEW
        for tap in range(1, TAPS + 1):
            if not settled(waves, first, self.levels(tap, stimulus.start_value), self.vdd):
                raise PulseError(f"latch {tap} does not hold {stimulus.start_value} before the first pulse")
            count += sum(settled(waves, at, self.levels(tap, value), self.vdd) for at, value in stimulus.writes)
        return count, TAPS * len(stimulus.writes)


def pulse(waves, name, high, start, stop, vdd):
    """50% times (opening, closing) of a pulse on a vector between start and stop, or None where it never crosses mid-rail."""
    if name not in waves.vectors:
        raise MeasureError(f"no vector {name}")
    try:
        opening = waves.crossing(name, THRESHOLD * vdd, high, start, stop)
    except MeasureError:
        return None
    try:
        closing = waves.crossing(name, THRESHOLD * vdd, not high, opening, stop)
    except MeasureError:
        raise MeasureError(f"the pulse on {name} that opens at {opening:.4g} s does not end before {stop:.4g} s") from None
    return opening, closing


def measure(waves, edges, ends, vdd, taps=range(1, TAPS + 1)):
    """The CLK and CLKB pulse at each tap after each CK edge, with widths and skews in seconds."""
    rows = []
    for (at, rising), end in zip(edges, ends):
        for tap in taps:
            high = pulse(waves, net("CLK", tap), True, at - CK_SLEW, end, vdd)
            low = pulse(waves, net("CLKB", tap), False, at - CK_SLEW, end, vdd)
            row = {"ck_edge": "rise" if rising else "fall", "ck_time": at, "end": end, "tap": tap, "clk": high, "clkb": low,
                   "clk_width": high[1] - high[0] if high else 0.0, "clkb_width": low[1] - low[0] if low else 0.0}
            if high and low:
                row["opening_skew"] = high[0] - low[0]
                row["closing_skew"] = high[1] - low[1]
            rows.append(row)
    return rows


def far_slew(waves, edges, ends, vdd):
    """20 to 80% time of the slower edge of the far-end CLK pulse, over every CK edge."""
    name, slowest = net("CLK", TAPS), 0.0
    low, high = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    for (at, _), end in zip(edges, ends):
        try:
            rise_low = waves.crossing(name, low, True, at - CK_SLEW, end)
            rise_high = waves.crossing(name, high, True, rise_low, end)
            fall_high = waves.crossing(name, high, False, rise_high, end)
            fall_low = waves.crossing(name, low, False, fall_high, end)
        except MeasureError:
            raise MeasureError(f"the far-end CLK pulse after the CK edge at {at:.4g} s does not complete its edges") from None
        slowest = max(slowest, rise_high - rise_low, fall_low - fall_high)
    return slowest


def figures(rows, slew=None, least_write=None):
    """Figures in ps and %, from the rows of measure. Skews are left out when a pulse is missing at some tap."""
    width = min(min(row["clk_width"], row["clkb_width"]) for row in rows)
    found = {"width_ps": width * 1e12}
    if slew is not None:
        found["far_slew_ps"] = slew * 1e12
    if width <= 0:
        found["margin_pct"] = -100.0
    elif least_write is not None:
        found["least_write_ps"] = least_write * 1e12
        found["margin_pct"] = 100 * (width / least_write - 1)
    if all("opening_skew" in row for row in rows):
        found["opening_skew_ps"] = max(abs(row["opening_skew"]) for row in rows) * 1e12
        found["closing_skew_ps"] = max(abs(row["closing_skew"]) for row in rows) * 1e12
        found["skew_ps"] = max(found["opening_skew_ps"], found["closing_skew_ps"])
    return found


def least_write(latch, place, header, netlist, slew, folder):
    bench = Bench(latch, place, netlist, folder, models=header)
    try:
        width, _ = Latch(bench).pulse_width(slew, DEFAULT_PULSE_GUESS)
        return width, bench.runs
    finally:
        bench.session.close()


def late(rows):
    """Refuses a run whose pulses end less than SETTLE before D moves, as its writes would not be settled when read."""
    for row in rows:
        for pin in ("clk", "clkb"):
            if row[pin] and row[pin][1] > row["end"] - SETTLE:
                raise PulseError(f"the {pin.upper()} pulse at tap {row['tap']} after the CK {row['ck_edge']} ends "
                                 f"{(row['end'] - row[pin][1]) * 1e12:.0f} ps before D moves, less than {SETTLE * 1e12:.0f} ps")


def bench(environment):
    place = corner(environment)
    header = Path(setting(environment, "SIGNOFF_HEADER"))
    netlist = Path(setting(environment, "SIGNOFF_NETLIST"))
    folder = Path(setting(environment, "SIGNOFF_DIR"))
    rc = wire_rc(Path(setting(environment, "FLOW_HOME")) / SETRC)
    latch = cells.load(LATCH_CELL)
    for path in (header, netlist):
        if not path.is_file():
            raise PulseError(f"no file {path}")

    load = Load(header, netlist, latch, rc, place.vdd)
    waves = load.run(folder / "load")
    stimulus = load.stimulus
    rows = measure(waves, stimulus.edges, stimulus.ends, place.vdd)
    late(rows)
    written, attempted = load.written(waves)

    # the search needs a far-end edge, and a missing pulse gives -100% whatever it finds
    slew = least = runs = None
    if all(row["clk_width"] > 0 and row["clkb_width"] > 0 for row in rows):
        slew = far_slew(waves, stimulus.edges, stimulus.ends, place.vdd)
        least, runs = least_write(latch, place, header, netlist, slew, folder / "least_write")
    found = figures(rows, slew, least)
    found["written"], found["attempted"] = written, attempted

    record = {"corner": place.name, "wire_um": WIRE_UM, "taps": TAPS, "ohm_per_um": rc[0], "farad_per_um": rc[1],
              "ck_slew": CK_SLEW, "rows": rows, "far_slew": slew, "least_write": least, "least_write_runs": runs, "figures": found}
    (folder / "pulse.json").write_text(json.dumps(record, indent=1) + "\n")
    return found, rows


def finite_figures(found):
    for name, value in found.items():
        if not math.isfinite(value):
            raise PulseError(f"{name} is not a finite number: {value}")
    return found


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(environment=None):
    environment = os.environ if environment is None else environment
    start = time.monotonic()
    try:
        found, rows = bench(environment)
        finite_figures(found)
    except (PulseError, BenchError, SimulationError, MeasureError, SearchError, cells.CellError, OSError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        return 1
    for row in rows:
        if "opening_skew" not in row:
            print(f"no skew figures: a pulse at tap {row['tap']} after the CK {row['ck_edge']} never crosses mid-rail", file=sys.stderr)
    if "least_write_ps" not in found:
        print("no least write search: a pulse never crosses mid-rail", file=sys.stderr)
    print_figures(found)
    print(f"pulse bench took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
