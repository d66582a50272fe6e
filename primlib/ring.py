# ----------------------------------------------------------------------------
# ring.py    substrate and n-well tap rings
# ----------------------------------------------------------------------------

from . import rules

HALF = rules.CONTACT // 2

KINDS = {
    "ptap": {"tap": "ptap", "contact": "ptapc", "net": "vss"},
    "ntap": {"tap": "ntap", "contact": "ntapc", "net": "vdd"},
}


def draw_ring(out, kind, box, width):
    """A tap ring of the given width around box; returns its metal 1 strip."""
    x0, y0, x1, y1 = box
    w = width
    tap = KINDS[kind]["tap"]
    contact = KINDS[kind]["contact"]
    inset = ((w - rules.CONTACT) // 2) // rules.GRID * rules.GRID

    # tap diffusion
    out.add(tap, x0 - w, y0 - w, x1 + w, y0)
    out.add(tap, x0 - w, y1, x1 + w, y1 + w)
    out.add(tap, x0 - w, y0, x0, y1)
    out.add(tap, x1, y0, x1 + w, y1)

    # contact line, local interconnect and metal 1
    left, right = x0 - w + inset, x1 + w - inset
    low, high = y0 - w + inset, y1 + w - inset
    c = rules.CONTACT
    lines = [
        (left, low, right, low + c),
        (left, high - c, right, high),
        (left, low + c, left + c, high - c),
        (right - c, low + c, right, high - c),
    ]
    for line in lines:
        out.add("li", *line)
    m1 = strips(box, width)
    for side in ("bottom", "top", "left", "right"):
        out.add("m1", *m1[side])

    # cuts on the straight runs, clear of the corners
    end = rules.TAP_CONTACT_END
    gap = c + 200
    runs = [
        (left + end, low, right - end, low + c),
        (left + end, high - c, right - end, high),
        (left, low + gap, left + c, high - gap),
        (right - c, low + gap, right, high - gap),
    ]
    for x_a, y_a, x_b, y_b in runs:
        if x_b - x_a >= c and y_b - y_a >= c:
            out.add(contact, x_a, y_a, x_b, y_b)
            out.add("mcon", x_a, y_a, x_b, y_b)

    if kind == "ntap":
        well = rules.NWELL_NTAP
        out.add("nwell", x0 - w - well, y0 - w - well, x1 + w + well, y1 + w + well)

    return m1["bottom"]


def strips(box, width):
    """The ring's four metal 1 strips, on the middle of its width."""
    x0, y0, x1, y1 = box
    inset = ((width - rules.CONTACT) // 2) // rules.GRID * rules.GRID
    left, right = x0 - width + inset, x1 + width - inset
    low, high = y0 - width + inset, y1 + width - inset
    c, m1 = rules.CONTACT, rules.MCON_M1
    return {
        "bottom": (left - m1, low - m1, right + m1, low + c + m1),
        "top":    (left - m1, high - c - m1, right + m1, high + m1),
        "left":   (left - m1, low + c + m1, left + c + m1, high - c - m1),
        "right":  (right - c - m1, low + c + m1, right + m1, high - c - m1),
    }


def outer(box, kind, width):
    """Outer edge of everything the ring draws."""
    grow = width + (rules.NWELL_NTAP if kind == "ntap" else 0)
    return (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
