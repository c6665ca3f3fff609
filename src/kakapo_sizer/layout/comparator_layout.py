# =============================================================================
# comparator_layout.py  comparator placed, routed and ringed in Magic
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import comparator
from ..errors import KakapoError
from . import devices, magic
from .magic import Rect


# ---------------------------------------------------------------- floor plan
# The cell is mirror-symmetric about x = 0.  Each row lists its left half
# from the outside in; the right half holds the mirror devices in mirror
# order, so every net of the outp side has its outn twin at mirror x and the
# same y.  A group that is its own mirror puts half its fingers on each side.

PMOS_LEFT = ("XTAP", "XMCLKP", "XMNOROP1", "XMNOROP2", "XMCROSSP", "XMINP", "XMTAIL")
NMOS_LEFT = ("XMCLKN", "XMNORON2", "XMNORON1", "XMRESETLP", "XMRESETDP", "XMLATCHP")

# n-well taps in the PMOS row, two at its ends and one on the axis, so that
# every p-diffusion lies well within the 15 um of LU.3 from an n-tap
WELL_TAPS  = ("XTAP_1", "XTAP_2")
CENTRE_TAP = "XTAPC"
TAP        = "ntap"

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


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


# ---------------------------------------------------------------- rules used, um

GRID           = 0.005
DEVICE_GAP     = 0.50
AXIS_GAP       = 0.70
STUB_WIDTH     = 0.26
STRIPE_WIDTH   = 0.23
VIA1_SIZE      = 0.26
VIA1_PAD       = 0.38
VIA2_SIZE      = 0.28
TRACK_HEIGHT   = 0.32
TRACK_PITCH    = 0.60
TRACK_SPACE    = 0.30
TRACK_OVERHANG = 0.25
CHANNEL_MARGIN = 0.40
RISER_WIDTH    = 0.40
RISER_PITCH    = 0.90
RISER_CLEAR    = 0.45
RING_WIDTH     = 0.60
CONTACT_WIDTH  = 0.17
LOCAL_WIDTH    = 0.41
WELL_ENCLOSURE = 0.20
CONTENT_GAP    = 0.70
RING_GAP       = 0.70

CHANNELS = ("gate_p", "pmos", "nmos", "gate_n")
SHIELDS  = {"gate_p": "vdd", "pmos": "vdd", "nmos": "vss", "gate_n": "vss"}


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
    groups = set(PMOS_LEFT + NMOS_LEFT) - {base(WELL_TAPS[0])}
    groups |= {MIRROR_DEVICES[name] for name in groups if name in MIRROR_DEVICES}
    if {base(name) for name in found} != groups:
        raise KakapoError("the comparator netlist's devices differ from the floor plan's")
    return found


def base(name):
    return re.sub(r"_\d+$", "", name)


def fingers(placed, name):
    return sorted((each for each in placed if base(each) == name), key=lambda each: (len(each), each))


