import math
import os
from dataclasses import dataclass


class HitError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    """The corner's hit: charge in coulomb and the two time constants in seconds."""

    charge: float
    rise: float
    fall: float

    def __post_init__(self):
        for name in ("charge", "rise", "fall"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise HitError(f"the hit's {name} must be a positive number, not {value!r}")
        if self.fall <= self.rise:
            raise HitError(f"the hit's fall time {self.fall:.3g} s must exceed its rise time {self.rise:.3g} s")

    def amplitude(self, charge=None):
        """I0 of I(t) = I0 (exp(-t/fall) - exp(-t/rise)), whose integral is I0 (fall - rise)."""
        return (self.charge if charge is None else charge) / (self.fall - self.rise)

    def current(self, time, charge=None):
        after = max(time, 0.0)
        return self.amplitude(charge) * (math.exp(-after / self.fall) - math.exp(-after / self.rise))


def parameter(environment, name):
    text = environment.get(name)
    if text is None or not text.strip():
        raise HitError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise HitError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise HitError(f"{name} is not a finite number: {text!r}")
    return value


def from_environment(environment=None):
    """The hit of the corner that `signoff` runs, from its SIGNOFF_QHIT_FC, SIGNOFF_TAU_RISE_PS and SIGNOFF_TAU_FALL_PS."""
    environment = os.environ if environment is None else environment
    return Shape(
        parameter(environment, "SIGNOFF_QHIT_FC") * 1e-15,
        parameter(environment, "SIGNOFF_TAU_RISE_PS") * 1e-12,
        parameter(environment, "SIGNOFF_TAU_FALL_PS") * 1e-12,
    )


def source_name(net):
    return "ihit_" + net.replace(".", "_")


def source(net, node, shape, delay=0.0):
    """A current source on node that is silent until set. It draws current out of the node while its amplitude is positive.

    ngspice's exponential source with its second delay equal to its first is
    exactly the difference of two exponentials from that delay on.
    """
    return f"{source_name(net)} {node} 0 {waveform(0.0, delay, shape)}"


def waveform(amplitude, delay, shape):
    return f"exp(0 {amplitude:.6e} {delay:.6e} {shape.rise:.6e} {delay:.6e} {shape.fall:.6e})"


def alter(net, amplitude, delay, shape):
    """The alter line that sets a hit source to amplitude at delay."""
    return f"alter @{source_name(net)}[exp] = [ 0 {amplitude:.6e} {delay:.6e} {shape.rise:.6e} {delay:.6e} {shape.fall:.6e} ]"
