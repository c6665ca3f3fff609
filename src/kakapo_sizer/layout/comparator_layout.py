# =============================================================================
# comparator_layout.py  comparator placed, routed and ringed in Magic
# =============================================================================

import re
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from .. import comparator
from ..errors import KakapoError
from . import devices, magic
from .magic import Rect


# ---------------------------------------------------------------- floor plan
# Rows are mirror-symmetric about x = 0 and stacked from the top: the PMOS
# lone rows, the input rows, the other PMOS rows, the NMOS rows, then the NMOS
# lone rows.  A band's groups fill rows from the axis outward, innermost group
# first, up to the width that the column's pitch leaves; a row takes a group's
# fingers until the next finger no longer fits.  A finger of a group with a
# mirror group sits at the mirror place of its twin; a group that is its own
# mirror puts its fingers in pairs about the axis and an odd last finger on
# the axis.  An SR latch finger comes last, as the finger that most often
# spills into a row of its own.
#
# A finger on the axis, or two odd fingers of different groups paired about
# it, is no mirror image of itself: a twin beside it would see one net on its
# side and another on its twin's.  Such places take lone rows at the two ends
# of the stack, where no twin net passes, with the pairs of the groups that
# are their own mirrors and nothing else.

INPUT_BAND = ("XMINP",)
PMOS_BAND  = ("XMTAIL", "XMCLKP", "XMNOROP2", "XMCROSSP", "XMNOROP1")
NMOS_BAND  = ("XMCLKN", "XMNORON1", "XMRESETDP", "XMRESETLP", "XMLATCHP", "XMNORON2")

# column pitch
CELL_WIDTH = 15.0

MIRROR_DEVICES = {
    "XMINP":     "XMINN",
    "XMCROSSP":  "XMCROSSN",
    "XMLATCHP":  "XMLATCHN",
    "XMRESETLP": "XMRESETLN",
    "XMRESETDP": "XMRESETDN",
    "XMNOROP1":  "XMNORNP1",
    "XMNOROP2":  "XMNORNP2",
    "XMNORON1":  "XMNORNN1",
    "XMNORON2":  "XMNORNN2",
}
MIRROR_NETS = {
    "inp":        "inn",
    "drain_inp":  "drain_inn",
    "latch_inp":  "latch_inn",
    "outp":       "outn",
    "stack_outp": "stack_outn",
}
PAIR_NETS = tuple(MIRROR_NETS)
for table in (MIRROR_DEVICES, MIRROR_NETS):
    table.update({value: key for key, value in list(table.items())})

SUPPLIES = ("vdd", "vss")


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


# ---------------------------------------------------------------- rules used, um

GRID           = 0.005
DEVICE_GAP     = 0.30     # diffusion to diffusion
AXIS_GAP       = 0.70     # diffusion across the axis
STUB_WIDTH     = 0.26
VIA1_SIZE      = 0.26
VIA1_PAD       = 0.38
VIA2_SIZE      = 0.28
TRACK_HEIGHT   = 0.32
TRACK_PITCH    = 0.60
TRACK_SPACE    = 0.30
TRACK_OVERHANG = 0.25
CHANNEL_MARGIN = 0.25
ROW_GAP        = 0.25
RISER_WIDTH    = 0.40
RISER_PITCH    = 0.70
RISER_CLEAR    = 0.30     # via2 off a via1 of its net
RING_WIDTH     = 0.60
CONTACT_WIDTH  = 0.17
LOCAL_WIDTH    = 0.41
WELL_ENCLOSURE = 0.20
TAP_GAP        = 0.34     # content to substrate-tap ring
WELL_SPACE     = 1.27     # nwell.2a
STRIP_GAP      = 0.30
EDGE_CLEAR     = 0.15     # metal to cell edge
TAP_REACH      = 10.0     # LU.3 allows 15
CONTACT_END    = 0.10     # strip contacts short of its ends
STACK_MARGIN   = 0.10     # via stack inside a strip's end
WIDEN_STEP     = 0.10

# content edge to cell edge: n-well space of nwell.2a, then the n-tap ring in its well
SIDE = WELL_SPACE + 2 * WELL_ENCLOSURE + RING_WIDTH

SHIELDS = {"pmos": "vdd", "nmos": "vss"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def centred(x, y, width, height):
    x1, y1 = snap(x - width / 2), snap(y - height / 2)
    return Rect(x1, y1, snap(x1 + width), snap(y1 + height))


# ---------------------------------------------------------------- netlist


@dataclass
class Device:
    name: str
    kind: devices.Kind
    drain: str
    gate: str
    source: str
    origin: tuple = (0.0, 0.0)
    flipped: bool = False
    row: int = 0


def parse(text):
    """The transistors of the rendered comparator netlist."""
    found = {}
    pattern = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)(?:\s+\w+=\S+)*\s*$")
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = pattern.match(line)
        if not match:
            raise KakapoError(f"comparator netlist line not understood: {line!r}")
        name, drain, gate, source, _, model, width, length = match.groups()
        gate_side = "top" if model.startswith("pfet") else "bottom"
        kind = devices.Kind(model, float(width), float(length), gate_side)
        found[name] = Device(name, kind, drain, gate, source)
    groups = set(INPUT_BAND + PMOS_BAND + NMOS_BAND)
    groups |= {MIRROR_DEVICES[name] for name in groups if name in MIRROR_DEVICES}
    if {base(name) for name in found} != groups:
        raise KakapoError("the comparator netlist's devices differ from the floor plan's")
    return found


