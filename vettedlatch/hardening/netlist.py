import re
from pathlib import Path

TERMINALS = {"m": 4, "c": 2, "r": 2, "d": 2}


class NetlistError(Exception):
    pass


def instanced(text):
    """The netlist with every M line of an xschem CDL made an X instance, as the kit's PSP models need."""
    return "".join(("X" + line if line[:1] in "Mm" else line) + "\n" for line in text.splitlines())


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error


def body(text, cell):
    """Ports and device lines of one .subckt."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            inside = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, inside
                inside.append(inner)
            raise NetlistError(f".subckt {cell} has no .ends")
    raise NetlistError(f"no .subckt {cell}")


def nodes(line):
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        if len(words) < 3:
            raise NetlistError(f"an instance names no nets: {line!r}")
        return words[1:-1]
    if kind in TERMINALS:
        count = TERMINALS[kind]
        if len(words) < count + 1:
            raise NetlistError(f"a device has fewer than {count} terminals: {line!r}")
        return words[1:count + 1]
    raise NetlistError(f"a line that is no device this reader knows: {line!r}")


def internal_nets(path, cell):
    """Every net of cell that is not one of its ports, in the order of first use.

    Nets are compared as written, except that ground is never internal.
    """
    return device_nets(path, cell)[0]


def device_nets(path, cell):
    """The internal nets of cell, as internal_nets gives them, and its device lines."""
    ports, lines = body(read(path), cell)
    found = []
    for line in lines:
        if line.startswith("."):
            raise NetlistError(f"{path}: a control line inside .subckt {cell}: {line!r}")
        for net in nodes(line):
            if net not in ports and net != "0" and net not in found:
                found.append(net)
    if not found:
        raise NetlistError(f"{path}: .subckt {cell} has no internal net")
    if any(not re.fullmatch(r"[A-Za-z0-9_#.\[\]<>]+", net) for net in found):
        raise NetlistError(f"{path}: .subckt {cell} has a net name ngspice cannot take")
    return found, lines


def diffusion_type(model):
    """The diffusion type of a kit MOSFET model, n for sg13_*_nmos and p for sg13_*_pmos."""
    found = re.fullmatch(r"sg13_(lv|hv)_(n|p)mos", model.lower())
    if not found:
        raise NetlistError(f"a transistor model whose diffusion type this reader does not know: {model!r}")
    return found.group(2)


def diffusions(path, cell):
    """The diffusion types, a set of n and p, that touch each internal net of cell through a drain or source.

    A net that only gates devices or joins capacitors and resistors collects
    no charge from a strike, so it gets an empty set.
    """
    nets, lines = device_nets(path, cell)
    found = {net: set() for net in nets}
    for line in lines:
        if line.split()[0][0].lower() != "x":
            continue
        words = [word for word in line.split() if "=" not in word]
        terminals = nodes(line)
        if len(terminals) != 4:
            raise NetlistError(f"{path}: an instance in .subckt {cell} that is no four-terminal transistor: {line!r}")
        kind = diffusion_type(words[-1])
        for net in (terminals[0], terminals[2]):
            if net in found:
                found[net].add(kind)
    return found
