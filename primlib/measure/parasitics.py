# ----------------------------------------------------------------------------
# parasitics.py    reader of Magic's extracted netlists
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]?)")

# Magic writes w and l in um, as the kit's .option scale 1e6 expects; no
# sky130 device is narrower or shorter than this, so a smaller value is a
# netlist written in metres
SMALLEST_UM = 0.01


class NetlistError(RuntimeError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (a, f, p, n, u, m)."""
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"{text!r} is not a number")
    number = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(number):
        raise ValueError(f"{text!r} is not a finite number")
    return number


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple
    farads: float
    line: int


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple
    w: float
    l: float
    multiplier: float
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple
    line: int
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    @property
    def nets(self):
        found = set(self.ports)
        for capacitor in self.capacitors:
            found.update(capacitor.nets)
        for device in self.devices:
            found.update(device.terminals)
        return found

    def require(self, *nets):
        known = self.nets
        for net in nets:
            if net not in known:
                raise NetlistError(f"{self.path}:{self.line}: net {net} is not in {self.cell}")

    def between(self, first, second):
        """Capacitance between two nets in farads, written in either order."""
        if first == second:
            raise NetlistError(f"{self.path}: a capacitance between {first} and itself was asked for")
        self.require(first, second)
        return sum(c.farads for c in self.capacitors if set(c.nets) == {first, second})

    def total(self, net):
        """Capacitance with net on one end, whatever the other, in farads."""
        self.require(net)
        return sum(c.farads for c in self.capacitors if net in c.nets)


# ============================================================================
# Reading
# ============================================================================

def statements(path):
    """Lines with their continuations joined, each with the number of its first line."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1][1].extend(stripped[1:].split())
            continue
        joined.append((number, stripped.split()))
    return joined


def capacitor(path, number, words):
    if len(words) != 4:
        raise NetlistError(f"{path}:{number}: expected C<name> <net> <net> <value>, found {' '.join(words)!r}")
    try:
        farads = value(words[3])
    except ValueError as error:
        raise NetlistError(f"{path}:{number}: {error}") from error
    return Capacitor(words[0], (words[1], words[2]), farads, number)


def device(path, number, words):
    settings = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            try:
                settings[key.lower()] = value(text)
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: {key}: {error}") from error
        elif settings:
            raise NetlistError(f"{path}:{number}: {word!r} after the device's parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{path}:{number}: expected X<name> <nets> <model> [key=value ...]")
    for key in ("w", "l"):
        if key in settings and settings[key] < SMALLEST_UM:
            raise NetlistError(f"{path}:{number}: {key}={settings[key]:g} is not in um")
    return Device(words[0], positional[-1], tuple(positional[:-1]), settings.get("w"), settings.get("l"),
                  settings.get("m", 1.0), number)


def read(path):
    """The one subcircuit of a flat extracted netlist."""
    path = Path(path)
    netlist = None
    ended = False
    for number, words in statements(path):
        head = words[0].lower()
        if ended and head != ".end":
            raise NetlistError(f"{path}:{number}: {words[0]} after .ends")
        if head == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{path}:{number}: a second .subckt; the netlist must be flat")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            netlist = Netlist(path, words[1], tuple(words[2:]), number)
        elif head == ".ends":
            if netlist is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            if len(words) > 1 and words[1] != netlist.cell:
                raise NetlistError(f"{path}:{number}: .ends {words[1]} closes {netlist.cell}")
            ended = True
        elif head == ".end":
            if not ended:
                raise NetlistError(f"{path}:{number}: .end before .ends")
        elif netlist is None:
            raise NetlistError(f"{path}:{number}: {words[0]} before .subckt")
        elif head.startswith("c"):
            netlist.capacitors.append(capacitor(path, number, words))
        elif head.startswith("x"):
            netlist.devices.append(device(path, number, words))
        elif head.startswith("r"):
            # split nets would spread a net's capacitance over its pieces
            raise NetlistError(f"{path}:{number}: a wire resistor; read only netlists extracted with "
                               "parasitics = \"c\"")
        else:
            raise NetlistError(f"{path}:{number}: cannot read {' '.join(words)!r}")
    if netlist is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}:{netlist.line}: {netlist.cell} has no .ends")
    return netlist