def base(name):
    return re.sub(r"_\d+$", "", name)


def fingers(placed, name):
    return sorted((each for each in placed if base(each) == name), key=lambda each: (len(each), each))


# ---------------------------------------------------------------- rows


@dataclass
class Row:
    kind: str
    first: list = field(default_factory=list)
    second: list = field(default_factory=list)
    centre: str = None

    @property
    def names(self):
        """Left to right: the left half from the outside in, the axis finger, the mirror half."""
        return self.first + ([self.centre] if self.centre else []) + self.second


def pairs(band, placed):
    """A band's fingers as (left, right) places about the axis, innermost first; right is None on the axis."""
    result, single = [], []
    for group in band:
        own = fingers(placed, group)
        if group in MIRROR_DEVICES:
            twin = fingers(placed, MIRROR_DEVICES[group])
            if len(twin) != len(own):
                raise KakapoError(f"{group} and {MIRROR_DEVICES[group]} have different finger counts")
            result += list(zip(own, twin))
        else:
            result += [(own[index], own[index + 1]) for index in range(0, len(own) - 1, 2)]
            if len(own) % 2:
                single.append((len(result), own[-1]))

    # Pair the odd last fingers of two groups about the axis, so that they
    # share a row; only one left over goes on the axis.
    places = [(index, (name, None)) for index, name in single[:len(single) % 2]]
    rest = single[len(single) % 2:]
    places += [(index, (name, other)) for (index, name), (_, other) in zip(rest[::2], rest[1::2])]
    for index, unit in sorted(places, key=lambda item: item[0], reverse=True):
        result.insert(index, unit)
    return result


def mixed(row):
    """Places of a row whose two fingers are no mirror twins: two odd fingers of different groups."""
    return [(name, twin) for name, twin in zip(row.first, reversed(row.second))
            if MIRROR_DEVICES.get(base(name), base(name)) != base(twin)]


def joined(row, left, right):
    """The row with one more place outside its others, or None if it has an axis finger already."""
    if right is None:
        return None if row.centre else Row(row.kind, row.first, row.second, left)
    return Row(row.kind, [left] + row.first, row.second + [right], row.centre)


def reach(shape):
    """Half width of a device with the track ends over its outer stripes."""
    return max(shape.bounds.x2, (shape.right.x1 + shape.right.x2) / 2 + TRACK_OVERHANG)


def place(row, placed, shapes):
    """x of each device of a row, from the axis out; the row's half width."""
    inner = AXIS_GAP / 2
    if row.centre:
        placed[row.centre].origin = (0.0, 0.0)
        inner = shapes[placed[row.centre].kind].diffusion.x2 + DEVICE_GAP
    for name, twin in zip(reversed(row.first), row.second):
        diffusion = max(shapes[placed[name].kind].diffusion, shapes[placed[twin].kind].diffusion,
                        key=lambda rect: rect.width)
        x = snap(-inner - diffusion.x2)
        placed[name].origin = (x, 0.0)
        placed[twin].origin = (-x, 0.0)
        inner = snap(-x - diffusion.x1 + DEVICE_GAP)
    return snap(max(abs(placed[name].origin[0]) + reach(shapes[placed[name].kind]) for name in row.names))


def balanced(unit):
    """A place that is its own mirror image: twins, or two fingers of a group that is its own mirror."""
    left, right = unit
    return right is not None and MIRROR_DEVICES.get(base(left), base(left)) == base(right)


def untwinned(unit, placed):
    """A place whose fingers carry no twin net."""
    return all(mirror_net(net) == net for name in unit if name
               for net in (placed[name].drain, placed[name].gate, placed[name].source))


def fill(kind, places, placed, shapes, half):
    """Rows of one band, and its lone rows: the places that are no mirror images, with the untwinned pairs."""
    if all(balanced(unit) for unit in places):
        return packed(kind, places, placed, shapes, half), []
    twinned = [unit for unit in places if balanced(unit) and not untwinned(unit, placed)]
    lone = [unit for unit in places if unit not in twinned]
    return packed(kind, twinned, placed, shapes, half), packed(kind, lone, placed, shapes, half)


def packed(kind, places, placed, shapes, half):
    """Rows of places, each taking places outward until the next no longer fits in half."""
    rows = []
    for left, right in places:
        trial = joined(rows[-1], left, right) if rows else None
        if trial is None or place(trial, placed, shapes) > half:
            rows.append(joined(Row(kind), left, right))
        else:
            rows[-1] = trial
    return rows


# ---------------------------------------------------------------- input rows
# The input rows come in pairs.  The second row of a pair holds the first's
# pattern with XMINP and XMINN exchanged, so that over the pair the XMINP
# fingers fill every place once, as do the XMINN fingers: both centroids lie
# on the axis at the pair's mid-height, for any row width.


