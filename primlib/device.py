# ----------------------------------------------------------------------------
# device.py    finger rows of nfet_01v8 and pfet_01v8
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import rules
from .layout import Layout

HALF = rules.CONTACT // 2


@dataclass
class Row:
    """A diffusion strip with gate fingers, in its own coordinates.

    The strip runs from y = 0 to y = width. Diffusion nets go down to buses
    below the row, the top gate net up to a bus above it, and end dummies
    whose outer diffusion is not on the tie net up to the tie net's bus.
    """
    kind: str
    width: int
    length: int
    diffusions: list
    gates: list
    top: str = None
    bottom: str = None
    tie: str = None
    layout: Layout = None
    columns: list = field(default_factory=list)
    centres: list = field(default_factory=list)

    @property
    def fingers(self):
        return len(self.gates)


def _half(length):
    return (length // 2) // rules.GRID * rules.GRID


def _tied(row):
    """End dummies: gate indices tied at each end, with the outer column of each."""
    left = []
    for i in range(row.fingers):
        if row.gates[i] != row.tie:
            break
        left.append(i)
    right = []
    for i in reversed(range(len(left), row.fingers)):
        if row.gates[i] != row.tie:
            break
        right.insert(0, i)
    groups = []
    if left:
        groups.append((left, 0))
    if right:
        groups.append((right, row.fingers))
    return groups


def draw_row(row, buses):
    """Draw a row; buses maps each net the row needs to its bus centre y."""
    if len(row.diffusions) != row.fingers + 1:
        raise ValueError("a row needs one more diffusion net than gates")
    device = rules.DEVICE[row.kind]
    w, length = row.width, row.length
    sd = rules.sd_width(length)
    out = Layout("row")
    row.layout = out

    # columns and gates
    x = rules.CONTACT_DIFF_END + HALF
    gate_left = []
    for i in range(row.fingers):
        row.columns.append(x)
        gate_left.append(x + sd // 2)
        row.centres.append(x + sd // 2 + _half(length))
        x += sd + length
    row.columns.append(x)
    right = x + HALF + rules.CONTACT_DIFF_END
    out.add(device["diff"], 0, 0, right, w)

    top_bar = w + rules.BAR_GAP
    bar_top = top_bar + rules.BAR
    pc_low = top_bar + rules.PC_POLY_END
    pc_high = pc_low + rules.CONTACT

    # the bottom bar mirrors the top one about the strip's lower edge
    bottom_bar = (-rules.BAR_GAP - rules.BAR, -rules.BAR_GAP)
    bottom_pc = (-rules.BAR_GAP - rules.PC_POLY_END - rules.CONTACT, -rules.BAR_GAP - rules.PC_POLY_END)

    # poly fingers
    tied = _tied(row)
    dummies = {i for group, _ in tied for i in group}
    for i, left in enumerate(gate_left):
        net = row.gates[i]
        if net not in (row.top, row.bottom) and i not in dummies:
            raise ValueError(f"gate net {net} has no bar")
        low = bottom_bar[0] if (net == row.bottom and i not in dummies) else -rules.POLY_ENDCAP
        high = bar_top if (net == row.top or i in dummies) else w + rules.POLY_ENDCAP
        out.add("poly", left, low, left + length, high)

    # diffusion contacts
    for x in row.columns:
        out.add(device["contact"], x - HALF, rules.CONTACT_DIFF_END, x + HALF, w - rules.CONTACT_DIFF_END)
        out.add("li", x - HALF, rules.CONTACT_DIFF_END - rules.LI_END, x + HALF, w - rules.CONTACT_DIFF_END + rules.LI_END)
        out.mcon(x - HALF, rules.CONTACT_DIFF_END, x + HALF, w - rules.CONTACT_DIFF_END)

    def bar(indices, low, high, c_low, c_high):
        """Poly bar over a run of gates with its contact strip; returns the strip's ends."""
        pc_left = row.centres[indices[0]] - HALF
        pc_right = row.centres[indices[-1]] + HALF
        bar_left = min(gate_left[indices[0]], pc_left - rules.PC_POLY)
        bar_right = max(gate_left[indices[-1]] + length, pc_right + rules.PC_POLY)
        out.add("poly", bar_left, low, bar_right, high)
        out.add("pc", pc_left, c_low, pc_right, c_high)
        out.add("li", pc_left, low, pc_right, high)
        return pc_left, pc_right

    # end dummies, one bar a side
    for group, column in tied:
        pc_left, pc_right = bar(group, top_bar, bar_top, pc_low, pc_high)
        x = row.columns[column]
        if row.diffusions[column] == row.tie:
            out.add("li", min(x - HALF, pc_left), top_bar, max(x + HALF, pc_right), bar_top)
            out.add("li", x - HALF, 0, x + HALF, bar_top)
        else:
            # an outer diffusion on another net: the bar rises to the tie bus
            stub = row.centres[group[0] if column == 0 else group[-1]]
            out.mcon(stub - HALF, pc_low, stub + HALF, pc_high)
            _riser(out, row.tie, stub, pc_high, buses)

    # gate bars
    for net, flip in ((row.top, False), (row.bottom, True)):
        if net is None:
            continue
        chosen = [i for i, g in enumerate(row.gates) if g == net and i not in dummies]
        if not chosen:
            raise ValueError(f"gate net {net} has no finger")
        low, high = bottom_bar if flip else (top_bar, bar_top)
        c_low, c_high = bottom_pc if flip else (pc_low, pc_high)
        _, pc_right = bar(chosen, low, high, c_low, c_high)
        if not flip:
            stub = row.centres[chosen[len(chosen) // 2]]
            out.mcon(stub - HALF, c_low, stub + HALF, c_high)
            _riser(out, net, stub, c_high, buses)
        else:
            stub = row.columns[-1] + rules.VIA1 + rules.M1_SPACE
            out.add("li", pc_right, low, stub + HALF, high)
            out.mcon(stub - HALF, c_low, stub + HALF, c_high)
            _riser(out, net, stub, c_low, buses)

    # diffusion risers down to their buses
    for x, net in zip(row.columns, row.diffusions):
        _riser(out, net, x, 0, buses)
    return row


def _riser(out, net, x, start, buses):
    """Metal 1 from a contact at height start to the net's bus, and its via."""
    if net not in buses:
        raise ValueError(f"net {net} has no bus")
    y = buses[net]
    half = rules.VIA1 // 2
    m1 = rules.MCON_M1 + HALF
    if y < start:
        out.add("m1", x - m1, y - half - rules.VIA1_END, x + m1, start)
    else:
        out.add("m1", x - m1, start, x + m1, y + half + rules.VIA1_END)
    out.via1(x, y)


def row_width(row):
    """Length of a row's diffusion strip."""
    sd = rules.sd_width(row.length)
    return row.fingers * (row.length + sd) + 2 * (rules.CONTACT_DIFF_END + HALF)


def bus_below(index):
    """Centre of the index-th bus under a strip, counted downwards."""
    return -(rules.BAR_GAP + rules.BAR + rules.BUS_CLEAR) - index * rules.BUS_PITCH


def bus_above(width, index=0):
    """Centre of the index-th bus over a strip of the given width."""
    return width + rules.BAR_GAP + rules.BAR + rules.BUS_CLEAR + index * rules.BUS_PITCH
