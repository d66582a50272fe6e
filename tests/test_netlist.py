# ----------------------------------------------------------------------------
# test_netlist.py    rendered SPICE of each primitive against its parameters
# ----------------------------------------------------------------------------

from collections import Counter

import pytest
from conftest import load_case

from primlib import PRIMITIVES, netlist

VARIANTS = load_case("variants.toml")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def parse(text):
    """Subcircuit ports and devices (name, terminals, model, w, l)."""
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words[6:])
            devices.append((words[0], tuple(words[1:5]), words[5], float(sizes["w"]), float(sizes["l"])))
        elif words[0] != ".ends":
            raise AssertionError(f"unexpected line: {line}")
    return ports, devices


def sizes(devices):
    return Counter((model, round(w, 4), round(l, 4)) for _, _, model, w, l in devices)


@pytest.mark.parametrize("case", VARIANTS["mirror_ncas"], ids=lambda c: c["name"])
def test_mirror_netlist(case):
    p = case["params"]
    ports, devices = parse(netlist.render("mirror_ncas", case["name"], p))
    split = p["gates"] == "split"
    assert ports == ["casc1", "casc2", "drain1", "drain2", *(["gate1", "gate2"] if split else ["gate"]), "vcasc", "vss"]

    f, d = p["fingers"], p["dummies"]
    expected = Counter()
    expected[(NFET, round(p["w_mem"] / f, 4), p["l_mem"])] += 2 * f + 2 * d
    expected[(NFET, round(p["w_cas"] / f, 4), p["l_cas"])] += 2 * f
    assert sizes(devices) == expected

    for name, (drain, gate, source, bulk), *_ in devices:
        assert bulk == "vss"
        if name.startswith("xmem"):
            k = name[4]
            assert (drain, gate, source) == (f"drain{k}", f"gate{k}" if split else "gate", "vss")
        elif name.startswith("xcas"):
            k = name[4]
            assert (drain, gate, source) == (f"casc{k}", "vcasc", f"drain{k}")
        else:
            assert gate == "vss" and source == "vss"


@pytest.mark.parametrize("case", VARIANTS["switch_dummy"], ids=lambda c: c["name"])
def test_switch_netlist(case):
    p = case["params"]
    ports, devices = parse(netlist.render("switch_dummy", case["name"], p))
    supplies = {"n": ["vss"], "p": ["vdd"], "cmos": ["vdd", "vss"]}[p["type"]]
    assert ports == ["a", "b", "on", "on_b", *supplies]

    wp = 2 * p["w"] if p["type"] == "cmos" else p["w"]
    expected = {}
    if p["type"] in ("n", "cmos"):
        expected["xswitch_n"] = (("a", "on", "b", "vss"), NFET, p["w"])
        expected["xdummy_n"] = (("b", "on_b", "b", "vss"), NFET, p["w"] / 2)
    if p["type"] in ("p", "cmos"):
        expected["xswitch_p"] = (("a", "on_b", "b", "vdd"), PFET, wp)
        expected["xdummy_p"] = (("b", "on", "b", "vdd"), PFET, wp / 2)
    assert {name for name, *_ in devices} == set(expected)
    for name, terminals, model, w, length in devices:
        assert (terminals, model) == expected[name][:2]
        assert w == pytest.approx(expected[name][2]) and length == pytest.approx(p["l"])


@pytest.mark.parametrize("case", VARIANTS["guard_ring"], ids=lambda c: c["name"])
def test_ring_netlist(case):
    p = case["params"]
    ports, devices = parse(netlist.render("guard_ring", case["name"], p))
    body = "vss" if p["ring"] == "ptap" else "vdd"
    assert ports == ["probe_drain", "probe_gate", "probe_source", body]
    assert len(devices) == 1
    _, terminals, model, w, length = devices[0]
    assert terminals[3] == body and model == (NFET if body == "vss" else PFET)
    assert (w, length) == (0.42, 0.15)


def drawn_devices(primitive, case):
    """Each drawn finger as its gate net and the pair of its diffusion nets."""
    module = PRIMITIVES[primitive]
    _, info = module.layout(case["name"], module.check(case["name"], case["params"]))
    return Counter((gate, frozenset(row.diffusions[i:i + 2]))
                   for row in info["rows"] for i, gate in enumerate(row.gates))


def rendered_devices(devices):
    return Counter((gate, frozenset((drain, source))) for _, (drain, gate, source, _), *_ in devices)


@pytest.mark.parametrize("case", VARIANTS["pair_inter"], ids=lambda c: c["name"])
def test_pair_netlist(case):
    p = case["params"]
    ports, devices = parse(netlist.render("pair_inter", case["name"], p))
    split = p["gates"] == "split"
    body = "vss" if p["type"] == "n" else "vdd"
    assert ports == ["drain_a", "drain_b", *(["gate_a", "gate_b"] if split else ["gate"]), "source", body]

    f, d = p["fingers"], p["dummies"]
    model = NFET if p["type"] == "n" else PFET
    assert sizes(devices) == Counter({(model, round(p["w"] / f, 4), p["l"]): 2 * f + 2 * d})

    # the inner dummies share the end diffusions of the finger sequence
    if f % 2:
        ends = ("drain_a", "drain_b")
    elif p["pattern"] == "ABBA" and f % 4:
        ends = ("drain_a", "drain_a")
    else:
        ends = ("source", "source")
    for name, (drain, gate, source, bulk), *_ in devices:
        assert bulk == body
        if name.startswith("xpair_"):
            k = name[6]
            assert (drain, gate, source) == (f"drain_{k}", f"gate_{k}" if split else "gate", "source")
        else:
            end, j = int(name[6]), int(name[8:])
            assert (drain, gate, source) == (ends[end] if j == d - 1 else "source", body, "source")


@pytest.mark.parametrize("case", VARIANTS["pair_inter"], ids=lambda c: c["name"])
def test_pair_netlist_matches_drawn_row(case):
    _, devices = parse(netlist.render("pair_inter", case["name"], case["params"]))
    assert rendered_devices(devices) == drawn_devices("pair_inter", case)


@pytest.mark.parametrize("case", VARIANTS["storage_array"], ids=lambda c: c["name"])
def test_storage_netlist(case):
    p = case["params"]
    ports, devices = parse(netlist.render("storage_array", case["name"], p))
    pin = p["plate"] == "pin"
    assert ports == (["gate", "plate", "vss"] if pin else ["gate", "vss"])
    assert sizes(devices) == Counter({(NFET, p["w"], p["l"]): p["rows"] * p["columns"]})
    plate = "plate" if pin else "vss"
    for _, terminals, *_ in devices:
        assert terminals == (plate, "gate", plate, "vss")
    assert rendered_devices(devices) == drawn_devices("storage_array", case)


def test_missing_value_stops_rendering():
    with pytest.raises(Exception, match="fingers"):
        netlist.render("mirror_ncas", "broken", {"w_mem": 3, "l_mem": 4, "w_cas": 4, "l_cas": 0.5,
                                                "dummies": 1, "gates": "split"})
