import re
import subprocess


def run(folder, lines):
    """Runs a deck in the ngspice program. Returns what its meas lines printed, by name, and the tail of its output."""
    deck = folder / "plain.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE)}
    return found, done.stdout[-2000:] + done.stderr[-2000:]


def measures(folder, lines, names):
    """The values that a deck's meas lines print under names, every one of which must be printed."""
    found, log = run(folder, lines)
    assert all(name in found for name in names), log
    return {name: found[name] for name in names}
