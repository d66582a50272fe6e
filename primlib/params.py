# ----------------------------------------------------------------------------
# params.py    parameter checking before anything is drawn
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from . import rules


class ParameterError(ValueError):
    """A parameter set that the generator refuses, before any file is written."""


@dataclass(frozen=True)
class Length:
    """A length in um, checked against the kit's minimum and the generator's range."""
    name: str
    low: float
    high: float
    kit_low: float = None
    step: int = rules.GRID

    def allowed(self):
        return f"{self.low:g} um to {self.high:g} um on the {self.step} nm grid"


@dataclass(frozen=True)
class Count:
    name: str
    low: int
    high: int

    def allowed(self):
        return f"whole numbers {self.low} to {self.high}"


@dataclass(frozen=True)
class Choice:
    """One of a list of settings, words or whole numbers; a choice with a default may be left out."""
    name: str
    options: tuple
    default: object = None

    def accepts(self, value):
        # True and 2.0 compare equal to 1 and 2, so the type must match too
        return any(type(value) is type(option) and value == option for option in self.options)

    def allowed(self):
        text = "one of " + ", ".join(str(option) for option in self.options)
        return text + (f" (default {self.default})" if self.default is not None else "")


def fail(cell, parameter, value, reason, allowed):
    raise ParameterError(f"{cell}: parameter {parameter} = {value!r} {reason}; allowed: {allowed}")


def check_kit(cell, kit):
    if kit not in rules.KITS:
        fail(cell, "kit", kit, "is not a kit this generator draws for", ", ".join(rules.KITS))


def _number(cell, spec, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(cell, spec.name, value, "is not a number", spec.allowed())
    if not math.isfinite(value):
        fail(cell, spec.name, value, "is not a finite number", spec.allowed())
    return value


def check(cell, schema, values):
    """Check a parameter set; returns lengths in nm and the rest unchanged."""
    if not isinstance(values, dict):
        raise ParameterError(f"{cell}: parameters must be a table, not {type(values).__name__}")
    known = {spec.name for spec in schema}
    for name in values:
        if name not in known:
            fail(cell, name, values[name], "is not a parameter of this cell", ", ".join(sorted(known)))

    checked = {}
    for spec in schema:
        if spec.name not in values and getattr(spec, "default", None) is not None:
            checked[spec.name] = spec.default
            continue
        if spec.name not in values:
            raise ParameterError(f"{cell}: parameter {spec.name} is missing; allowed: {spec.allowed()}")
        value = values[spec.name]
        if isinstance(spec, Choice):
            if not spec.accepts(value):
                fail(cell, spec.name, value, "is not a known setting", spec.allowed())
            checked[spec.name] = value
        elif isinstance(spec, Count):
            if isinstance(value, bool) or not isinstance(value, int):
                fail(cell, spec.name, value, "is not a whole number", spec.allowed())
            if not spec.low <= value <= spec.high:
                fail(cell, spec.name, value, "is outside the generator's range", spec.allowed())
            checked[spec.name] = value
        else:
            value = _number(cell, spec, value)
            checked[spec.name] = to_nm(cell, spec, value)
    return checked


def to_nm(cell, spec, value):
    nm = value * 1000
    if spec.kit_low is not None and value < spec.kit_low - 1e-9:
        fail(cell, spec.name, value, f"is below the kit's minimum of {spec.kit_low:g} um", spec.allowed())
    if abs(nm - round(nm / spec.step) * spec.step) > 1e-6:
        fail(cell, spec.name, value, f"is off the {spec.step} nm grid", spec.allowed())
    if not spec.low - 1e-9 <= value <= spec.high + 1e-9:
        fail(cell, spec.name, value, "is outside the generator's range", spec.allowed())
    return int(round(nm))


# Taps are only in the guard rings, or in a block's taps for a primitive
# drawn without its ring, so every diffusion must stay within 15 um of one
# (LU.2, LU.3). Finger width and the ring's short side are
# bounded for that.
MAX_FINGER = 10000
MAX_RING_SIDE = 28000


def finger_width(cell, name, total, fingers):
    """Width of one finger in nm; it must land on the grid and meet the kit."""
    if total % (fingers * rules.GRID):
        fail(cell, name, total / 1000, f"does not split into {fingers} fingers on the {rules.GRID} nm grid",
             f"a multiple of {fingers * rules.GRID / 1000:g} um")
    width = total // fingers
    if width > MAX_FINGER:
        fail(cell, name, total / 1000, f"gives fingers wider than the generator's {MAX_FINGER / 1000:g} um",
             f"at most {fingers * MAX_FINGER / 1000:g} um for {fingers} fingers")
    if width < rules.MIN_W:
        fail(cell, name, total / 1000, f"gives fingers below the kit's minimum width of {rules.MIN_W / 1000:g} um",
             f"at least {fingers * rules.MIN_W / 1000:g} um for {fingers} fingers")
    return width


def ring_option():
    """Own guard ring, or none so that the block's taps serve the devices."""
    return Choice("ring", ("own", "none"), default="own")
