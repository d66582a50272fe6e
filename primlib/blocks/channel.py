# ----------------------------------------------------------------------------
# channel.py    stubs and tracks between two rows
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .. import rules

STUB = rules.VIA2 + 2 * rules.VIA2_M3
STUB_PITCH = STUB + rules.M3_SPACE
TRACK = rules.VIA2
TRACK_PITCH = TRACK + rules.M2_SPACE
TRACK_END = rules.VIA2 // 2 + rules.VIA2_M2_END

# a storage track keeps other nets this far off its ends on its own height,
# and its shields reach this far past them
GATE_MARGIN = 2 * TRACK_PITCH

# A storage stub keeps every stub of another net three pitches off, which
# leaves a pitch on each side for its vss shield and a pitch beyond that.
# Two stubs of one storage net keep two pitches, so that they share the
# shield between them.
KEEP_OUT = 3 * STUB_PITCH
SAME_STORAGE = 2 * STUB_PITCH

rules.require(STUB >= rules.M3_WIDTH, "metal 3 stub width")


class RouteError(RuntimeError):
    pass


@dataclass
class Pin:
    """Where a net leaves an instance: the range its stub centre may take, and holes in it."""
    net: str
    low: int
    high: int
    avoid: list = field(default_factory=list)
    owner: str = ""
    handle: object = None


@dataclass
class Stub:
    pin: Pin
    segment: str
    desired: int
    x: int = None


@dataclass
class Track:
    net: str
    segment: str
    role: str
    x0: int
    x1: int
    height: int = None


@dataclass
class Shield:
    """A metal 3 column of the shield net beside a storage stub, with a via2 on its track only."""
    net: str
    segment: str
    x: int
    guards: Stub
    side: str


@dataclass
class Unshielded:
    """A side of a storage stub left with its keep-out alone."""
    stub: Stub
    side: str
    reason: str


@dataclass
class Channel:
    stubs: list
    tracks: list
    heights: int
    shields: list = field(default_factory=list)
    unshielded: list = field(default_factory=list)


# ============================================================================
# Stub columns
# ============================================================================

