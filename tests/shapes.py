# ----------------------------------------------------------------------------
# shapes.py    reading gates and ports back from a drawn layout
# ----------------------------------------------------------------------------

from collections import Counter

DIFFUSION = {"ndiff": "n", "pdiff": "p"}
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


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


def ring_inside(layout, tap):
    """Inner edge of the tap ring drawn on the given layer."""
    rects = [r for r in layout.rects if r.layer == tap]
    x0, y0, x1, y1 = extent(layout, {tap})
    return (min(r.x1 for r in rects if r.x0 == x0), min(r.y1 for r in rects if r.y0 == y0),
            max(r.x0 for r in rects if r.x1 == x1), max(r.y0 for r in rects if r.y1 == y1))


def tap_reach(layout, tap):
    """Farthest distance in nm from any diffusion point to its tap ring."""
    x0, y0, x1, y1 = ring_inside(layout, tap)

    def reach(low, high, a, b):
        middle = min(max((a + b) / 2, low), high)
        return min(middle - a, b - middle)

    return max(min(reach(r.x0, r.x1, x0, x1), reach(r.y0, r.y1, y0, y1))
               for r in layout.rects if r.layer in DIFFUSION)


def subcircuits(text):
    """Each subcircuit's ports and element lines, by name."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        else:
            assert current, f"line outside a subcircuit: {line}"
            found[current][1].append(words)
    return found


def m3_bars(layout):
    """Metal 3 shapes that touch, merged into bars."""
    bars = []
    for r in sorted((r for r in layout.rects if r.layer == "m3"), key=lambda r: (r.x0, r.y0)):
        for i, (x0, y0, x1, y1) in enumerate(bars):
            if r.x0 <= x1 and r.x1 >= x0 and r.y0 <= y1 and r.y1 >= y0:
                bars[i] = (min(x0, r.x0), min(y0, r.y0), max(x1, r.x1), max(y1, r.y1))
                break
        else:
            bars.append((r.x0, r.y0, r.x1, r.y1))
    return bars


def flat_devices(cells, name):
    """Every transistor under a subcircuit, as (kind, W nm, L nm)."""
    found = Counter()
    for words in cells[name][1]:
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1]
        if model in MODELS:
            sizes = dict(w.split("=") for w in words if "=" in w)
            found[(MODELS[model], round(float(sizes["w"]) * 1000), round(float(sizes["l"]) * 1000))] += 1
        else:
            found.update(flat_devices(cells, model))
    return found