def halves(left, placed):
    """The left half of a row, finger by finger, and the mirror half in mirror order."""
    first, second = [], []
    for group in left:
        own = fingers(placed, group)
        if group in MIRROR_DEVICES:
            twin = fingers(placed, MIRROR_DEVICES[group])
            if len(twin) != len(own):
                raise KakapoError(f"{group} and {MIRROR_DEVICES[group]} have different finger counts")
            first += own
            second = twin[::-1] + second
        else:
            if len(own) % 2:
                raise KakapoError(f"{group} has {len(own)} fingers; a group on the axis needs an even count")
            first += own[:len(own) // 2]
            second = own[len(own) // 2:][::-1] + second
    return first, second


# ---------------------------------------------------------------- terminals


@dataclass(frozen=True)
class Terminal:
    net: str
    channel: str
    x: float
    end: float
    width: float


def terminals(device, shape):
    """Where each terminal's metal1 stub starts, in cell um."""
    dx, dy = device.origin
    if device.kind.model == TAP:
        return [Terminal("vdd", "pmos", snap(dx), shape.left.y1 + dy, STRIPE_WIDTH)]
    left, right = (device.drain, device.source) if device.flipped else (device.source, device.drain)
    gate = shape.gate.moved(dx, dy)
    stripes = [shape.left.moved(dx, dy), shape.right.moved(dx, dy)]
    pmos = device.kind.gate == "top"
    result = [Terminal(device.gate, "gate_p" if pmos else "gate_n", snap((gate.x1 + gate.x2) / 2),
                       gate.y2 if pmos else gate.y1, min(STUB_WIDTH, gate.width))]
    for net, stripe in zip((left, right), stripes):
        result.append(Terminal(net, "pmos" if pmos else "nmos", snap((stripe.x1 + stripe.x2) / 2),
                               stripe.y1 if pmos else stripe.y2, stripe.width))
    return result


def orient(first, second, placed):
    """Flip each left device so that the net it shares with its outer neighbour lies outside; mirror the rest."""
    previous = set()
    for name in first:
        device = placed[name]
        device.flipped = device.drain in previous and device.source not in previous
        previous = {device.drain, device.source}
    for name, twin in zip(first, reversed(second)):
        placed[twin].flipped = not placed[name].flipped


# ---------------------------------------------------------------- plan


@dataclass
class Plan:
    paint: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    bounds: Rect = None

    def add(self, layer, rect, net=None):
        self.paint.append((layer, rect))
        self.nets.append(net)


def fits(track, start, end):
    return all(other_end + TRACK_SPACE <= start or end + TRACK_SPACE <= other_start
               for other_start, other_end, _ in track)


def pack(items):
    """Each item is a list of rows of (start, end, net), placed on that many neighbouring tracks.

    A piece whose net is None only keeps its track clear.
    """
    def hull(item):
        return max(end for row in item for _, end, _ in row) - min(start for row in item for start, _, _ in row)
    tracks = []
    for item in sorted(items, key=lambda item: (-hull(item), min(net or "" for row in item for _, _, net in row))):
        index = 0
        while not all(index + offset >= len(tracks) or all(fits(tracks[index + offset], start, end)
                                                            for start, end, _ in row)
                      for offset, row in enumerate(item)):
            index += 1
        while len(tracks) < index + len(item):
            tracks.append([])
        for offset, row in enumerate(item):
            tracks[index + offset] += row
    return tracks


def choose_risers(nets, vias, limit):
    """x of each net's metal3 risers: a pair net gets one and its twin the mirror, an axis net two at mirror x."""
    chosen = {}
    taken = []
    candidates = [snap(-limit + index * GRID * 10) for index in range(int(2 * limit / (GRID * 10)) + 1)]
    for net, wanted in nets:
        twin = mirror_net(net)
        best = None
        for x in candidates:
            if twin == net and x > 0:
                continue
            if abs(2 * x) < RISER_PITCH or any(abs(x - other) < RISER_PITCH or abs(-x - other) < RISER_PITCH
                                                 for other in taken):
                continue
            if any(abs(x - via) < RISER_CLEAR or abs(-x - via) < RISER_CLEAR for via in vias[net]):
                continue
            if best is None or abs(x - wanted) < abs(best - wanted):
                best = x
        if best is None:
            raise KakapoError(f"no room for the riser of net {net}")
        taken += [best, -best]
        if twin == net:
            chosen[net] = [best, -best]
        else:
            chosen[net], chosen[twin] = [best], [-best]
    return chosen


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


def floor_plan(placed, shapes):
    plan = Plan()
    placed, shapes = dict(placed), dict(shapes)
    height = max(shapes[device.kind].bounds.height for device in placed.values() if device.kind.gate == "top")
    tap = devices.Kind(TAP, RING_WIDTH, height, "top")
    inset = WELL_ENCLOSURE + RING_WIDTH / 2
    strip = Rect(-RING_WIDTH / 2, inset, RING_WIDTH / 2, snap(height - inset))
    shapes[tap] = devices.Shape(Rect(-RING_WIDTH / 2, 0.0, RING_WIDTH / 2, height), None, strip, strip, None)
    for name in WELL_TAPS + (CENTRE_TAP,):
        placed[name] = Device(name, tap, "vdd", "vdd", "vdd")
    rows = {"pmos": halves(PMOS_LEFT, placed), "nmos": halves(NMOS_LEFT, placed)}
    for name, device in placed.items():
        bounds = shapes[device.kind].bounds
        if abs(bounds.x1 + bounds.x2) > 1e-6:
            raise KakapoError(f"{name}: the generated device is not symmetric about its centre")

    # rows, outward from the axis, PMOS bottoms on y = 0
    for row, (first, second) in rows.items():
        # twin drains at the axis keep a track's spacing apart
        cursor = -AXIS_GAP / 2
        if row == "pmos":
            placed[CENTRE_TAP].origin = (0.0, 0.0)
            cursor = snap(-RING_WIDTH / 2 - DEVICE_GAP)
        for name in reversed(first):
            bounds = shapes[placed[name].kind].bounds
            placed[name].origin = (snap(cursor - bounds.x2), 0.0)
            cursor = snap(cursor - bounds.width - DEVICE_GAP)
        for name, twin in zip(first, reversed(second)):
            placed[twin].origin = (-placed[name].origin[0], 0.0)
        orient(first, second, placed)
    pmos_row = tuple(rows["pmos"][0] + [CENTRE_TAP] + rows["pmos"][1])
    nmos_row = tuple(rows["nmos"][0] + rows["nmos"][1])
    half = max(abs(placed[name].origin[0]) + shapes[placed[name].kind].bounds.x2 for name in placed)
    pmos_top = max(shapes[placed[name].kind].bounds.height for name in pmos_row)
    for name in pmos_row:
        device = placed[name]
        device.origin = (device.origin[0], snap(-shapes[device.kind].bounds.y1))
    for name in nmos_row:
        device = placed[name]
        device.origin = (device.origin[0], snap(-shapes[device.kind].bounds.y2))

    # terminals; x does not depend on the NMOS row's height
    def all_terminals():
        return [t for name in pmos_row + nmos_row for t in terminals(placed[name], shapes[placed[name].kind])]
    everything = all_terminals()

    # risers: nets in more than one channel, and the supplies
    channels_of, vias = {}, {}
    for terminal in everything:
        channels_of.setdefault(terminal.net, set()).add(terminal.channel)
        vias.setdefault(terminal.net, []).append(terminal.x)
    wanted = []
    for net in sorted(channels_of):
        if not (len(channels_of[net]) > 1 or net in ("vdd", "vss")):
            continue
        if mirror_net(net) == net:
            wanted.append((net, -sum(abs(x) for x in vias[net]) / len(vias[net])))
        elif net in PAIR_NETS:
            wanted.append((net, sum(vias[net]) / len(vias[net])))
    risers = choose_risers(wanted, vias, half + CHANNEL_MARGIN)

    # tracks, packed per channel, twins on one track where they do not meet at the axis
    tracks = {}
    for channel in CHANNELS:
        spans = {}
        for net in sorted({t.net for t in everything if t.channel == channel}):
            xs = [t.x for t in everything if t.channel == channel and t.net == net] + risers.get(net, [])
            spans[net] = (snap(min(xs) - TRACK_OVERHANG), snap(max(xs) + TRACK_OVERHANG), net)
        items = []
        for net, span in spans.items():
            twin = mirror_net(net)
            if twin == net:
                items.append([[span]])
            elif net in PAIR_NETS:
                other = spans[twin]
                if span[1] + TRACK_SPACE / 2 <= 0 or span[0] - TRACK_SPACE / 2 >= 0:
                    items.append([[span, other]])
                else:
                    # Twins that cross the axis take two tracks between two
                    # shields of the channel's supply, so that each couples
                    # to the shield and its twin alike.
                    supply = SHIELDS[channel]
                    reach = max([abs(x) for x in risers[supply]] + [abs(span[0]), abs(span[1])]) + TRACK_OVERHANG
                    shield = (snap(-reach), snap(reach), f"{supply}/shield")
                    items.append([[shield], [span], [other], [shield]])
        tracks[channel] = pack(items)
    depth = {channel: CHANNEL_MARGIN * 2 + TRACK_PITCH * len(tracks[channel]) - (TRACK_PITCH - TRACK_HEIGHT)
             for channel in CHANNELS}

    # channel track centres, the first track next to its devices
    centres, shields = {}, []
    gate_p_bottom = snap(pmos_top + CHANNEL_MARGIN)
    pmos_top_edge = snap(-CHANNEL_MARGIN)
    nmos_top_edge = snap(pmos_top_edge - depth["pmos"] - TRACK_SPACE)
    nmos_row_top = snap(nmos_top_edge - depth["nmos"])
    for name in nmos_row:
        device = placed[name]
        device.origin = (device.origin[0], snap(nmos_row_top - shapes[device.kind].bounds.y2))
    nmos_bottom = min(placed[name].origin[1] + shapes[placed[name].kind].bounds.y1 for name in nmos_row)
    gate_n_top = snap(nmos_bottom - CHANNEL_MARGIN)
    for channel, start, sense in (("gate_p", gate_p_bottom + CHANNEL_MARGIN, 1),
                                  ("pmos", pmos_top_edge - CHANNEL_MARGIN, -1),
                                  ("nmos", nmos_row_top + CHANNEL_MARGIN, 1),
                                  ("gate_n", gate_n_top - CHANNEL_MARGIN, -1)):
        for index, track in enumerate(tracks[channel]):
            edge = start + sense * index * TRACK_PITCH
            centre = snap(edge + sense * TRACK_HEIGHT / 2)
            for left, right, net in track:
                if net.endswith("/shield"):
                    shields.append((channel, net.split("/")[0], centre, left, right))
                else:
                    centres[(channel, net)] = centre
    everything = all_terminals()
    span = half

    # devices, and the well taps drawn here
    for name in pmos_row + nmos_row:
        device = placed[name]
        bounds = shapes[device.kind].bounds
        if device.kind.model == TAP:
            tap_strip(plan, shapes[device.kind].left.moved(*device.origin), vertical=True)
        else:
            plan.uses.append((device, bounds.moved(*device.origin)))

    # stubs and via1s
    for terminal in everything:
        y = centres[(terminal.channel, terminal.net)]
        low, high = sorted((terminal.end, y))
        pad = centred(terminal.x, y, VIA1_SIZE, VIA1_PAD)
        stub = Rect(snap(terminal.x - terminal.width / 2), snap(low), snap(terminal.x + terminal.width / 2), snap(high))
        plan.add("metal1", stub, terminal.net)
        plan.add("metal1", pad, terminal.net)
        plan.add("via1", centred(terminal.x, y, VIA1_SIZE, VIA1_SIZE), terminal.net)

    # tracks
    for channel in CHANNELS:
        for track in tracks[channel]:
            for start, end, net in track:
                if net.endswith("/shield"):
                    continue
                y = centres[(channel, net)]
                plan.add("metal2", Rect(start, snap(y - TRACK_HEIGHT / 2), end, snap(y + TRACK_HEIGHT / 2)), net)

    for channel, net, y, start, end in shields:
        plan.add("metal2", Rect(start, snap(y - TRACK_HEIGHT / 2), end, snap(y + TRACK_HEIGHT / 2)), net)

    # n-tap strip above the gate channel, inside the PMOS well
    gate_p_top = snap(gate_p_bottom + depth["gate_p"])
    content = Rect(snap(-span - CHANNEL_MARGIN - RISER_WIDTH), snap(gate_n_top - depth["gate_n"]),
                   snap(span + CHANNEL_MARGIN + RISER_WIDTH), snap(gate_p_top + RING_WIDTH))
    strip = Rect(content.x1, gate_p_top, content.x2, content.y2)
    plan.add("nwell", Rect(snap(content.x1 - WELL_ENCLOSURE), 0.0, snap(content.x2 + WELL_ENCLOSURE),
                           snap(strip.y2 + WELL_ENCLOSURE)))
    tap_strip(plan, Rect(snap(strip.x1 + RING_WIDTH / 2), strip.y1, snap(strip.x2 - RING_WIDTH / 2), strip.y2))

    # tap ring and well ring
    pring = Rect(snap(content.x1 - CONTENT_GAP - RING_WIDTH), snap(content.y1 - CONTENT_GAP - RING_WIDTH),
                 snap(content.x2 + CONTENT_GAP + RING_WIDTH), snap(strip.y2 + WELL_ENCLOSURE + CONTENT_GAP + RING_WIDTH))
    ring(plan, pring, "psd", "psc")
    reach = RING_GAP + WELL_ENCLOSURE
    nring = Rect(snap(pring.x1 - reach - RING_WIDTH), snap(pring.y1 - reach - RING_WIDTH),
                 snap(pring.x2 + reach + RING_WIDTH), snap(pring.y2 + reach + RING_WIDTH))
    ring(plan, nring, "nsd", "nsc")
    well = Rect(nring.x1 - WELL_ENCLOSURE, nring.y1 - WELL_ENCLOSURE, nring.x2 + WELL_ENCLOSURE, nring.y2 + WELL_ENCLOSURE)
    band = RING_WIDTH + 2 * WELL_ENCLOSURE
    for side in (Rect(well.x1, well.y1, well.x2, well.y1 + band), Rect(well.x1, well.y2 - band, well.x2, well.y2),
                 Rect(well.x1, well.y1, well.x1 + band, well.y2), Rect(well.x2 - band, well.y1, well.x2, well.y2)):
        plan.add("nwell", Rect(*(snap(value) for value in (side.x1, side.y1, side.x2, side.y2))))
    plan.bounds = Rect(*(snap(value) for value in (well.x1, well.y1, well.x2, well.y2)))

    # risers with their via2s, the supplies down to their rings
    middle = RING_WIDTH / 2
    for net, places in risers.items():
        for x in places:
            ys = [centres[(channel, net)] for channel in CHANNELS if (channel, net) in centres]
            ys += [y for _, supply, y, _, _ in shields if supply == net]
            for y in ys:
                plan.add("via2", centred(x, y, VIA2_SIZE, VIA2_SIZE), net)
            if net == "vdd":
                ys += [(strip.y1 + strip.y2) / 2, nring.y2 - middle]
                for y in ys[-2:]:
                    via_stack(plan, x, y)
            if net == "vss":
                ys.append(pring.y1 + middle)
                via_stack(plan, x, ys[-1])
            low, high = min(ys), max(ys)
            plan.add("metal3", Rect(snap(x - RISER_WIDTH / 2), snap(low - RISER_WIDTH / 2),
                                    snap(x + RISER_WIDTH / 2), snap(high + RISER_WIDTH / 2)), net)

    # port labels on metal
    for net in comparator.PORTS:
        if net in risers:
            x = risers[net][0]
            ys = [centres[(channel, net)] for channel in CHANNELS if (channel, net) in centres]
            plan.labels.append((net, "metal3", centred(x, ys[0], RISER_WIDTH, RISER_WIDTH)))
        elif ("gate_p", net) in centres:
            track = [piece for piece in sum(tracks["gate_p"], []) if piece[2] == net][0]
            y = centres[("gate_p", net)]
            plan.labels.append((net, "metal2", Rect(track[0], snap(y - TRACK_HEIGHT / 2), snap(track[0] + TRACK_HEIGHT),
                                                    snap(y + TRACK_HEIGHT / 2))))
        else:
            raise KakapoError(f"port {net} reaches no metal in the comparator layout")
    return plan


def tap_strip(plan, line, vertical=False):
    """An n-tap strip about a centre line, contacted along its length; a vertical one ends in its metal1 stub."""
    for layer, width in (("nsd", RING_WIDTH), ("nsc", CONTACT_WIDTH), ("locali", LOCAL_WIDTH),
                         ("mcon", CONTACT_WIDTH), ("metal1", LOCAL_WIDTH)):
        grow = snap(RING_WIDTH / 2) if layer == "nsd" else 0.0
        if vertical:
            middle = (line.x1 + line.x2) / 2
            rect = Rect(snap(middle - width / 2), snap(line.y1 - grow), snap(middle + width / 2), snap(line.y2 + grow))
        else:
            middle = (line.y1 + line.y2) / 2
            rect = Rect(snap(line.x1 - grow), snap(middle - width / 2), snap(line.x2 + grow), snap(middle + width / 2))
        plan.add(layer, rect, "vdd" if layer in ("locali", "mcon", "metal1") else None)


# ---------------------------------------------------------------- Magic script


def um(value):
    return f"{value:.3f}um"


def script(plan):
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
    lines += ["select top cell", "save comparator", "gds write comparator.gds"]
    return "\n".join(lines)


# ---------------------------------------------------------------- build


def build(kit, folder, text=None):
    """Draw the comparator into folder/comparator.gds from its netlist."""
    folder = Path(folder)
    placed = parse(comparator.netlist() if text is None else text)
    (folder / "probe").mkdir(exist_ok=True)
    shapes = devices.probe(kit, [device.kind for device in placed.values()], folder / "probe")
    plan = floor_plan(placed, shapes)
    magic.run(kit, script(plan), folder, "comparator")
    if not (folder / "comparator.gds").is_file():
        raise KakapoError("magic wrote no comparator.gds")
    return plan