def _snap_up(x):
    return -(-x // rules.GRID) * rules.GRID


def _snap_down(x):
    return x // rules.GRID * rules.GRID


def spacing(net, other, storage):
    """Least distance between the centres of two stubs."""
    if net == other:
        return SAME_STORAGE if net in storage else STUB_PITCH
    if net in storage or other in storage:
        return KEEP_OUT
    return STUB_PITCH


def _allowed(pin, taken, storage):
    """Closed intervals of stub centres open to a pin, off its holes and clear of taken (x, net) stubs."""
    pieces = [(_snap_up(pin.low), _snap_down(pin.high))]
    holes = list(pin.avoid)
    for x, net in taken:
        clear = spacing(pin.net, net, storage)
        holes.append((x - clear, x + clear))
    for c, d in holes:
        cut = []
        for a, b in pieces:
            if d <= a or c >= b:
                cut.append((a, b))
                continue
            if a <= c:
                cut.append((a, _snap_down(c)))
            if d <= b:
                cut.append((_snap_up(d), b))
        pieces = [(a, b) for a, b in cut if a <= b]
    return pieces


def _next(pieces, x):
    for a, b in pieces:
        if x <= b:
            return max(a, _snap_up(x))
    return None


def _previous(pieces, x):
    for a, b in reversed(pieces):
        if x >= a:
            return min(b, _snap_down(x))
    return None


def _one_by_one(stubs, taken, first, storage):
    """Each stub at the free centre nearest its desired x; first segments, then narrow pins, go first."""
    taken = list(taken)
    for stub in sorted(stubs, key=lambda s: (s.segment not in first, s.pin.high - s.pin.low, s.desired)):
        pieces = _allowed(stub.pin, taken, storage)
        options = [x for x in (_next(pieces, stub.desired), _previous(pieces, stub.desired)) if x is not None]
        if not options:
            return False
        stub.x = min(options, key=lambda x: abs(x - stub.desired))
        taken.append((stub.x, stub.pin.net))
    return True


def _earliest_deadline(stubs, spaces, storage):
    """Stubs packed from the left, at each place the one whose pin ends first."""
    remaining = list(stubs)
    order = []
    start = min(s.pin.low for s in stubs)
    while remaining:
        starts = {}
        for stub in remaining:
            low = max([start] + [s.x + spacing(s.pin.net, stub.pin.net, storage) for s in order])
            starts[id(stub)] = _next(spaces[id(stub)], low)
            if starts[id(stub)] is None:
                raise RouteError(f"no room for a stub of {stub.segment} on {stub.pin.owner}"
                                 f" between {stub.pin.low} and {stub.pin.high}")
        first = min(starts.values())
        stub = min((s for s in remaining if starts[id(s)] == first), key=lambda s: s.pin.high)
        stub.x = first
        order.append(stub)
        remaining.remove(stub)
    return order


def _relax(order, spaces, storage):
    """Each stub moved towards its desired x between its neighbours, until none moves."""
    moved = True
    while moved:
        moved = False
        for i in list(range(len(order) - 1, -1, -1)) + list(range(len(order))):
            stub = order[i]
            net = stub.pin.net
            low = max((s.x + spacing(s.pin.net, net, storage) for s in order[:i]), default=None)
            high = min((s.x - spacing(net, s.pin.net, storage) for s in order[i + 1:]), default=None)
            target = stub.desired
            if low is not None:
                target = max(target, low)
            if high is not None:
                target = min(target, high)
            options = [x for x in (_next(spaces[id(stub)], target), _previous(spaces[id(stub)], target))
                       if x is not None and (low is None or x >= low) and (high is None or x <= high)]
            best = min(options, key=lambda x: (abs(x - stub.desired), abs(x - stub.x)))
            if abs(best - stub.desired) < abs(stub.x - stub.desired):
                stub.x = best
                moved = True


def _packed(stubs, taken, storage):
    spaces = {id(s): _allowed(s.pin, taken, storage) for s in stubs}
    _relax(_earliest_deadline(stubs, spaces, storage), spaces, storage)


def place_stubs(stubs, taken=(), first=(), storage=()):
    """Stub centres near their desired x, every two at least a stub pitch apart.

    taken: (x, net) of stubs already placed; storage: nets whose stubs keep
    the others KEEP_OUT off. Where pins of both rows crowd one place,
    taking the nearest free centre one stub at a time can leave a later
    stub no room. Then the first segments keep their centres, and the rest
    are packed from the left by earliest pin end and drawn back towards
    their desired x in that order. If that fails too, all are packed so.
    """
    if _one_by_one(stubs, taken, first, storage):
        return stubs
    fixed = [s for s in stubs if s.segment in first]
    rest = [s for s in stubs if s.segment not in first]
    if fixed and rest and _one_by_one(fixed, taken, first, storage):
        try:
            _packed(rest, list(taken) + [(s.x, s.pin.net) for s in fixed], storage)
            return stubs
        except RouteError:
            pass
    _packed(stubs, taken, storage)
    return stubs


def meeting_point(pins):
    """Stub x of each pin that keeps the net short: the middle of the span every pin reaches."""
    near = min(p.high for p in pins)
    far = max(p.low for p in pins)
    middle = (near + far) // 2
    return [min(max(middle, p.low), p.high) for p in pins]


# ============================================================================
# Tracks
# ============================================================================

def _fits(used, x0, x1, space):
    return all(x1 + space <= a or x0 >= b + space for a, b in used)


def _pack(tracks, heights, space):
    """Left-edge packing: each track, by its left end, into the first height it fits."""
    for track in sorted(tracks, key=lambda t: (t.x0, t.x1)):
        for height in heights:
            if _fits(height["used"], track.x0, track.x1, space):
                height["used"].append((track.x0, track.x1))
                height["tracks"].append(track)
                break
        else:
            heights.append({"used": [(track.x0, track.x1)], "tracks": [track], "kind": "signal"})
    return heights


def _span(stubs):
    xs = [s.x for s in stubs]
    return min(xs) - TRACK_END, max(xs) + TRACK_END


def _merged(spans):
    merged = []
    for x0, x1 in sorted(spans):
        if merged and x0 <= merged[-1][1] + rules.M2_SPACE:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


def _shield_height(spans, shield, name, left, right):
    """Shield tracks reaching a margin past each storage span given."""
    merged = _merged((x0 - GATE_MARGIN, x1 + GATE_MARGIN) for x0, x1 in spans)
    tracks = [Track(shield, f"{shield}_{name}_{k}", "shield", max(x0, left), min(x1, right))
              for k, (x0, x1) in enumerate(merged)]
    return {"used": [(t.x0, t.x1) for t in tracks], "tracks": tracks, "kind": "shield"}


def _shield_stub(track, pins, taken, storage):
    """A stub from the shield net's pin nearest the middle of a shield track.

    Where the keep-out of the storage stubs covers the whole track, the
    track runs on to the nearest centre free on a pin of its net.
    """
    middle = (track.x0 + track.x1) // 2
    low, high = track.x0 + TRACK_END, track.x1 - TRACK_END
    reach = [p for p in pins if p.low <= high and p.high >= low]
    reach.sort(key=lambda p: abs(min(max(middle, p.low), p.high) - middle))
    for pin in reach:
        inside = Pin(pin.net, max(pin.low, low), min(pin.high, high), pin.avoid, pin.owner, pin.handle)
        stub = Stub(inside, track.segment, min(max(middle, inside.low), inside.high))
        if _one_by_one([stub], taken, (), storage):
            stub.pin = pin
            return stub

    # nearest free centre off the track's ends
    outside = []
    for pin in pins:
        for a, b in _allowed(pin, taken, storage):
            if b < low:
                outside.append((low - b, b, pin))
            elif a > high:
                outside.append((a - high, a, pin))
    if not outside:
        raise RouteError(f"no {track.net} pin has room for a stub on the shield at {low} to {high}")
    _, x, pin = min(outside, key=lambda option: option[:2])
    track.x0 = min(track.x0, x - TRACK_END)
    track.x1 = max(track.x1, x + TRACK_END)
    stub = Stub(pin, track.segment, x)
    stub.x = x
    return stub


def _shield_columns(stubs, tracks, storage, shield, left, right):
    """A shield column a pitch to each side of every storage stub, or the side recorded without one.

    A column lands on the nearest track of the shield net below the storage
    track that covers it; the full-width spanning track lies directly below.
    Two stubs of one storage net less than KEEP_OUT apart share one column
    half-way between them, as their own two would come closer than a pitch.
    """
    gates = {t.net: t for t in tracks if t.role == "gate"}
    lines = [t for t in tracks if t.net == shield]
    guarded = [s for s in stubs if s.segment in storage]
    shields, unshielded = [], []
    for stub in guarded:
        height = gates[stub.segment].height
        for side, sign in (("left", -1), ("right", 1)):
            x = stub.x + sign * STUB_PITCH
            pair = [s for s in guarded if s.segment == stub.segment and 0 < sign * (s.x - stub.x) < KEEP_OUT]
            if pair:
                x = _snap_down((stub.x + pair[0].x) // 2)
            if x - STUB // 2 < left or x + STUB // 2 > right:
                unshielded.append(Unshielded(stub, side, "cell edge"))
                continue
            near = [s for s in stubs if abs(s.x - x) < STUB_PITCH]
            if near:
                unshielded.append(Unshielded(stub, side, f"stub of {near[0].segment} on {near[0].pin.owner}"))
                continue
            under = [t for t in lines if t.height < height and t.x0 + TRACK_END <= x <= t.x1 - TRACK_END]
            if not under:
                unshielded.append(Unshielded(stub, side, f"no {shield} track below"))
                continue
            track = max(under, key=lambda t: t.height)
            shields.append(Shield(shield, track.segment, x, stub, side))
    return shields, unshielded


def route(pins, left, right, spanning, storage, shield, edges=None):
    """Stubs and tracks for the pins of one channel.

    spanning: nets whose track runs from left to right, bottom to top, the
    shield net last, so that it shields the storage tracks from below;
    storage: nets that get a shield track on both sides, and a shield
    column beside each stub; edges: spans of storage buses in the rows that
    face the channel's bottom and top edges, which get a shield track on
    the edge's height.
    """
    edges = edges or {}
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    for net in spanning:
        if net not in by_net:
            raise RouteError(f"net {net} has no pin")
    if not spanning or spanning[-1] != shield:
        raise RouteError(f"the shield net {shield} must be the last spanning track")

    # one stub per pin, then columns
    stubs = []
    for net, group in by_net.items():
        if net in spanning:
            wanted = [(p.low + p.high) // 2 for p in group]
        else:
            wanted = meeting_point(group)
        stubs += [Stub(p, net, x) for p, x in zip(group, wanted)]
    place_stubs(stubs, first=storage, storage=storage)

    # storage tracks, a shield height over each storage height, and the
    # edges' shields
    gates = [Track(net, net, "gate", *_span([s for s in stubs if s.segment == net])) for net in storage]
    rows = _pack(gates, [], 2 * GATE_MARGIN)
    band = []
    for index, row in enumerate(rows):
        next_to = row["tracks"] + (rows[index + 1]["tracks"] if index + 1 < len(rows) else [])
        spans = [(t.x0, t.x1) for t in next_to]
        if index + 1 == len(rows):
            spans += edges.get("top", [])
        band.append({"used": [(t.x0, t.x1) for t in row["tracks"]], "tracks": row["tracks"], "kind": "gate"})
        band.append(_shield_height(spans, shield, f"shield{index}", left, right))
    if edges.get("top") and not rows:
        band.append(_shield_height(edges["top"], shield, "top", left, right))
    bottom = [_shield_height(edges["bottom"], shield, "bottom", left, right)] if edges.get("bottom") else []
    taken = [(s.x, s.pin.net) for s in stubs]
    for height in bottom + band:
        for track in (t for t in height["tracks"] if t.role == "shield"):
            stub = _shield_stub(track, by_net[shield], taken, storage)
            stubs.append(stub)
            taken.append((stub.x, stub.pin.net))
        height["used"] = [(t.x0, t.x1) for t in height["tracks"]]

    # signal tracks by left edge, on their own heights or beside a shield
    signals = []
    for net in by_net:
        if net in spanning or net in storage:
            continue
        mine = [s for s in stubs if s.segment == net]
        if len(mine) < 2:
            raise RouteError(f"net {net} has one pin only")
        signals.append(Track(net, net, "signal", *_span(mine)))
    heights = _pack(signals, bottom + [h for h in band if h["kind"] == "shield"], rules.M2_SPACE)

    # heights, bottom to top: the bottom edge, signals, spanning nets,
    # storage and shields
    lower = [h for h in heights if h["kind"] == "signal"]
    spans = [{"tracks": [Track(net, net, "signal", left, right)]} for net in spanning]
    ordered = bottom + lower + spans + band
    tracks = []
    for index, height in enumerate(ordered):
        for track in height["tracks"]:
            track.height = index
            tracks.append(track)

    # shield columns beside the storage stubs
    shields, unshielded = _shield_columns(stubs, tracks, storage, shield, left, right)
    return Channel(stubs, tracks, len(ordered), shields, unshielded)
