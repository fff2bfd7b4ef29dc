import re
import subprocess


def measures(folder, lines, names):
    """Runs a deck in the ngspice program and returns the values that its meas lines print under names."""
    deck = folder / "plain.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE))
    assert all(name in found for name in names), done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(found[name]) for name in names}
