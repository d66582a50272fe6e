# ----------------------------------------------------------------------------
# mirror_ncas.py    cascoded NMOS mirror with end dummies
# ----------------------------------------------------------------------------

from .. import params, rules
from ..assemble import bare, draw_buses, place_rows, strap, wrap
from ..device import Row, bus_above, bus_below, row_width
from ..layout import Layout

SCHEMA = [
    params.Length("w_mem", 0.42, 40, kit_low=0.42),
    params.Length("l_mem", 0.15, 20, kit_low=0.15),
    params.Length("w_cas", 0.42, 40, kit_low=0.42),
    params.Length("l_cas", 0.15, 4, kit_low=0.15),
    params.Count("fingers", 1, 8),
    params.Count("dummies", 0, 2),
    params.Choice("gates", ("common", "split")),
    params.ring_option(),
]


def check(cell, values):
    p = params.check(cell, SCHEMA, values)
    p["finger_mem"] = params.finger_width(cell, "w_mem", p["w_mem"], p["fingers"])
    p["finger_cas"] = params.finger_width(cell, "w_cas", p["w_cas"], p["fingers"])
    return p


def ports(p):
    gates = ["gate1", "gate2"] if p["gates"] == "split" else ["gate"]
    return ["casc1", "casc2", "drain1", "drain2", *gates, "vcasc", "vss"]


def memory_sequence(fingers):
    """Devices (1 or 2) under each gate and the net of each diffusion.

    Even counts are laid as two-finger units that share a drain, in the
    order 1 2 2 1 1 2 ..., so a count that is a multiple of four is
    common-centroid (AABBBBAA) and two or six fingers are not (AABB).
    Odd counts start and end on a single finger with its drain at the end.
    """
    pattern = (1, 2, 2, 1)
    if fingers % 2 == 0:
        units = [pattern[i % 4] for i in range(fingers)]
        devices, diffusions = [], ["vss"]
    else:
        units = [(2, 1)[i % 2] for i in range(fingers - 1)]
        devices, diffusions = [1], ["drain1", "vss"]
    for unit in units:
        devices += [unit, unit]
        diffusions += [f"drain{unit}", "vss"]
    if fingers % 2:
        devices.append(2)
        diffusions.append("drain2")
    return devices, diffusions


def memory_row(p):
    devices, diffusions = memory_sequence(p["fingers"])
    split = p["gates"] == "split"
    gates = [f"gate{d}" if split else "gate" for d in devices]
    dummies = p["dummies"]
    diffusions = ["vss"] * dummies + diffusions + ["vss"] * dummies
    gates = ["vss"] * dummies + gates + ["vss"] * dummies
    top = "gate1" if split else "gate"
    bottom = "gate2" if split else None
    return Row("n", p["finger_mem"], p["l_mem"], diffusions, gates, top=top, bottom=bottom, tie="vss")


def cascode_row(p, device):
    fingers = p["fingers"]
    diffusions = [f"drain{device}" if i % 2 == 0 else f"casc{device}" for i in range(fingers + 1)]
    return Row("n", p["finger_cas"], p["l_cas"], diffusions, ["vcasc"] * fingers, top="vcasc")


def core(cell, p):
    out = Layout(cell)

    # bus plan, top to bottom
    memory = memory_row(p)
    split = p["gates"] == "split"
    # vss sits between the gate2 bus and the drain buses, so a drain that
    # moves between a write and a read does not couple into gate2
    upper = ["gate2", "vss", "drain1", "drain2"] if split else ["vss", "drain1", "drain2"]
    lower = ["drain1", "drain2", "casc1", "casc2"]
    y_upper = {net: bus_below(i) for i, net in enumerate(upper)}
    y_lower = {net: bus_below(len(upper) + 1 + i) for i, net in enumerate(lower)}
    top_gate = memory.top
    y_top = bus_above(p["finger_mem"])

    # cascode islands, flipped below the lower buses
    cascodes = [cascode_row(p, 1), cascode_row(p, 2)]
    y_cas = y_lower["casc2"] + bus_below(0)
    y_vcasc = y_cas - bus_above(p["finger_cas"])

    island = row_width(cascodes[0])
    memory_width = row_width(memory)
    gap = 2 * rules.VIA1 + 2 * rules.M1_SPACE
    span = 2 * island + gap
    x_cas = (memory_width - span) // 2 // rules.GRID * rules.GRID

    placements = [(memory, 0, 0, False, {**y_upper, top_gate: y_top})]
    for index, row in enumerate(cascodes):
        buses = {n: y for n, y in y_lower.items() if n.endswith(str(index + 1))}
        buses["vcasc"] = y_vcasc
        placements.append((row, x_cas + index * (island + gap), y_cas, True, buses))
    place_rows(out, placements)

    # buses and the straps that join the two drain buses
    x0, _, x1, _ = out.bbox()
    left = x0 - rules.VIA1 - 2 * rules.M1_SPACE
    right = x1 + rules.VIA1 + 2 * rules.M1_SPACE
    plan = {("u", n): y for n, y in y_upper.items()}
    plan.update({("l", n): y for n, y in y_lower.items()})
    plan[("t", top_gate)] = y_top
    plan[("b", "vcasc")] = y_vcasc
    drawn = draw_buses(out, plan, left, right)
    strap(out, left + rules.VIA1 // 2 + rules.VIA1_END, y_upper["drain1"], y_lower["drain1"])
    strap(out, right - rules.VIA1 // 2 - rules.VIA1_END, y_upper["drain2"], y_lower["drain2"])

    pins = {
        "casc1": drawn[("l", "casc1")], "casc2": drawn[("l", "casc2")],
        "drain1": drawn[("u", "drain1")], "drain2": drawn[("u", "drain2")],
        top_gate: drawn[("t", top_gate)], "vcasc": drawn[("b", "vcasc")],
    }
    if split:
        pins["gate2"] = drawn[("u", "gate2")]
    info = {"rows": [memory, *cascodes], "vss_bus": drawn[("u", "vss")]}
    return out, pins, info


def layout(cell, p):
    body, pins, info = core(cell, p)
    box = body.bbox()
    ports = {net: ("m2", rect) for net, rect in pins.items()}
    if p["ring"] == "none":
        return bare(body, cell, {**ports, "vss": ("m2", info["vss_bus"])}), info
    out = wrap(body, cell, [("ptap", box)], ports, [(info["vss_bus"], "ptap")])
    return out, info
