import subprocess
import sys
from pathlib import Path

import pytest

from vettedlatch.char.__main__ import main
from vettedlatch.char.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD, LOAD = 1.2, 100e-15


def test_supply_energy_of_a_capacitive_load_is_cv2(tmp_path):
    session = Session((CASES / "energy_load.spice").read_text(), tmp_path)
    waves = session.transient(6e-9, 20e-12, ["vvdd#branch", "out"])
    energy = VDD * waves.charge("vvdd#branch", 0.5e-9, 6e-9)
    assert energy == pytest.approx(LOAD * VDD**2, rel=0.02)
    assert waves.at("out", 6e-9) == pytest.approx(VDD, rel=1e-3)
    assert session.runs == 1


def test_missing_vector_fails(tmp_path):
    session = Session((CASES / "energy_load.spice").read_text(), tmp_path)
    with pytest.raises(SimulationError, match="no vector"):
        session.transient(2e-9, 20e-12, ["nosuch"])


def test_garbled_deck_fails(tmp_path):
    text = (CASES / "energy_load.spice").read_text().replace("c1 out 0 100f", "c1 out 0 100f 1 2 3 4 x")
    with pytest.raises(SimulationError):
        Session(text, tmp_path).transient(2e-9, 20e-12, ["out"])


def test_an_osdi_model_after_the_first_circuit_is_refused(tmp_path):
    script = (f"from pathlib import Path\n"
              f"from vettedlatch.char.ngspice import Session, SimulationError\n"
              f"from vettedlatch.char.bench import osdi\n"
              f"deck = Path({str(CASES / 'energy_load.spice')!r}).read_text()\n"
              f"Session(deck, {str(tmp_path / 'first')!r}).close()\n"
              f"try:\n"
              f"    Session(deck, {str(tmp_path / 'second')!r}, osdi())\n"
              f"except SimulationError as error:\n"
              f"    print(error)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0
    assert "comes after the first circuit of this process" in done.stdout


def characterise(tmp_path, cell, extracted):
    lib = tmp_path / "lib"
    code = main([cell, "--corners", "tt", "--processes", "2", "--cells-folder", str(CASES / "cells"), "--extracted", str(extracted),
                 "--lib", str(lib), "--work", str(tmp_path / "work"), "--lef", str(tmp_path)])
    return code, lib / "tt" / "vettedlatch_tt.lib"


def test_missing_netlist_fails_and_removes_the_old_table(tmp_path):
    stale = tmp_path / "lib" / "tt" / "vettedlatch_tt.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (old) { }\n")
    code, lib = characterise(tmp_path, "ve_stuck_x1", tmp_path / "absent")
    assert code == 1 and not lib.exists()


def test_output_that_never_switches_fails_and_writes_no_table(tmp_path, capsys):
    code, lib = characterise(tmp_path, "ve_stuck_x1", CASES / "extracted")
    assert code == 1 and not lib.exists()
    assert "did not settle" in capsys.readouterr().err


def test_storage_node_missing_from_the_netlist_fails_and_writes_no_table(tmp_path, capsys):
    code, lib = characterise(tmp_path, "ve_nonode_x1", CASES / "extracted")
    assert code == 1 and not lib.exists()
    assert "no vector xdut.nosuch" in capsys.readouterr().err
