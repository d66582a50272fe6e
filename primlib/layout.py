# ----------------------------------------------------------------------------
# layout.py    rectangles, ports and the Magic Tcl writer
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import rules


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy, flip=False):
        if flip:
            return Rect(self.layer, self.x0 + dx, dy - self.y1, self.x1 + dx, dy - self.y0)
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    cells: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {x0} {y0} {x1} {y1}")
        for value in (x0, y0, x1, y1):
            if value % rules.GRID:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the {rules.GRID} nm grid")
        self.rects.append(Rect(rules.LAYER[layer], x0, y0, x1, y1))

    def via1(self, x, y, along="y"):
        """Magic's via1; its metal 1 runs on along y, or with its metal 2 along x."""
        half = rules.VIA1 // 2
        end = half + rules.VIA1_END
        if along == "y":
            self.add("m1", x - half, y - end, x + half, y + end)
        else:
            self.add("m1", x - end, y - half, x + end, y + half)
        self.add("m2", x - end, y - half, x + end, y + half)
        self.add("via1", x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        """Magic's via2 with its metal 2 run on along x and metal 3 round it."""
        half = rules.VIA2 // 2
        m2 = half + rules.VIA2_M2_END
        m3 = half + rules.VIA2_M3
        self.add("m2", x - m2, y - half, x + m2, y + half)
        self.add("m3", x - m3, y - m3, x + m3, y + m3)
        self.add("via2", x - half, y - half, x + half, y + half)

    def via3(self, x, y):
        """Magic's via3 with metal 3 and metal 4 round it."""
        half = rules.VIA3 // 2
        m3 = half + rules.VIA3_M3
        m4 = max(half + rules.VIA3_M4, rules.M4_WIDTH // 2)
        self.add("m3", x - m3, y - m3, x + m3, y + m3)
        self.add("m4", x - m4, y - m4, x + m4, y + m4)
        self.add("via3", x - half, y - half, x + half, y + half)

    def mcon(self, x0, y0, x1, y1):
        """An mcon strip with its local interconnect and metal 1 around it."""
        self.add("li", x0, y0, x1, y1)
        self.add("mcon", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            self.add("m1", x0 - rules.MCON_M1_END, y0 - rules.MCON_M1, x1 + rules.MCON_M1_END, y1 + rules.MCON_M1)
        else:
            self.add("m1", x0 - rules.MCON_M1, y0 - rules.MCON_M1_END, x1 + rules.MCON_M1, y1 + rules.MCON_M1_END)

    def port(self, name, layer, x0, y0, x1, y1):
        self.ports.append(Port(name, rules.LAYER[layer], x0, y0, x1, y1))

    def label(self, name, layer, x0, y0, x1, y1):
        """A net name that is not a port, for probes and for reading LVS."""
        self.labels.append(Port(name, rules.LAYER[layer], x0, y0, x1, y1))

    def place(self, other, dx=0, dy=0, flip=False):
        """Copy another layout's rectangles in, moved and optionally flipped in y."""
        self.rects.extend(r.moved(dx, dy, flip) for r in other.rects)

    def instance(self, other, dx=0, dy=0, flip=False):
        """Place another cell as a subcell, moved and optionally flipped in y about its origin."""
        self.cells.append((other, dx, dy, flip))

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if layers is None:
            for other, dx, dy, flip in self.cells:
                x0, y0, x1, y1 = other.bbox()
                chosen.append(Rect("cell", x0, y0, x1, y1).moved(dx, dy, flip))
        if not chosen:
            raise ValueError(f"{self.name}: nothing drawn")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def count(self, layer):
        return sum(1 for r in self.rects if r.layer == rules.LAYER[layer])


# Contacts go down last: painting a wire layer over a contact in Magic
# replaces the contact on that plane.
ORDER = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "li", "m1", "m2", "m3", "m4",
         "m5", "ndc", "pdc", "psc", "nsc", "pc", "mcon", "via1", "via2", "via3", "via4"]


def um(value):
    return f"{value / 1000:.3f}um"


def tcl(layout, gds_path, mag_dir):
    """Magic Tcl that draws the layout flat and writes its .mag and GDS."""
    lines = [
        "# " + "-" * 76,
        f"# {layout.name}.tcl    written by primlib.build, not edited",
        "# " + "-" * 76,
        "",
        "drc off",
        "snap internal",
        f"cellname create {layout.name}",
        f"load {layout.name}",
        "",
    ]
    for r in sorted(layout.rects, key=lambda r: ORDER.index(r.layer)):
        lines.append(f"box {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)}; paint {r.layer}")

    # subcells, each with its origin on the given point
    for index, (other, dx, dy, flip) in enumerate(layout.cells):
        orient = " v" if flip else ""
        lines += [
            "box 0 0 0 0",
            f"getcell {other.name}{orient} child 0 0 parent {um(dx)} {um(dy)}",
            f"identify x{other.name}_{index}",
            "select clear",
        ]

    lines.append("")
    for index, p in enumerate(layout.ports, start=1):
        lines += [
            f"box {um(p.x0)} {um(p.y0)} {um(p.x1)} {um(p.y1)}",
            f"label {p.name} c {p.layer}",
            f"port make {index}",
        ]

    # plain labels after the ports, so that no port make picks one up
    for p in layout.labels:
        lines += [
            f"box {um(p.x0)} {um(p.y0)} {um(p.x1)} {um(p.y1)}",
            f"label {p.name} c {p.layer}",
        ]

    lines += [
        "",
        "select top cell",
        f"cd {mag_dir}",
        f"save {layout.name}",
        f"gds write {gds_path}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)