def input_rows(placed, shapes, half):
    own, twin = fingers(placed, "XMINP"), fingers(placed, "XMINN")
    if len(own) != len(twin):
        raise KakapoError("XMINP and XMINN have different finger counts")
    if len(own) % 2:
        raise KakapoError(f"the input pair has {len(own)} fingers a side; its common-centroid rows need an even count")
    places = len(own) // 2

    # widest row that fits, one input finger a side at least
    most = 1
    while most < places and place(Row("pmos", own[:most + 1], twin[:most + 1]), placed, shapes) <= half:
        most += 1

    rows, index = [], 0
    while index < len(own):
        count = min(most, (len(own) - index) // 2)
        for exchanged in (False, True):
            row = Row("pmos")
            for slot in range(count):
                left, right = own[index], twin[index]
                if (slot % 2 == 1) != exchanged:
                    left, right = right, left
                row.first.append(left)
                row.second.insert(0, right)
                index += 1
            rows.append(row)
    return rows


# ---------------------------------------------------------------- terminals


@dataclass(frozen=True)
class Terminal:
    net: str
    channel: int
    x: float
    end: float
    width: float


def channels(device):
    """The channel of the gate and that of the diffusions; row r has channel 2 r above it and 2 r + 1 below."""
    above, below = 2 * device.row, 2 * device.row + 1
    return (above, below) if device.kind.gate == "top" else (below, above)


def terminals(device, shape):
    """Where each terminal's metal1 stub starts, in cell um."""
    dx, dy = device.origin
    left, right = (device.drain, device.source) if device.flipped else (device.source, device.drain)
    gate = shape.gate.moved(dx, dy)
    stripes = [shape.left.moved(dx, dy), shape.right.moved(dx, dy)]
    top = device.kind.gate == "top"
    gate_channel, diffusion_channel = channels(device)
    result = [Terminal(device.gate, gate_channel, snap((gate.x1 + gate.x2) / 2), gate.y2 if top else gate.y1,
                       min(STUB_WIDTH, gate.width))]
    for net, stripe in zip((left, right), stripes):
        result.append(Terminal(net, diffusion_channel, snap((stripe.x1 + stripe.x2) / 2),
                               stripe.y1 if top else stripe.y2, stripe.width))
    return result


def orient(row, placed):
    """Flip each left device so that the net it shares with its outer neighbour lies outside, and the innermost
    so that an axis net faces the axis; mirror the rest."""
    previous = set()
    for name in row.first:
        device = placed[name]
        device.flipped = device.drain in previous and device.source not in previous
        previous = {device.drain, device.source}
    if row.first:
        device = placed[row.first[-1]]
        if mirror_net(device.source) == device.source != device.drain:
            device.flipped = True
        elif mirror_net(device.drain) == device.drain != device.source:
            device.flipped = False
    for name, twin in zip(row.first, reversed(row.second)):
        placed[twin].flipped = not placed[name].flipped
    if row.centre:
        placed[row.centre].flipped = False


# ---------------------------------------------------------------- plan


@dataclass
class Plan:
    paint: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    unmirrored: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    bounds: Rect = None

    def add(self, layer, rect, net=None):
        self.paint.append((layer, rect))
        self.nets.append(net)


def fits(track, start, end, net=None):
    return all(other_end + TRACK_SPACE <= start or end + TRACK_SPACE <= other_start or (net and other == net)
               for other_start, other_end, other in track)


def pack(items):
    """Each item is a list of rows of (start, end, net), placed on that many neighbouring tracks.

    A piece whose net is None only keeps its track clear; pieces of one net may share a track, so that
    two shield blocks of one supply share the shield between them.
    """
    def hull(item):
        return max(end for row in item for _, end, _ in row) - min(start for row in item for start, _, _ in row)
    tracks = []
    for item in sorted(items, key=lambda item: (-hull(item), min(net or "" for row in item for _, _, net in row))):
        index = 0
        while not all(index + offset >= len(tracks) or all(fits(tracks[index + offset], start, end, net)
                                                            for start, end, net in row)
                      for offset, row in enumerate(item)):
            index += 1
        while len(tracks) < index + len(item):
            tracks.append([])
        for offset, row in enumerate(item):
            tracks[index + offset] += row
    return tracks


# ---------------------------------------------------------------- risers
# A riser is a metal3 column that joins a net's tracks in the channels from
# its low to its high level; level -1 is the top ring and the channel count
# the bottom ring.  Risers whose levels overlap keep a riser pitch apart.


@dataclass(frozen=True)
class Riser:
    """One metal3 column of a net; side -1 keeps it left of the axis, 1 right, 0 either, near wanted x."""
    net: str
    channels: frozenset
    low: int
    high: int
    side: int = 0
    wanted: float = 0.0
    x: float = 0.0

    def meets(self, other):
        return self.low <= other.high and other.low <= self.high

    def twin(self):
        return replace(self, net=mirror_net(self.net), side=-self.side, wanted=-self.wanted, x=-self.x)


def mean(values):
    return sum(values) / len(values)


def span(levels):
    return max(levels) - min(levels)


def riser_requests(everything, rows):
    """For each net that leaves its channel, the ways to join it, best first."""
    found = {}
    for terminal in everything:
        found.setdefault(terminal.net, {}).setdefault(terminal.channel, []).append(terminal.x)
    pmos = [index for index, row in enumerate(rows) if row.kind == "pmos"]
    nmos = [index for index, row in enumerate(rows) if row.kind == "nmos"]
    levels = {"vdd": (-1, 2 * pmos[-1] + 1), "vss": (2 * nmos[0], 2 * len(rows))}
    requests = []
    for net, places in sorted(found.items()):
        xs = [x for each in places.values() for x in each]
        low, high = min(places), max(places)
        if net in SUPPLIES:
            low, high = min(low, levels[net][0]), max(high, levels[net][1])
            requests.append([[Riser(net, frozenset(places), low, high, 0, mean([abs(x) for x in xs]))]])
        elif len(places) < 2:
            continue
        elif mirror_net(net) == net:
            requests.append([[Riser(net, frozenset(places), low, high, 0, mean([abs(x) for x in xs]))]])
        elif net in PAIR_NETS:
            side = {channel: -1 if max(each) < 0 else 1 if min(each) > 0 else 0 for channel, each in places.items()}
            left = {channel for channel in places if side[channel] < 0}
            right = {channel for channel in places if side[channel] > 0}
            both = set(places) - left - right
            lean = 0 if bool(left) == bool(right) else (-1 if left else 1)
            options = [[Riser(net, frozenset(places), low, high, lean, mean(xs))]]
            # Give a net that lies left in some channels and right in others
            # a riser on each side, joined in one channel only, so that it
            # crosses the axis once and not in every channel.
            cross = min(both or places, key=lambda channel: (span(left | both | {channel}) +
                                                             span(right | {channel}), channel))
            one, other = left | both | {cross}, right | {cross}
            if left and right and len(one) > 1 and len(other) > 1:
                split = []
                for sense, joins in ((-1, one), (1, other)):
                    near = [x for channel in joins for x in places[channel] if x * sense > 0]
                    split.append(Riser(net, frozenset(joins), min(joins), max(joins), sense, mean(near)))
                options.insert(0, split)
            requests.append(options)
    # longest first
    return sorted(requests, key=lambda options: (options[0][0].low - options[0][0].high, options[0][0].net))


def choose_risers(requests, vias, limit, bounds=None):
    """x of every riser within limit of the axis: a pair net's risers have their twins' at mirror x, an axis net
    one riser on the axis or two at mirror x.  vias holds the via1 x of each net and channel, which a riser's
    via2s keep clear of; bounds holds a nearer limit for some nets.  With the risers, the request that found no
    room, or None."""
    bounds = bounds or {}
    step = GRID * 10
    steps = int(limit / step + 1e-6)
    candidates = [snap(index * step) for index in range(-steps, steps + 1)]

    # A via2 stacks on a via1 of its net or keeps clear of it; a part overlap would leave slivers of cut.
    def free(riser, taken):
        return all(abs(riser.x - other.x) >= RISER_PITCH - 1e-6 or not riser.meets(other) for other in taken) and \
            all(abs(riser.x - via) >= RISER_CLEAR - 1e-6 or abs(riser.x - via) < 1e-6
                for channel in riser.channels for via in vias.get((riser.net, channel), ()))

    def placed(template, taken):
        axis = mirror_net(template.net) == template.net
        if axis and free(template, taken):
            return [replace(template, x=0.0)]
        own = {via for channel in template.channels for via in vias.get((template.net, channel), ()) if abs(via) <= limit}
        order = sorted(set(candidates) | own,
                       key=lambda x: (abs(x + template.wanted) if axis else abs(x - template.wanted), x))
        for x in order:
            if abs(2 * x) < RISER_PITCH - 1e-6 or x * template.side < 0 or (axis and x > 0) \
                    or abs(x) > bounds.get(template.net, limit):
                continue
            riser = replace(template, x=x)
            twin = riser.twin() if not axis else replace(riser, x=-x)
            if free(riser, taken) and free(twin, taken):
                return [riser, twin]
        return None

    chosen = []
    for options in requests:
        for option in options:
            taken, added = list(chosen), []
            for template in option:
                found = placed(template, taken)
                if found is None:
                    break
                taken += found
                added += found
            else:
                chosen += added
                break
        else:
            return chosen, options
    return chosen, None


def supply_bounds(content):
    """Supply risers stay where their via stacks land: vdd on the n-tap strips, vss on the substrate-tap ring."""
    strip = content - WELL_ENCLOSURE - RING_WIDTH / 2 - VIA1_SIZE / 2 - STACK_MARGIN
    ring = content + TAP_GAP + RING_WIDTH / 2
    return {"vdd": snap(strip), "vss": snap(ring)}


def crossings(options):
    """Channels where a split net's twins would cross the axis if it had one riser."""
    split = options[0]
    return min(len(riser.channels) for riser in split) - 1 if len(split) > 1 else 0


def all_risers(requests, vias, content):
    """Risers within the cell, dropping splits one by one where risers find no room, then widening the cell."""
    for _ in range(200):
        limit = snap(content + SIDE - EDGE_CLEAR - TRACK_OVERHANG)
        active = list(requests)
        while True:
            chosen, failed = choose_risers(active, vias, limit, supply_bounds(content))
            if failed is None:
                return chosen, content
            # drop the split that saves the fewest crossings among those beside the net without room
            splits = [index for index, options in enumerate(active)
                      if len(options) > 1 and any(riser.meets(failed[-1][0]) for riser in options[0])]
            if not splits:
                break
            index = min(splits, key=lambda index: (crossings(active[index]), active[index][0][0].net))
            active[index] = active[index][-1:]
        content = snap(content + WIDEN_STEP)
    raise KakapoError("no room for the comparator's risers")


# ---------------------------------------------------------------- rings


def ring(plan, outer, diffusion, contact):
    """A tap ring of one diffusion with contacts, local interconnect and metal1 all round."""
    inner = Rect(outer.x1 + RING_WIDTH, outer.y1 + RING_WIDTH, outer.x2 - RING_WIDTH, outer.y2 - RING_WIDTH)
    middle = RING_WIDTH / 2
    for layer, width in ((diffusion, RING_WIDTH), (contact, CONTACT_WIDTH), ("locali", LOCAL_WIDTH),
                         ("mcon", CONTACT_WIDTH), ("metal1", LOCAL_WIDTH)):
        inset = snap(middle - width / 2)
        box = Rect(outer.x1 + inset, outer.y1 + inset, outer.x2 - inset, outer.y2 - inset)
        for side in (Rect(box.x1, box.y1, box.x2, box.y1 + width), Rect(box.x1, box.y2 - width, box.x2, box.y2),
                     Rect(box.x1, box.y1, box.x1 + width, box.y2), Rect(box.x2 - width, box.y1, box.x2, box.y2)):
            plan.add(layer, Rect(*(snap(value) for value in (side.x1, side.y1, side.x2, side.y2))))
    return inner


def via_stack(plan, x, y):
    """Metal1 to metal3 at one point of a ring or tap strip."""
    plan.add("via1", centred(x, y, VIA1_SIZE, VIA1_SIZE))
    plan.add("metal2", centred(x, y, RISER_WIDTH, RISER_WIDTH))
    plan.add("via2", centred(x, y, VIA2_SIZE, VIA2_SIZE))


def grown(rect, by):
    return Rect(snap(rect.x1 - by), snap(rect.y1 - by), snap(rect.x2 + by), snap(rect.y2 + by))


# ---------------------------------------------------------------- stacking


@dataclass
class Stack:
    edges: dict
    strips: list
    well_bottom: float
    bottom: float


def stack(rows, depths, strips, placed, shapes):
    """y of every row, channel and n-tap strip from the top of the well down; strips go before the rows named."""
    edges, centres = {}, []
    y = -WELL_ENCLOSURE
    well_bottom = y
    for index, row in enumerate(rows):
        if index in strips:
            y = snap(y - STRIP_GAP) if index else y
            centres.append(snap(y - RING_WIDTH / 2))
            y = snap(y - RING_WIDTH - STRIP_GAP)
            well_bottom = snap(y + STRIP_GAP - WELL_ENCLOSURE)
        elif index:
            y = snap(y - TRACK_SPACE)
        edges[2 * index] = (y, snap(y - depths[2 * index]))
        y = snap(y - depths[2 * index] - ROW_GAP)

        # PMOS bottoms and NMOS tops in line
        height = max(shapes[placed[name].kind].bounds.height for name in row.names)
        for name in row.names:
            device, bounds = placed[name], shapes[placed[name].kind].bounds
            offset = y - height - bounds.y1 if row.kind == "pmos" else y - bounds.y2
            device.origin = (device.origin[0], snap(offset))
        if row.kind == "pmos":
            well_bottom = min(well_bottom, snap(y - height))
        y = snap(y - height - ROW_GAP)
        edges[2 * index + 1] = (y, snap(y - depths[2 * index + 1]))
        y = snap(y - depths[2 * index + 1])
    return Stack(edges, centres, well_bottom, y)


def unreached(rows, placed, shapes, centres):
    """The first PMOS row with a p-diffusion farther than TAP_REACH from every n-tap strip, or None."""
    for index, row in enumerate(rows):
        if row.kind != "pmos":
            continue
        for name in row.names:
            diffusion = shapes[placed[name].kind].diffusion.moved(*placed[name].origin)
            points = [diffusion.y1, diffusion.y2] + [(one + other) / 2 for one, other in zip(centres, centres[1:])
                                                     if diffusion.y1 < (one + other) / 2 < diffusion.y2]
            if not centres or max(min(abs(point - centre) for centre in centres) for point in points) > TAP_REACH:
                return index
    return None


# ---------------------------------------------------------------- floor plan


def floor_plan(placed, shapes, width=CELL_WIDTH):
    plan = Plan()
    placed = dict(placed)
    for name, device in placed.items():
        bounds = shapes[device.kind].bounds
        if abs(bounds.x1 + bounds.x2) > 1e-6:
            raise KakapoError(f"{name}: the generated device is not symmetric about its centre")

    # rows, each filled to the half width that the pitch leaves
    half = snap(width / 2 - SIDE)
    pmos, pmos_lone = fill("pmos", pairs(PMOS_BAND, placed), placed, shapes, half)
    nmos, nmos_lone = fill("nmos", pairs(NMOS_BAND, placed), placed, shapes, half)

    # lone rows at the ends
    rows = pmos_lone + input_rows(placed, shapes, half) + pmos + nmos + nmos_lone
    content = 0.0
    for index, row in enumerate(rows):
        for name in row.names:
            placed[name].row = index
        content = max(content, place(row, placed, shapes))
        orient(row, placed)
    plan.rows = rows
    count = 2 * len(rows)

    # terminals; x does not depend on the rows' heights
    def all_terminals():
        return [t for row in rows for name in row.names for t in terminals(placed[name], shapes[placed[name].kind])]
    everything = all_terminals()

    # risers, over the rings if need be
    vias = {}
    for terminal in everything:
        vias.setdefault((terminal.net, terminal.channel), []).append(terminal.x)
    chosen, content = all_risers(riser_requests(everything, rows), vias, content)
    risers = {}
    for riser in chosen:
        risers.setdefault(riser.net, []).append(riser)

    # tracks, packed per channel, twins on one track where they do not meet at the axis
    tracks, shielded, crossed = {}, set(), {}
    for channel in range(count):
        here = [t for t in everything if t.channel == channel]
        spans = {}
        for net in sorted({t.net for t in here}):
            xs = [t.x for t in here if t.net == net] + [r.x for r in risers.get(net, []) if channel in r.channels]
            spans[net] = (snap(min(xs) - TRACK_OVERHANG), snap(max(xs) + TRACK_OVERHANG), net)

            # untwinned tracks, even about the axis
            if mirror_net(net) == net:
                extent = max(abs(x) for x in xs) + TRACK_OVERHANG
                spans[net] = (snap(-extent), snap(extent), net)
        items = []
        for net, span in spans.items():
            twin = mirror_net(net)
            if twin == net or twin not in spans:
                items.append([[span]])
            elif net in PAIR_NETS:
                other = spans[twin]
                if fits([other], span[0], span[1]):
                    items.append([[span, other]])
                else:
                    # Twins that cross the axis take two tracks between two
                    # shields of the channel's supply, so that each couples
                    # to the shield and its twin alike.  They take turns on
                    # the track next to the devices from one such channel to
                    # the next, as the two rows of an input pair do.
                    supply = SHIELDS[rows[channel // 2].kind]
                    ends = [abs(r.x) + TRACK_OVERHANG for r in risers[supply]]
                    ends += [abs(value) for value in span[:2] + other[:2]]
                    shield = (snap(-max(ends)), snap(max(ends)), f"{supply}/shield")
                    crossed[net] = crossed.get(net, 0) + 1
                    near, far = (span, other) if crossed[net] % 2 else (other, span)
                    items.append([[shield], [near], [far], [shield]])
                    plan.crossings.append((channel, near[2], far[2]))
                    shielded |= {(channel, net), (channel, twin)}
        tracks[channel] = pack(items)
    depths = {channel: snap(CHANNEL_MARGIN * 2 + TRACK_PITCH * len(tracks[channel]) - (TRACK_PITCH - TRACK_HEIGHT))
              for channel in range(count)}

    # rows and channels from the top, with n-tap strips added until every p-diffusion is in reach
    strips = {0}
    while True:
        stacking = stack(rows, depths, strips, placed, shapes)
        late = unreached(rows, placed, shapes, stacking.strips)
        if late is None:
            break
        pmos_rows = sum(1 for row in rows if row.kind == "pmos")
        if late not in strips:
            strips.add(late)
        elif late + 1 not in strips and late + 1 <= pmos_rows:
            strips.add(late + 1)
        else:
            raise KakapoError(f"the PMOS fingers of row {late} are too tall for n-tap strips above and below "
                              f"to reach within {TAP_REACH} um")

    # where a net has no mirror piece: twins that cross, an axis finger's stripes, odd fingers paired
    crossing = set(shielded)
    for row in rows:
        if row.centre:
            device = placed[row.centre]
            crossing |= {(channels(device)[1], device.drain), (channels(device)[1], device.source)}
        for pair in mixed(row):
            for device in (placed[name] for name in pair):
                gate, diffusion = channels(device)
                crossing |= {(gate, device.gate), (diffusion, device.drain), (diffusion, device.source)}
    plan.unmirrored = [(net, *stacking.edges[channel][::-1]) for channel, net in sorted(crossing)]

    # track centres, the first track next to its devices
    centres, shields = {}, []
    for channel in range(count):
        top, bottom = stacking.edges[channel]
        above = channel % 2 == 0
        for index, track in enumerate(tracks[channel]):
            if above:
                centre = snap(bottom + CHANNEL_MARGIN + index * TRACK_PITCH + TRACK_HEIGHT / 2)
            else:
                centre = snap(top - CHANNEL_MARGIN - index * TRACK_PITCH - TRACK_HEIGHT / 2)
            for left, right, net in track:
                if net.endswith("/shield"):
                    shields.append((channel, net.split("/")[0], centre, left, right))
                else:
                    centres[(channel, net)] = centre

    # Run the stubs of shielded twins across the farther of their two tracks,
    # to its outer edge, and their risers over both, so that twins are as
    # long and every stub of the pair lies under both tracks whole.  Stubs
    # that stop at the far track's middle leave the far twin heavier to the
    # supply, by 0.02 to 0.04 fF a channel in extraction.
    ends, both = {}, {}
    for channel, net in shielded:
        ys = (centres[(channel, net)], centres[(channel, mirror_net(net))])
        if channel % 2 == 0:
            ends[(channel, net)] = max(ys) + TRACK_HEIGHT / 2
        else:
            ends[(channel, net)] = min(ys) - TRACK_HEIGHT / 2
        both[(channel, net)] = list(ys)
    everything = all_terminals()

    # devices
    for row in rows:
        for name in row.names:
            device = placed[name]
            plan.uses.append((device, shapes[device.kind].bounds.moved(*device.origin)))

    # stubs and via1s
    for terminal in everything:
        y = centres[(terminal.channel, terminal.net)]
        low, high = sorted((terminal.end, ends.get((terminal.channel, terminal.net), y)))
        pad = centred(terminal.x, y, VIA1_SIZE, VIA1_PAD)
        stub = Rect(snap(terminal.x - terminal.width / 2), snap(low), snap(terminal.x + terminal.width / 2), snap(high))
        plan.add("metal1", stub, terminal.net)
        plan.add("metal1", pad, terminal.net)
        plan.add("via1", centred(terminal.x, y, VIA1_SIZE, VIA1_SIZE), terminal.net)

    # tracks
    for channel in range(count):
        for track in tracks[channel]:
            for start, end, net in track:
                if net.endswith("/shield"):
                    continue
                y = centres[(channel, net)]
                plan.add("metal2", Rect(start, snap(y - TRACK_HEIGHT / 2), end, snap(y + TRACK_HEIGHT / 2)), net)

    for channel, net, y, start, end in shields:
        plan.add("metal2", Rect(start, snap(y - TRACK_HEIGHT / 2), end, snap(y + TRACK_HEIGHT / 2)), net)

    # PMOS well with its n-tap strips
    plan.add("nwell", Rect(-content, stacking.well_bottom, content, 0.0))
    line = snap(content - WELL_ENCLOSURE - RING_WIDTH / 2)
    for middle in stacking.strips:
        tap_strip(plan, Rect(-line, snap(middle - RING_WIDTH / 2), line, snap(middle + RING_WIDTH / 2)))

    # tap ring and well ring
    inside = Rect(-content, stacking.bottom, content, 0.0)
    pring = grown(inside, TAP_GAP + RING_WIDTH)
    ring(plan, pring, "psd", "psc")
    nring = grown(inside, WELL_SPACE + WELL_ENCLOSURE + RING_WIDTH)
    ring(plan, nring, "nsd", "nsc")
    well = grown(nring, WELL_ENCLOSURE)
    band = RING_WIDTH + 2 * WELL_ENCLOSURE
    for side in (Rect(well.x1, well.y1, well.x2, well.y1 + band), Rect(well.x1, well.y2 - band, well.x2, well.y2),
                 Rect(well.x1, well.y1, well.x1 + band, well.y2), Rect(well.x2 - band, well.y1, well.x2, well.y2)):
        plan.add("nwell", Rect(*(snap(value) for value in (side.x1, side.y1, side.x2, side.y2))))
    plan.bounds = well

    # risers with their via2s, the supplies down to their strips and rings
    middle = RING_WIDTH / 2
    for net, group in risers.items():
        for riser in group:
            ys = [centres[(channel, net)] for channel in sorted(riser.channels)]
            ys += [y for channel, supply, y, _, _ in shields if supply == net and riser.low <= channel <= riser.high]
            ys = sorted(set(ys))
            for y in ys:
                plan.add("via2", centred(riser.x, y, VIA2_SIZE, VIA2_SIZE), net)
            stacks = []
            if net == "vdd":
                stacks = stacking.strips + [snap(nring.y2 - middle)]
            if net == "vss":
                stacks = [snap(pring.y1 + middle)]
            for y in stacks:
                via_stack(plan, riser.x, y)
            ys += [y for channel in riser.channels for y in both.get((channel, net), ())]
            low, high = min(ys + stacks), max(ys + stacks)
            plan.add("metal3", Rect(snap(riser.x - RISER_WIDTH / 2), snap(low - RISER_WIDTH / 2),
                                    snap(riser.x + RISER_WIDTH / 2), snap(high + RISER_WIDTH / 2)), net)

    # port labels on metal
    for net in comparator.PORTS:
        if net in risers:
            riser = risers[net][0]
            y = max(centres[(channel, net)] for channel in riser.channels)
            plan.labels.append((net, "metal3", centred(riser.x, y, RISER_WIDTH, RISER_WIDTH)))
        elif any(key[1] == net for key in centres):
            channel = min(key[0] for key in centres if key[1] == net)
            track = [piece for piece in sum(tracks[channel], []) if piece[2] == net][0]
            y = centres[(channel, net)]
            plan.labels.append((net, "metal2", Rect(track[0], snap(y - TRACK_HEIGHT / 2), snap(track[0] + TRACK_HEIGHT),
                                                    snap(y + TRACK_HEIGHT / 2))))
        else:
            raise KakapoError(f"port {net} reaches no metal in the comparator layout")
    return plan


def tap_strip(plan, line):
    """A horizontal n-tap strip about a centre line, contacted along its length."""
    for layer, width in (("nsd", RING_WIDTH), ("nsc", CONTACT_WIDTH), ("locali", LOCAL_WIDTH),
                         ("mcon", CONTACT_WIDTH), ("metal1", LOCAL_WIDTH)):
        # contacts stop short of the ends, so that the last cut keeps its enclosure
        grow = {"nsd": snap(RING_WIDTH / 2), "nsc": -CONTACT_END, "mcon": -CONTACT_END}.get(layer, 0.0)
        middle = (line.y1 + line.y2) / 2
        rect = Rect(snap(line.x1 - grow), snap(middle - width / 2), snap(line.x2 + grow), snap(middle + width / 2))
        plan.add(layer, rect, "vdd" if layer in ("locali", "mcon", "metal1") else None)


# ---------------------------------------------------------------- Magic script


def um(value):
    return f"{value:.3f}um"


def script(plan, named=()):
    """The cell's Magic script; each net of named gets a plain label, no port, so that an extraction names it."""
    lines = ["drc off", "snap internal", "load comparator -force"]
    for device, bounds in plan.uses:
        x, y = snap(bounds.x1), snap(bounds.y1)
        lines += [f"box {um(x)} {um(y)} {um(x)} {um(y)}", device.kind.gencell(device.name)]
    lines.append("select clear")
    for layer, rect in plan.paint:
        lines += [f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}", f"paint {layer}"]
    for index, (net, layer, rect) in enumerate(plan.labels, start=1):
        lines += [f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}",
                  f"label {net} c {layer}", f"port make {index}"]

    # plain labels, no ports
    for net in named:
        piece = next(((layer, rect) for (layer, rect), owner in zip(plan.paint, plan.nets)
                      if owner == net and layer in ("metal1", "metal2", "metal3")), None)
        if piece is None:
            raise KakapoError(f"the comparator plan has no metal on {net} to label")
        layer, rect = piece
        lines += [f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}", f"label {net} c {layer}"]
    lines += ["select top cell", "save comparator", "gds write comparator.gds"]
    return "\n".join(lines)


# ---------------------------------------------------------------- build


def planned(kit, text, folder):
    placed = parse(comparator.netlist() if text is None else text)
    (Path(folder) / "probe").mkdir(exist_ok=True)
    shapes = devices.probe(kit, [device.kind for device in placed.values()], Path(folder) / "probe")
    return floor_plan(placed, shapes)


def build(kit, folder, text=None):
    """Draw the comparator into folder/comparator.gds from its netlist."""
    folder = Path(folder)
    plan = planned(kit, text, folder)
    magic.run(kit, script(plan), folder, "comparator")
    if not (folder / "comparator.gds").is_file():
        raise KakapoError("magic wrote no comparator.gds")
    return plan


def cell_size(kit, text=None):
    """Width and height in um of the cell that build draws from this netlist, its GDS bounds."""
    with tempfile.TemporaryDirectory(prefix="kakapo-size-") as folder:
        plan = planned(kit, text, folder)
    return snap(plan.bounds.width), snap(plan.bounds.height)


# ---------------------------------------------------------------- wiring capacitance

INNER_NETS = ("clock_bar", "tail", "drain_inp", "drain_inn", "latch_inp", "latch_inn", "outp", "outn")
UNITS      = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def wiring(kit, text=None):
    """Extracted wiring capacitance of each inner net, in F, summed over all its neighbours.

    The sizer counts these with the device capacitances.  They come from the
    flattened extraction of twin_capacitances, which matches sign-off's.
    """
    total = {net: 0.0 for net in INNER_NETS}
    for pair, value in twin_capacitances(kit, text).items():
        for net in pair:
            if net in total:
                total[net] += value
    return total


def written(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KakapoError(f"magic's extraction wrote no {Path(path).name}") from None


def couplings(extracted):
    """{(net, other): F}, names in order, summed over the capacitor lines of an extracted netlist."""
    found = {}
    for line in extracted.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise KakapoError(f"the extracted capacitor line {line!r} is not understood")
        match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afp]?)", words[3])
        if not match:
            raise KakapoError(f"the extracted capacitor line {line!r} has no value")
        pair = tuple(sorted(words[1:3]))
        found[pair] = found.get(pair, 0.0) + float(match[1]) * UNITS.get(match[2], 1.0)
    return found


# ---------------------------------------------------------------- twin capacitance
# Compare the twins on a flattened copy of the GDS, extracted with sign-off's
# settings: Magic's extraction of the hierarchical cell couples the nets
# otherwise, and the sized cell as first drawn gave 1.07 mV of offset that way
# against sign-off's 1.22 mV.

EXTRACTION = ("extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
              "ext2spice cthresh 0", "extract no resistance", "extract do aliases", "extract all",
              "ext2spice -o flat.spice")


def twin_capacitances(kit, text=None):
    """{(net, other): F}, names in order, between every two nets of the cell that build draws."""
    with tempfile.TemporaryDirectory(prefix="kakapo-twins-") as folder:
        folder = Path(folder)
        plan = planned(kit, text, folder)
        nets = {net for net in plan.nets if net}

        # every net labelled, flattened
        magic.run(kit, script(plan, sorted(nets - set(comparator.PORTS))), folder, "comparator")
        flatten(folder / "comparator.gds", folder / "flat.gds")

        # extraction
        lines = ["drc off", "gds read flat.gds", "load flat", "select top cell", "expand", *EXTRACTION]
        magic.run(kit, "\n".join(lines), folder, "extract")
        found = couplings(written(folder / "flat.spice"))
    unnamed = sorted({net for pair in found for net in pair} - nets)
    if unnamed:
        raise KakapoError(f"the extraction names nets that the plan has not: {', '.join(unnamed)}")
    return found


def flatten(source, target):
    """A copy of a GDS with its top cell flattened and named flat."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    top.name = "flat"
    layout.write(str(target))
