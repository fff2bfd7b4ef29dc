import os
from pathlib import Path

import pytest

from vettedlatch.block import pin_access
from vettedlatch.block.pin_access import Macro, Pin, PinAccessError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases/pin_access"
PLANTED = CASES / "planted.toml"


def buried_array():
    plan = pin_access.platform()
    kit = pin_access.read_macros(plan.kit)
    cells = list(pin_access.read_macros(CASES / "ve_buried_x1.lef").values())
    return pin_access.build(cells, kit, plan)


def good_log(array):
    lines = ["OpenROAD 26Q2", "PA dbu 1000", "PA track Metal2 420 420 1"]
    lines += [f"PA inst {instance.name} {instance.master} {instance.site * array.site} 3780 R0" for instance in array.instances]
    lines += ["PA attempt begin 21", "[ERROR DRT-0073] No access point for ve_buried_x1_0/A (ve_buried_x1).",
              "PA attempt end 1"]
    library = {instance.name for instance in array.instances if instance.library}
    for net, pins in array.nets.items():
        for name, pin in pins:
            refused = "point" if name in library else "-"
            lines.append(f"PA pin {name} {pin} {net} {0 if refused != '-' else 1} {refused} {'-' if refused != '-' else 'yes'}")
    lines += ["PA violations 0", "PA end"]
    return "\n".join(lines) + "\n"


def test_lef_macros_give_width_and_signal_pins():
    macros = pin_access.read_macros(CASES / "ve_buried_x1.lef")
    assert macros["ve_buried_x1"].width == pytest.approx(1.92)
    assert macros["ve_buried_x1"].directions == {"A": "INPUT"}
    kit = pin_access.read_macros(pin_access.platform().kit)
    assert kit["sg13g2_nand2_1"].width == pytest.approx(1.92)
    assert kit["sg13g2_nand2_1"].directions == {"Y": "OUTPUT", "A": "INPUT", "B": "INPUT"}


@pytest.mark.parametrize("inputs,outputs", [(3, 1), (1, 3), (0, 2), (2, 0)])
def test_every_net_has_one_driver_and_every_pin_one_net(inputs, outputs):
    pins = {f"I{index}": "INPUT" for index in range(inputs)} | {f"O{index}": "OUTPUT" for index in range(outputs)}
    cell = Macro("ve_made_x1", 4.8, pins)
    kit = pin_access.read_macros(pin_access.platform().kit)
    rights = max(1, outputs - inputs)
    members = [("left", kit[pin_access.LEFT])] + [(f"right{index}", kit[pin_access.RIGHT]) for index in range(rights)]
    nets = pin_access.wire("group", ("cell", cell), members)
    masters = dict(members + [("cell", cell)])
    wired = [pin for pins in nets.values() for pin in pins]
    assert sorted(wired) == sorted((name, pin) for name, macro in masters.items() for pin in macro.directions)
    for pins in nets.values():
        assert len(pins) >= 2
        assert [masters[name].directions[pin] for name, pin in pins].count("OUTPUT") == 1


def test_array_puts_each_cell_at_every_offset():
    array = buried_array()
    places = [pin_access.offset(instance.site * array.site, 420, array.site, 420) for instance in array.instances if instance.library]
    assert sorted(places) == list(range(7))


@pytest.mark.parametrize("x,expected", [(480, 0), (960, 1), (3360, 6), (3840, 0), (390, 0), (3750, 0)])
def test_offset_counts_sites_from_the_track_origin(x, expected):
    assert pin_access.offset(x, 420, 480, 420) == expected


@pytest.mark.parametrize("access,refused,connected,missed", [
    (1, "-", "yes", False), (1, "-", "alone", False), (0, "-", "yes", True),
    (0, "point", "-", True), (0, "pattern", "-", True), (1, "-", "no", True)])
def test_a_pin_misses_on_either_measure(access, refused, connected, missed):
    assert Pin("cell", "A", "net", access, refused, connected).missed == missed


def test_good_log_names_the_buried_pin_at_every_offset():
    array = buried_array()
    result = pin_access.parse(good_log(array), array)
    table, misses = pin_access.tabulate(array, result)
    assert sorted((master, place, pin.name) for library, master, place, pin in misses if library) == \
        [("ve_buried_x1", place, "A") for place in range(7)]
    text, missed = pin_access.report(table, misses, result.violations)
    assert missed == 7
    assert "missed library pin ve_buried_x1 A at offset 3 (ve_buried_x1_" in text
    assert "): no access point\n" in text


def garble(log, kind):
    lines = log.splitlines()
    if kind == "no end":
        lines.remove("PA end")
    elif kind == "short record":
        lines = [line.rsplit(" ", 1)[0] if line.startswith("PA pin") else line for line in lines]
    elif kind == "word for number":
        lines = [line.replace("PA violations 0", "PA violations none") for line in lines]
    elif kind == "unknown record":
        lines.insert(3, "PA pins 4")
    elif kind == "router error":
        lines.insert(-2, "[ERROR DRT-0085] Valid access pattern combination not found for")
    elif kind == "tcl error":
        lines.insert(-2, "Error: pin_access.tcl, 120 can't read \"access\": no such variable")
    elif kind == "open attempt":
        lines = [line for line in lines if not line.startswith("PA attempt end")]
    elif kind == "lost pin":
        lines.remove(next(line for line in lines if line.startswith("PA pin")))
    elif kind == "second track":
        lines.insert(3, "PA track Metal2 0 420 1")
    elif kind == "truncated":
        lines = lines[:len(lines) // 2]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["no end", "short record", "word for number", "unknown record", "router error", "tcl error",
                                  "open attempt", "lost pin", "second track", "truncated"])
def test_garbled_log_fails(kind):
    array = buried_array()
    with pytest.raises(PinAccessError):
        pin_access.parse(garble(good_log(array), kind), array)


def test_missing_lef_fails(tmp_path, capsys):
    config = tmp_path / "library.toml"
    config.write_text(f'[library]\ncells = ["ve_absent_x1"]\nlef = ["{tmp_path}/{{cell}}.lef"]\n')
    assert pin_access.main([str(config), "--run", str(tmp_path / "run")]) == 2
    assert "ve_absent_x1.lef of ve_absent_x1 is missing" in capsys.readouterr().err


def test_missing_openroad_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert pin_access.main([str(PLANTED), "--run", str(tmp_path / "run")]) == 2
    assert "openroad is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("body,message", [("echo OpenROAD; exit 0", "no dbu record"), ("echo PA dbu 1000; kill -ABRT $$", "exited with")])
def test_openroad_that_says_nothing_or_crashes_fails(tmp_path, monkeypatch, capsys, body, message):
    fake = tmp_path / "bin/openroad"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    assert pin_access.main([str(PLANTED), "--run", str(tmp_path / "run")]) == 2
    assert message in capsys.readouterr().err


def test_router_misses_the_planted_pins_at_every_offset(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert pin_access.main([str(PLANTED), "--run", str(tmp_path / "run")]) == 1
    output = capsys.readouterr().out
    for place in range(7):
        assert f"missed library pin ve_buried_x1 A at offset {place} " in output
        assert f"missed library pin ve_crowded_x1 B at offset {place} " in output
    assert "ve_crowded_x1 A " not in output
    assert "no access point" in output and "no access pattern" in output
    assert "missed library pins: 14" in output
    assert "missed kit pins: 0" in output
    assert output.rstrip().endswith("PIN ACCESS FAIL")
