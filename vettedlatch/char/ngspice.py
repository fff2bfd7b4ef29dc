import ctypes
import ctypes.util
import math
import os
import re
import shutil
from pathlib import Path

import numpy

from .waves import Waves

ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|could not find a valid modelname|singular matrix|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    given = os.environ.get("NGSPICE_LIBRARY")
    if given:
        return given
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    binary = shutil.which("ngspice")
    if binary:
        candidate = Path(binary).resolve().parent.parent / "lib" / "libngspice.so"
        if candidate.exists():
            return str(candidate)
    raise SimulationError("libngspice is not found; set NGSPICE_LIBRARY")


class Engine:
    """The libngspice of this process, loaded once and shared by its sessions."""

    current = None

    def __init__(self):
        try:
            self.library = ctypes.CDLL(library_path())
        except OSError as error:
            raise SimulationError(f"cannot load libngspice: {error}") from error
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.text = []
        self.exited = None
        self.loaded = False
        self.models = set()
        self.callbacks = (SEND_CHAR(self.on_text), SEND_STATUS(self.on_status), CONTROLLED_EXIT(self.on_exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    @classmethod
    def get(cls):
        if cls.current is None:
            cls.current = cls()
        return cls.current

    def on_text(self, text, ident, user):
        self.text.append(re.sub(r"^(stdout|stderr) ", "", text.decode(errors="replace")))
        return 0

    def on_status(self, text, ident, user):
        return 0

    def on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0


class Session:
    """One circuit in the process's libngspice. Every transient is counted."""

    def __init__(self, deck, folder, osdi=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.engine = Engine.get()
        self.runs = 0
        self.log = open(self.folder / "ngspice.log", "w")
        for model in osdi:
            if str(model) not in self.engine.models:
                # libngspice crashes on an OSDI model loaded after a circuit
                if self.engine.loaded:
                    self.log.close()
                    raise SimulationError(f"the OSDI model {model} comes after the first circuit of this process")
                self.command(f"osdi {model}")
                self.engine.models.add(str(model))
        path = self.folder / "deck.sp"
        path.write_text(deck)
        if self.engine.loaded:
            self.command("remcirc")
        self.command(f"source {path}")
        self.engine.loaded = True

    def command(self, line):
        engine = self.engine
        start = len(engine.text)
        code = engine.library.ngSpice_Command(line.encode())
        lines = engine.text[start:]
        del engine.text[:]
        output = "\n".join(lines)
        self.log.write(f"> {line}\n{output}\n")
        self.log.flush()
        if engine.exited is not None:
            raise SimulationError(f"ngspice exited with status {engine.exited} on: {line}")
        bad = [text for text in lines if ERROR.search(text)]
        if code != 0 or bad:
            raise SimulationError(f"ngspice failed on {line[:80]!r}: {' / '.join(bad)[:400] or f'code {code}'}")
        return output

    def alter_source(self, name, points):
        pairs = " ".join(f"{round(time * 1e15)}e-15 {volts:.6g}" for time, volts in points)
        self.command(f"alter @{name}[pwl] = [ {pairs} ]")

    def alter(self, name, value):
        self.command(f"alter {name} = {value:.6e}")

    def vector(self, name):
        pointer = self.engine.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"ngspice has no vector {name}")
        info = pointer.contents
        if not info.real or info.length <= 0:
            raise SimulationError(f"vector {name} holds no real data")
        values = numpy.ctypeslib.as_array(info.real, (info.length,)).copy()
        if not numpy.isfinite(values).all():
            raise SimulationError(f"vector {name} holds a value that is not finite")
        return values

    def transient(self, stop, largest, names):
        self.command(f"tran {largest:.4e} {stop:.6e} 0 {largest:.4e}")
        self.runs += 1
        time = self.vector("time")
        if not math.isclose(time[-1], stop, rel_tol=1e-6):
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
        waves = Waves(time, {name: self.vector(name) for name in names})
        self.command("destroy all")
        return waves

    def operating_point(self, names):
        self.command("op")
        values = {name: float(self.vector(name)[0]) for name in names}
        self.command("destroy all")
        return values

    def close(self):
        self.log.close()
