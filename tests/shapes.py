# ----------------------------------------------------------------------------
# shapes.py    reading gates and ports back from a drawn layout
# ----------------------------------------------------------------------------

from collections import Counter

DIFFUSION = {"ndiff": "n", "pdiff": "p"}


def gates(layout):
    """Every poly finger over diffusion, as (kind, W nm, L nm)."""
    found = Counter()
    diffs = [r for r in layout.rects if r.layer in DIFFUSION]
    for poly in (r for r in layout.rects if r.layer == "poly"):
        for diff in diffs:
            x0, x1 = max(poly.x0, diff.x0), min(poly.x1, diff.x1)
            y0, y1 = max(poly.y0, diff.y0), min(poly.y1, diff.y1)
            if x1 > x0 and y1 > y0:
                found[(DIFFUSION[diff.layer], y1 - y0, x1 - x0)] += 1
    return found


def covered(layout, port):
    """Whether a port's rectangle lies on one drawn rectangle of its layer."""
    return any(r.layer == port.layer and r.x0 <= port.x0 and r.y0 <= port.y0
               and r.x1 >= port.x1 and r.y1 >= port.y1 for r in layout.rects)


def extent(layout, layers):
    chosen = [r for r in layout.rects if r.layer in layers]
    return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
            max(r.x1 for r in chosen), max(r.y1 for r in chosen))
