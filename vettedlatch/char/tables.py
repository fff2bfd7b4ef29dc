import re
from pathlib import Path

from .criteria import CriterionError, latest_arrival
from .run import CharacterisationError, within_budget

SWEEP_STEP = 5e-12
AHEAD_SHARE = 0.02
AHEAD_FLOOR = 2e-12


def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacterisationError(f"{path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def rows_of(results, kind):
    found = sorted((result for result in results if result["kind"] == kind), key=lambda result: result["row"] or 0)
    if not found:
        raise CharacterisationError(f"no {kind} results")
    return found


def single(results, kind):
    found = [result for result in results if result["kind"] == kind]
    if len(found) != 1:
        raise CharacterisationError(f"{len(found)} {kind} results, where one is needed")
    return found[0]


def grid(rows, key, expected):
    table = [[point[key] for point in row["points"]] for row in rows]
    if len(table) != expected[0] or any(len(row) != expected[1] for row in table):
        raise CharacterisationError(f"table {key} is not {expected[0]} by {expected[1]}")
    return table


def kinds_mean(edges, pin):
    """Mean charge over the first edge of each kind, a kind being the pin's edge and the value written, if any."""
    first = {}
    for edge in edges:
        if pin in edge["charges"]:
            first.setdefault((edge["edge"], edge["written"]), edge["charges"][pin])
    if not first:
        raise CharacterisationError(f"no edge of {pin} was measured")
    return sum(first.values()) / len(first)


def quiet_energy(edges, pin, edge):
    for found in edges:
        if pin in found["pins"] and found["edge"] == edge and found["written"] is None:
            return found["energy"]
    raise CharacterisationError(f"no {edge} of {pin} without an output edge was measured")


def sweep_points(rows, value, position):
    """(arrival, written, delay) of each row of a sweep, for the criteria's reading."""
    keys = (f"written_{value}", f"delay_{value}")
    points = []
    for row in rows:
        if any(key not in row for key in (*keys, position)):
            raise CharacterisationError(f"a row of the sweep lacks {' or '.join(key for key in (*keys, position) if key not in row)}")
        points.append((row[position], row[keys[0]], row[keys[1]]))
    return points


def swept_setup(rows, value):
    """Least gap of the sweep that writes the value within the push-out of the delay with the data well ahead,
    with every greater gap writing too. Returns the gap and that delay."""
    points = [(-gap, written, delay) for gap, written, delay in sweep_points(rows, value, "gap")]
    try:
        latest, reference = latest_arrival(points)
    except CriterionError as error:
        raise CharacterisationError(f"the setup sweep of a {value}: {error}") from None
    return -latest, reference


def check_sweep(swept, bisected, step=SWEEP_STEP):
    if abs(swept - bisected) > step * (1 + 1e-6):
        raise CharacterisationError(
            f"the swept setup {swept * 1e12:.4g} ps and the bisected one {bisected * 1e12:.4g} ps differ by more than {step * 1e12:g} ps"
        )


def check_ahead(ahead, transparent, what, share=AHEAD_SHARE, floor=AHEAD_FLOOR):
    """The delay with the data well ahead of the closing edge is the transparent D to output delay at the same slew and load."""
    if abs(ahead - transparent) > max(share * transparent, floor) * (1 + 1e-6):
        raise CharacterisationError(f"{what}: the delay with the data well ahead, {ahead * 1e12:.4g} ps, and the D to output arc, "
                                    f"{transparent * 1e12:.4g} ps, differ by more than {share * 100:g}% or {floor * 1e12:g} ps")


PULSE_KEYS = ("high_rise", "high_rise_slew", "high_fall", "high_fall_slew", "low_fall", "low_fall_slew", "low_rise", "low_rise_slew")


def unate_arcs(edges):
    """Each output edge's delay and slew after the input edge of the same sense (positive) and of the other (negative)."""
    arcs = {"positive": {}, "negative": {}}
    for key in PULSE_KEYS:
        output = "rise" if key.split("_")[1] == "rise" else "fall"
        other = "fall" if output == "rise" else "rise"
        arcs["positive"][key] = edges[output][key]
        arcs["negative"][key] = edges[other][key]
    return arcs


def pulse_widths(edges):
    """Closing less opening delay of the high and the low pulse after each input edge."""
    return {
        edge: {
            "high": [[fall - rise for rise, fall in zip(*pair)] for pair in zip(edges[edge]["high_rise"], edges[edge]["high_fall"])],
            "low": [[rise - fall for fall, rise in zip(*pair)] for pair in zip(edges[edge]["low_fall"], edges[edge]["low_rise"])],
        }
        for edge in ("rise", "fall")
    }


def assemble_pulse(cell, corner, results, lef):
    """Tables of a pulse generator, each delay and slew after the input edge that starts it, and the width of the pulse
    after each input edge."""
    timing = cell.timing
    rows = rows_of(results, "edges")
    shape = (len(timing.input_slews), len(timing.loads))
    edges = {}
    for edge in ("rise", "fall"):
        points = [{"points": [point[edge] for point in row["points"]]} for row in rows]
        edges[edge] = {key: grid(points, key, shape) for key in (*PULSE_KEYS, "energy", "charge")}
    arcs = unate_arcs(edges)
    widths = pulse_widths(edges)
    if any(value <= 0 for found in widths.values() for table in found.values() for line in table for value in line):
        raise CharacterisationError(f"{cell.name} at {corner.name} has a pulse of no width")
    charges = [edges[edge]["charge"][0][0] for edge in ("rise", "fall")]
    rest = single(results, "rest")
    runs = within_budget(sum(result["runs"] for result in results), cell.name, corner.name)
    return {
        "name": cell.name,
        "kind": "pulse",
        "area": lef_area(lef),
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "input_slews": timing.input_slews,
        "loads": timing.loads,
        "arcs": arcs,
        "edges": edges,
        "widths": widths,
        "capacitance": {timing.input: sum(charges) / len(charges) / corner.vdd},
        "energy": {timing.input: {edge: [line[0] for line in edges[edge]["energy"]] for edge in ("rise", "fall")}},
        "leakage": rest["states"],
        "runs": runs,
    }


def assemble(cell, corner, results, lef):
    timing = cell.timing
    if timing.kind == "pulse":
        return assemble_pulse(cell, corner, results, lef)
    data_rows = rows_of(results, "data")
    enable_rows = rows_of(results, "enable")
    constraint_rows = rows_of(results, "constraints")
    shape_data = (len(timing.data_slews), len(timing.loads))
    shape_enable = (len(timing.pulse_slews), len(timing.loads))
    shape_constraint = (len(timing.constraint_slews), len(timing.pulse_slews))
    arcs = {}
    for name, rows, shape in (("data", data_rows, shape_data), ("enable", enable_rows, shape_enable)):
        arcs[name] = {key: grid(rows, key, shape) for key in ("rise", "fall", "rise_slew", "fall_slew", "rise_energy", "fall_energy")}
    constraints = {
        key: grid(constraint_rows, key, shape_constraint) for key in ("setup_1", "setup_0", "hold_1", "hold_0")
    }
    if "hold_excursions" not in constraint_rows[0]:
        raise CharacterisationError(f"{cell.name} at {corner.name} has no excursions of its hold race at the first table point")
    excursions = {str(value): shares for value, shares in constraint_rows[0]["hold_excursions"].items()}
    pulse = single(results, "pulse")["points"]
    if len(pulse) != len(timing.pulse_slews):
        raise CharacterisationError("the pulse width has a value for each pulse slew")
    passive = single(results, "passive")
    edges = passive["values"]
    capacitance = {pin: kinds_mean(edges, pin) / corner.vdd for pin in (timing.data, timing.enable, timing.complement)}
    energy = {
        timing.data: {"rise": quiet_energy(edges, timing.data, "rise"), "fall": quiet_energy(edges, timing.data, "fall")},
        timing.enable: {
            "rise": quiet_energy(edges, timing.enable, "rise") / 2,
            "fall": quiet_energy(edges, timing.enable, "fall") / 2,
        },
        timing.complement: {
            "rise": quiet_energy(edges, timing.enable, "fall") / 2,
            "fall": quiet_energy(edges, timing.enable, "rise") / 2,
        },
    }
    states = passive["states"]
    sweep = sorted((row for part in rows_of(results, "sweep") for row in part["rows"]), key=lambda row: row["gap"])
    expected = int(round((timing.sweep[1] - timing.sweep[0]) / SWEEP_STEP)) + 1
    if len(sweep) != expected:
        raise CharacterisationError(f"{cell.name} at {corner.name}: the setup sweep has {len(sweep)} rows of its {expected}")
    ahead = {key: grid(constraint_rows, key, shape_constraint) for key in ("ahead_1", "ahead_0")}
    if abs(timing.data_slews[0] - timing.constraint_slews[0]) > 1e-15:
        raise CharacterisationError(f"{cell.name}: the first D slew of the arcs and of the constraints differ, so the delay with the data well ahead has no arc to agree with")
    swept, flat = {}, {}
    for value in (1, 0):
        swept[value], flat[value] = swept_setup(sweep, value)
        check_sweep(swept[value], constraints[f"setup_{value}"][0][0])
        edge = "rise" if value ^ timing.output_inverted else "fall"
        transparent = arcs["data"][edge][0][0]
        check_ahead(ahead[f"ahead_{value}"][0][0], transparent, f"{cell.name} writing {value} at {corner.name}")
        check_ahead(flat[value], transparent, f"{cell.name} writing {value} at {corner.name} in the setup sweep")
    runs = within_budget(sum(result["runs"] for result in results), cell.name, corner.name)
    return {
        "name": cell.name,
        "area": lef_area(lef),
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "data_slews": timing.data_slews,
        "pulse_slews": timing.pulse_slews,
        "loads": timing.loads,
        "constraint_slews": timing.constraint_slews,
        "arcs": arcs,
        "constraints": constraints,
        "hold_excursions": excursions,
        "pulse": pulse,
        "capacitance": capacitance,
        "energy": energy,
        "leakage": states,
        "sweep": sweep,
        "swept_setup": {str(value): time for value, time in swept.items()},
        "swept_flat": {str(value): delay for value, delay in flat.items()},
        "ahead": ahead,
        "runs": runs,
    }
