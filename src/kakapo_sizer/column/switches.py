# =============================================================================
# switches.py  switch sizing of the column for settling at ss_hot
# =============================================================================

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import jinja2
import numpy as np

from .. import spice
from ..errors import KakapoError
from ..lut.table import Table
from . import design, packets


# ---------------------------------------------------------------- corners
# the specification's corners, passives included, as in signoff/column.limits.toml

CORNERS = {
    #  name        process  temperature  res and cap
    "tt":       ("tt",     27.0,        "nom"),
    "ss_hot":   ("ss",     85.0,        "high"),
    "ff_cold":  ("ff",    -40.0,        "low"),
}
SIZING = "ss_hot"


# ---------------------------------------------------------------- candidates
# widths in um at L = 0.15, each twice the last, so that a series switch is
# judged against the next one

LENGTH       = 0.15                 # um
WIDEST       = 4.0                  # um, of one finger
CANDIDATES   = {
    "precharge":    (0.5, 1.0, 2.0, 4.0, 8.0),
    "source_reset": (0.5, 1.0, 2.0, 4.0, 8.0),
    "gate":         (1.0, 2.0, 4.0, 8.0, 16.0),
    "steer_n":      (0.5, 1.0, 2.0, 4.0, 8.0),
    "exchange":     (0.5, 1.0, 2.0, 4.0, 8.0),
    "reset":        (0.5, 1.0, 2.0, 4.0, 8.0),
}
KINDS        = {
    "precharge":    ("pfet_01v8",),
    "source_reset": ("nfet_01v8",),
    "gate":         ("nfet_01v8", "pfet_01v8"),
    "steer_n":      ("nfet_01v8",),
    "exchange":     ("nfet_01v8",),
    "reset":        ("nfet_01v8",),
}
LEVELS       = len(CANDIDATES["precharge"])

# the narrowest of these, whatever their residue: what is left at the end
# of their phase is the same every cycle and a part of K, which the packet
# tables measure and the ladder solve takes in, while width costs more
#   gate     each um of M15 and M16 loads the ladder; 32 um moved dVREF
#            1.8 % at ss_hot and ff_cold against tt
#   steer_n  each um adds about 1 fF on the drain of M14, which is leak
NARROWEST    = ("gate", "steer_n")


# ---------------------------------------------------------------- limits

LSB_CHARGE    = 86e-18              # C, a signal packet's code step (slope 103 fF x 0.831 mV)
RESIDUE_SHARE = 0.01                # LSB, a residue's charge, a packet's change
GATE_SHARE    = 1e-4                # of dVREF, the gate against its tap
RESET_ERROR   = 1e-4                # V, each plate against its tap
RESET_SHARE   = 0.10                # of the tap's Thevenin resistance


# ---------------------------------------------------------------- bench conditions
# the whole-column run takes its figures from cycles 3 to 5 and the dump
# from cycle 2, with the half switch after cycle 3

MASTER       = packets.MASTER       # s
PERIOD       = 4 * MASTER           # s
DECISIONS    = (1, 1, 0, 1, 1, 1)
MEASURED     = (3, 4, 5)
SWAP_CYCLE   = 4                    # cross from the start of this cycle
SWAP_GAP     = 1.5e-9               # s, each side of the cycle boundary
EDGE         = 0.1e-9               # s, of every control
STEP         = 0.2e-9               # s, transient step of the cycle runs
IMAGE_GATE   = 0.2                  # V, lowest image level, the largest packet
RESET_GATE   = 1.05                 # V, highest reset level
START        = 0.22                 # V, both plates at the start of a run
SOURCE_WIRE  = packets.SOURCE_WIRING
DRAIN_WIRE   = packets.DRAIN_WIRING
VDD          = 1.8

# integrate with gear, since trapezoidal steps ring on a node that settles
# within one step and leave microvolts of false residue
OPTIONS      = ".options method=gear"

# figures of a settling switch
PROBE        = 10e-3                # V, across the switch where R_on is read
DECADE       = 10.0                 # tau from the probe and a tenth of it
SWING        = 50e-3                # V, least swing of a node for its load
FLOAT_TIME   = 2e-9                 # s, after turn-off, for the injection

# copies of the paths in the same run hold each series switch at its width
# and at twice it, measured in cycle 1, and a held copy of each drain switch
# takes a slow ramp on M14's drain for its capacitance
SERIES_CYCLE  = 1
RAMP          = (10e-9, 30e-9)      # s
RAMP_TOP      = 0.22                # V
RAMP_END      = 40e-9               # s, the charge is read here

# reset bench
RESET_START  = (0.38, 0.12)         # V, plate_left and plate_right
RESET_EDGE   = 1e-9                 # s
RESET_PROBE  = 200e-9               # s after the edge, R_on read here
RESET_STEP   = 10e-9                # s, largest step of the long run
RESET_LEAST  = 20e-6                # s, shortest reset run
RESET_MARGIN = 2.0                  # run length over the hand estimate
RESET_TAIL   = 200e-9               # s, the reset opens this long before the end

# second computations, each a ratio that must stay inside
RESET_AGREEMENT = 0.25              # settling against the hand ladder
DRAIN_AGREEMENT = 0.35              # drain node against its junctions
STEP_AGREEMENT  = 0.10              # K of the series bench against the cycles


# ---------------------------------------------------------------- sizes


def device(kind, width):
    """One switch of that total width at L = 0.15, in fingers of at most WIDEST."""
    if not (isinstance(width, (int, float)) and math.isfinite(width) and width >= 0.42):
        raise KakapoError(f"a switch of {width!r} um is narrower than the kit's 0.42 um or not a width")
    fingers = max(1, math.ceil(width / WIDEST - 1e-9))
    return {"kind": kind, "w": round(width / fingers, 4), "l": LENGTH, "fingers": fingers}


def width(size):
    return size["w"] * size["fingers"]


def switch_set(widths, base=None):
    """The size dict that render takes, from a width for each key of CANDIDATES."""
    missing = [key for key in CANDIDATES if key not in widths]
    if missing:
        raise KakapoError(f"no width for the switches {', '.join(missing)}")
    found = dict(base or {})
    for key, value in widths.items():
        if key == "gate":
            found["gate_n"], found["gate_p"] = (device(kind, value) for kind in KINDS["gate"])
        elif key in KINDS:
            found[key] = device(KINDS[key][0], value)
        else:
            raise KakapoError(f"unknown switch {key!r}; the switches are {', '.join(CANDIDATES)}")
    return found


def level(index, base=None):
    return switch_set({key: widths[index] for key, widths in CANDIDATES.items()}, base)


# ---------------------------------------------------------------- kit corners


def models(kit, corner):
    """Deck lines of one of the specification's corners, passives included."""
    if corner not in CORNERS:
        raise KakapoError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    process, temperature, _ = CORNERS[corner]
    return packets.models(kit, process, temperature)


def corner_parameter(kit, corner, kind, name):
    """A passive parameter {a+corner_factor*b} of the corner, with corner_factor 1."""
    _, _, passive = CORNERS[corner]
    path = kit.root / "libs.tech" / "combined" / "continuous" / f"parameters_{kind}_{passive}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KakapoError(f"cannot read {path}: {error.strerror}") from None
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*({number})\s*(?:\+\s*corner_factor\s*\*\s*"
                      rf"({number}))?\s*\}}", text, re.M)
    if not match:
        raise KakapoError(f"{path} gives no {name} as {{a+corner_factor*b}}")
    return float(match[1]) + (float(match[2]) if match[2] else 0.0)


def mim_unit(kit, corner):
    """One 5 x 5 um MiM unit at the corner, in F."""
    density = corner_parameter(kit, corner, "cap", "sw_cap_mim_ca")
    side = design.MIM_SIDE + corner_parameter(kit, corner, "cap", "sw_cap_mim_dw") * 1e6
    return density * side * side


# ---------------------------------------------------------------- netlists


def buckets_netlist(units, switches, template=None):
    """The bucket block: units of MiM on each plate, the exchange crossbar and the reset."""
    if not isinstance(units, int) or units < 1:
        raise KakapoError(f"a bucket of {units!r} units is not a whole positive count")
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column_buckets.spice.j2").read_text()
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(text).render(units=units, exchange=switches["exchange"],
                                                    reset=switches["reset"], diffusion=design.DIFFUSION,
                                                    mim_side=design.MIM_SIDE)
    except KeyError as error:
        raise KakapoError(f"the bucket block needs the switch {error}") from None
    except jinja2.TemplateError as error:
        raise KakapoError(f"the buckets template failed: {error}") from None


def renderer(sizes, template=None):
    """render(switches) for standalone runs: the paths of sizes with the given switches over part 1's."""
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column_paths.spice.j2").read_text()

    def render(switches):
        merged = design.switch_sizes(sizes) | {key: value for key, value in switches.items()
                                                if key not in ("exchange", "reset")}
        finger = lambda count: {"kind": "pfet_01v8_lvt", "w": design.FINGER_W, "l": design.TRANSFER_L,
                                "fingers": count}
        try:
            environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
            return environment.from_string(text).render(
                units=sizes.units, switches=merged, transfer=finger(sizes.transfer_fingers),
                reference=finger(sizes.reference_fingers), ladder=sizes.ladder, diffusion=design.DIFFUSION,
                mim_side=design.MIM_SIDE)
        except jinja2.TemplateError as error:
            raise KakapoError(f"the column template failed: {error}") from None
    return render


def renamed(text, suffix):
    """Every subcircuit of text with suffix on its name, so candidates can sit in one deck."""
    names = re.findall(r"^\.subckt\s+(\w+)", text, re.M | re.I)
    for name in names:
        text = re.sub(rf"^(\.subckt|\.ends)(\s+){name}\b", rf"\1\g<2>{name}_{suffix}", text, flags=re.M | re.I)
        text = re.sub(rf"(\s){name}\s*$", rf"\g<1>{name}_{suffix}", text, flags=re.M)
    return text


def count_units(text, subcircuit, stem, single=False):
    """Instances named stem_N inside one subcircuit of text, and stem alone where single."""
    match = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise KakapoError(f"the netlist holds no subcircuit {subcircuit}")
    suffix = r"(?:_\d+)?" if single else r"_\d+"
    count = len(re.findall(rf"^{stem}{suffix}\s", match[1], re.M))
    if count == 0:
        raise KakapoError(f"the subcircuit {subcircuit} holds no {stem} units")
    return count


# ---------------------------------------------------------------- ladder by hand
# the drawn string read from the netlist, each res_xhigh_po body with its
# heads as the kit's model reads it, without its voltage coefficient


def body_resistance(w, l, sheet, head):
    effective = w - 0.056
    return 2 * head * 188.2 / (effective + 1.41) + sheet * (l - 0.0592) / effective


def ladder_network(paths):
    """(top, bottom, w, l) of every body of the ladder subcircuit."""
    match = re.search(r"^\.subckt\s+ladder\b(.*?)^\.ends", paths, re.M | re.S)
    if not match:
        raise KakapoError("the paths netlist holds no ladder subcircuit")
    bodies = []
    for line in match[1].splitlines():
        if "sky130_fd_pr__res_xhigh_po" not in line:
            continue
        fields = line.split()
        try:
            w = float(re.search(r"\bw=([\d.eE+-]+)", line)[1])
            l = float(re.search(r"\bl=([\d.eE+-]+)", line)[1])
        except (TypeError, ValueError):
            raise KakapoError(f"the ladder line {line.strip()!r} gives no w and l") from None
        bodies.append((fields[1], fields[2], w, l))
    if not bodies:
        raise KakapoError("the ladder subcircuit holds no res_xhigh_po body")
    return bodies


def ladder_by_hand(paths, sheet, head, vdd=VDD):
    """Unloaded tap voltages and the Thevenin resistance at each node, vdd and vss held."""
    bodies = ladder_network(paths)
    nodes = sorted({node for top, bottom, _, _ in bodies for node in (top, bottom)} - {"vdd", "vss"})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    drive = np.zeros(len(nodes))
    for top, bottom, w, l in bodies:
        g = 1 / body_resistance(w, l, sheet, head)
        for one, other in ((top, bottom), (bottom, top)):
            if one in index:
                conductance[index[one], index[one]] += g
                if other in index:
                    conductance[index[one], index[other]] -= g
                elif other == "vdd":
                    drive[index[one]] += g * vdd
    try:
        voltages = np.linalg.solve(conductance, drive)
        resistances = np.diag(np.linalg.inv(conductance))
    except np.linalg.LinAlgError:
        raise KakapoError("the ladder's bodies do not join vdd to vss") from None
    return ({node: float(voltages[index[node]]) for node in nodes},
            {node: float(resistances[index[node]]) for node in nodes})


# ---------------------------------------------------------------- runs


def run(deck, folder, name, files, minutes=spice.MINUTES):
    """An ngspice run, skipped where folder holds the same deck, the same files and its waves."""
    folder = Path(folder)
    same = (folder / f"{name}.sp").is_file() and (folder / f"{name}.sp").read_text() == deck and \
        (folder / "waves.txt").is_file() and \
        all((folder / other).is_file() and (folder / other).read_text() == text for other, text in files.items())
    if not same:
        spice.run(deck, folder, name, minutes=minutes, files=files)


# ---------------------------------------------------------------- waves


def read_waves(path, names, stop=None):
    """{name: array} of a wrdata file with one time column and named columns.

    A missing file, a missing column, a garbled or non-finite number, time
    that does not rise, or a run that ends before stop is refused.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KakapoError(f"cannot read the waves {path}: {error.strerror}") from None
    if not lines:
        raise KakapoError(f"the waves {path} are empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise KakapoError(f"the waves {path} begin with {lines[0][:60]!r}, not a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise KakapoError(f"the waves {path} lack {', '.join(missing[:3])}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise KakapoError(f"line {number} of {path} holds {len(fields)} values, not {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise KakapoError(f"line {number} of {path} holds a value that is not a number") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise KakapoError(f"the waves {path} hold fewer than two rows or a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise KakapoError(f"the time of the waves {path} does not rise")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise KakapoError(f"the waves {path} end at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    waves = {"time": time}
    for name in names:
        waves[name] = data[:, header.index(name)]
    return waves


def at(waves, name, time):
    """A vector at one time, inside the run."""
    t = waves["time"]
    if not t[0] <= time <= t[-1]:
        raise KakapoError(f"{time * 1e9:.2f} ns lies outside the run of {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns")
    return float(np.interp(time, t, waves[name]))


def inside(waves, start, end):
    t = waves["time"]
    return (t >= start) & (t <= end)


def integral(t, y, start, end):
    """Trapezoid of y over [start, end], with the ends interpolated."""
    chosen = (t > start) & (t < end)
    x = np.concatenate(([start], t[chosen], [end]))
    v = np.concatenate(([np.interp(start, t, y)], y[chosen], [np.interp(end, t, y)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(x)) / 2)


def last_fall(t, y, level, start, end):
    """Time of the last fall of y through level inside [start, end], or None."""
    chosen = np.flatnonzero((t >= start) & (t <= end))
    if len(chosen) < 2:
        return None
    x, v = t[chosen], y[chosen]
    falls = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    if not len(falls):
        return None
    k = falls[-1]
    return float(x[k] + (v[k] - level) * (x[k + 1] - x[k]) / (v[k] - v[k + 1]))


# ---------------------------------------------------------------- events
# one switch conducting over one window, its current positive from near to
# far whichever end holds the drain of each device


@dataclass(frozen=True)
class Event:
    switch: str                     # key of the size dict, or gate for M15 and M16
    name: str
    devices: tuple                  # (instance, size key) of each device, drains at near when sign is +1
    sign: int
    near: str
    far: str
    window: tuple                   # s, while on
    settle: tuple = None            # s, R_on and tau read here, else in the window
    load: str = None                # node whose charge over its swing is the load
    floating: str = None            # node left floating at turn-off
    kind: str = "settle"            # settle or series


def probes(event, switches):
    """The [id] vectors of every finger of every device of an event."""
    names = []
    for instance, key in event.devices:
        size = switches[key]
        for finger in range(size["fingers"]):
            name = instance if size["fingers"] == 1 else f"{instance}_{finger + 1}"
            names.append(f"@m.{name}.msky130_fd_pr__{size['kind']}[id]")
    return names


def current(waves, event, switches):
    return event.sign * sum(waves[name] for name in probes(event, switches))


def phase(cycle, index):
    start, end = packets.phases(MASTER)[index]
    return cycle * PERIOD + start, cycle * PERIOD + end


def events(decisions=DECISIONS, measured=MEASURED, swap=SWAP_CYCLE):
    """Every switch event of the whole-column run."""
    found = []
    for cycle in measured:
        one = decisions[cycle] == 1
        p1, p2, p3, p4 = (phase(cycle, index) for index in (1, 2, 3, 4))
        straight = cycle < swap
        found += [
            Event("precharge", f"C_REF from E2 in PHI1 of cycle {cycle}", (("xreference.xmpre", "precharge"),), -1,
                  "vdd", "xreference.store", p1, load="xreference.store", floating="xreference.store"),
            Event("precharge", f"C_REF from E1 in PHI3 of cycle {cycle}", (("xreference.xmpre", "precharge"),), -1,
                  "vdd", "xreference.store", p3, load="xreference.store", floating="xreference.store"),
            Event("precharge", f"C_LEFT in PHI2 of cycle {cycle}", (("xleft.xmpre", "precharge"),), -1,
                  "vdd", "xleft.store", p2, load="xleft.store", floating="xleft.store"),
            Event("source_reset", f"M14 source to VREF1 in PHI1 of cycle {cycle}",
                  (("xreference.xmsource", "source_reset"),), -1, "xreference.gate", "xreference.source", p1,
                  load="xreference.source", floating="xreference.source"),
            Event("source_reset", f"M14 source to VREF2 in PHI3 of cycle {cycle}",
                  (("xreference.xmsource", "source_reset"),), -1, "xreference.gate", "xreference.source", p3,
                  load="xreference.source", floating="xreference.source"),
            # the fine tap holds the gate through the transfer, after the
            # coarse switch of the same size has charged it in the load phase
            Event("gate", f"M15 through PHI2 of cycle {cycle}",
                  (("xreference.xm15n", "gate_n"), ("xreference.xm15p", "gate_p")), 1, "vref1", "xreference.gate",
                  p2, settle=p2, load="xreference.gate", floating="xreference.gate"),
            Event("gate", f"M16 through PHI4 of cycle {cycle}",
                  (("xreference.xm16n", "gate_n"), ("xreference.xm16p", "gate_p")), 1, "vref2", "xreference.gate",
                  p4, settle=p4, floating="xreference.gate"),
            Event("steer_n", f"drain to VCM in PHI1 of cycle {cycle}", (("xreference.xmdrain", "steer_n"),), -1,
                  "vcm", "xreference.drain", p1, load="xreference.drain", floating="xreference.drain"),
        ]
        image, reset = ("bucket_left", "bucket_right")
        left_plate, right_plate = ("xbuckets.plate_left", "xbuckets.plate_right") if straight else \
            ("xbuckets.plate_right", "xbuckets.plate_left")
        left_switch, right_switch = ("xbuckets.xmstraightl", "xbuckets.xmstraightr") if straight else \
            ("xbuckets.xmcrossl", "xbuckets.xmcrossr")
        if one:
            found += [
                Event("steer_n", f"drain to the image bucket in PHI2 of cycle {cycle}",
                      (("xreference.xmleft", "steer_n"),), 1, "xreference.drain", image, p2,
                      floating="xreference.drain", kind="series"),
                Event("steer_n", f"drain to the reset bucket in PHI4 of cycle {cycle}",
                      (("xreference.xmright", "steer_n"),), 1, "xreference.drain", reset, p4,
                      floating="xreference.drain", kind="series"),
                Event("exchange", f"image bucket, first reference packet, PHI2 of cycle {cycle}",
                      ((left_switch, "exchange"),), 1, image, left_plate, p2, kind="series"),
                Event("exchange", f"reset bucket, second reference packet, PHI4 of cycle {cycle}",
                      ((right_switch, "exchange"),), 1, reset, right_plate, p4, kind="series"),
            ]
        found += [
            Event("exchange", f"image bucket, image packet, PHI3 of cycle {cycle}", ((left_switch, "exchange"),), 1,
                  image, left_plate, p3, kind="series"),
            Event("exchange", f"reset bucket, reset packet, PHI3 of cycle {cycle}", ((right_switch, "exchange"),), 1,
                  reset, right_plate, p3, kind="series"),
        ]
    for cycle, value in enumerate(decisions):
        if value == 0 and cycle < min(measured):
            found += [Event("steer_n", f"drain to vss in PHI{index} of cycle {cycle}",
                            (("xreference.xmdump", "steer_n"),), 1, "xreference.drain", "vss", phase(cycle, index),
                            floating="xreference.drain", kind="series") for index in (2, 4)]
    return found


# ---------------------------------------------------------------- figures of an event


@dataclass
class Figures:
    event: Event
    peak: float                     # V, largest |near - far| while on
    residue: float                  # V, near - far at the end
    r_on: float                     # ohm, |V| / |I| where |V| falls through PROBE
    tau: float                      # s, from PROBE to PROBE / DECADE
    load: float                     # F, charge through the switch over the load node's swing
    swing: float                    # V, of the load node
    injection: float                # V, step of the floating node after turn-off
    charge: float = math.nan        # C, through the switch while on
    rise: float = math.nan          # V, largest near - far while on, the drain above its bucket


def measure(waves, event, switches):
    """The figures of one event, NaN and never zero where one cannot be read."""
    t = waves["time"]
    across = waves[f"v({event.near})"] - waves[f"v({event.far})"] if event.far != "vss" else waves[f"v({event.near})"]
    through = current(waves, event, switches)
    start, end = event.window
    settle = event.settle or event.window
    window = inside(waves, start, end)
    if np.count_nonzero(window) < 3:
        raise KakapoError(f"the run holds too few points in the window of {event.name}")
    magnitude = np.abs(across)
    peak = float(np.max(magnitude[window]))
    residue = float(np.interp(end, t, across))

    # R_on where the switch settles through the probe, and tau too except for
    # a series switch, whose packet tail sets no time constant of its own
    first = last_fall(t, magnitude, PROBE, *settle)
    r_on = tau = math.nan
    if first is not None:
        flowing = abs(float(np.interp(first, t, through)))
        if flowing > 0:
            r_on = PROBE / flowing
        second = last_fall(t, magnitude, PROBE / DECADE, first, settle[1])
        if second is not None and event.kind == "settle":
            tau = (second - first) / math.log(DECADE)

    # load from the node's swing over the window
    charge = integral(t, through, start, end)
    load, swing = math.nan, math.nan
    if event.load:
        swing = at(waves, f"v({event.load})", end) - at(waves, f"v({event.load})", start)
        if abs(swing) >= SWING:
            load = abs(charge / swing)
    injection = math.nan
    if event.floating:
        injection = at(waves, f"v({event.floating})", end + FLOAT_TIME) - at(waves, f"v({event.floating})", end)
    rise = float(np.max(across[window]))
    return Figures(event, peak, residue, r_on, tau, load, swing, injection, charge, rise)


def node_load(figures, node):
    """The load of a node from the event with its largest swing."""
    loads = [(abs(item.swing), item.load) for item in figures if item.event.load == node and math.isfinite(item.load)]
    if not loads:
        raise KakapoError(f"no event swings {node} by {SWING * 1e3:g} mV or more, so its load is unknown")
    return max(loads)[1]


def worst(values, key=lambda value: value):
    """The value with the largest key, NaN counting as worst of all."""
    if not values:
        raise KakapoError("no value to judge")
    return max(values, key=lambda value: math.inf if math.isnan(key(value)) else key(value))


# ---------------------------------------------------------------- controls and ports

# controls of the held copy, as in PHI1 with the drain reset open
HELD = {"reference_precharge": 1, "reference_precharge_b": 0, "reference_transfer": 0, "reference_transfer_b": 1,
        "first_coarse": 1, "first_coarse_b": 0, "first": 0, "first_b": 1, "second_coarse": 0,
        "second_coarse_b": 1, "second": 0, "second_b": 1, "to_image": 0, "to_reset": 0, "to_dump": 0,
        "drain_reset": 0}

# the coarse lines on the fine taps, as the column's own ladder gives them
REFERENCE_PORTS = ("reference_precharge reference_precharge_b reference_transfer reference_transfer_b first_coarse "
                   "first_coarse_b first first_b second_coarse second_coarse_b second second_b to_image to_reset "
                   "to_dump drain_reset {vref1} {vref2} {vref1} {vref2} {vcm} {image} {reset} vdd vss")


def steered(name, node, indexes, chosen):
    """High in the given phases of the chosen cycles only."""
    points = [(0.0, 0.0)]
    for cycle in chosen:
        for index in indexes:
            start, end = phase(cycle, index)
            points += [(start, 0.0), (start + EDGE, VDD), (end, VDD), (end + EDGE, 0.0)]
    text = " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def controls(cycles, decisions, swap=SWAP_CYCLE):
    """PWL sources of every phase, the steering of the decisions and the half switch."""
    phi = packets.phases(MASTER)
    pulse, complement = packets.pulse, packets.complement
    ones = [index for index, value in enumerate(decisions) if value]
    zeros = [index for index, value in enumerate(decisions) if not value]
    lines = [complement("Vprecharge", "precharge_b", [phi[2]], cycles, period=PERIOD),
             pulse("Vtransfer", "transfer", [phi[3]], cycles, period=PERIOD),
             complement("Vtransferb", "transfer_b", [phi[3]], cycles, period=PERIOD),
             pulse("Vrefpre", "reference_precharge", [phi[1], phi[3]], cycles, period=PERIOD),
             complement("Vrefpreb", "reference_precharge_b", [phi[1], phi[3]], cycles, period=PERIOD),
             pulse("Vreftr", "reference_transfer", [phi[2], phi[4]], cycles, period=PERIOD),
             complement("Vreftrb", "reference_transfer_b", [phi[2], phi[4]], cycles, period=PERIOD),
             *packets.gate_drive(phi, cycles, PERIOD),
             steered("Vtoimage", "to_image", [2], ones), steered("Vtoreset", "to_reset", [4], ones),
             steered("Vtodump", "to_dump", [2, 4], zeros),
             pulse("Vdrain", "drain_reset", [phi[1]], cycles, period=PERIOD)]
    if swap is not None:
        boundary = swap * PERIOD
        lines += [f"Vstraight straight 0 pwl(0 {VDD:g} {(boundary - SWAP_GAP) * 1e9:.3f}n {VDD:g} "
                  f"{(boundary - SWAP_GAP + EDGE) * 1e9:.3f}n 0)",
                  f"Vcross cross 0 pwl(0 0 {(boundary + SWAP_GAP) * 1e9:.3f}n 0 "
                  f"{(boundary + SWAP_GAP + EDGE) * 1e9:.3f}n {VDD:g})"]
    return lines


# ---------------------------------------------------------------- series bench
# each candidate in a copy of the reference path whose buckets, taps and
# drain level are ideal, so two widths differ only by the switch


@dataclass(frozen=True)
class Copy:
    label: str
    switch: str                     # steer_n or exchange
    width: float
    switches: dict


def series_lines(copies, paths_of):
    """Deck lines and files of the copies, their taps buffered from one unloaded ladder of their own."""
    files, lines = {}, []
    for copy in copies:
        files[f"paths_{copy.label}.spice"] = renamed(paths_of(copy.switches), copy.label)
        lines.append(f".include paths_{copy.label}.spice")
        if copy.switch == "exchange":
            # the plates are held, so one unit a plate stands for the bucket
            files[f"buckets_{copy.label}.spice"] = renamed(buckets_netlist(1, copy.switches), copy.label)
            lines.append(f".include buckets_{copy.label}.spice")
    taps = {"vref1": "svref1", "vref2": "svref2", "vcm": "svcm"}
    held = " ".join(("on" if HELD[port] else "off") if port in HELD else port
                    for port in REFERENCE_PORTS.format(image="svcm", reset="svcm", **taps).split())
    lines += ["", f"Von on 0 {VDD:g}", "Voff off 0 0",
              f"xsladder svref1_dc svref2_dc svcm_high_dc svcm_dc svcm_low_dc vdd vss ladder_{copies[0].label}",
              "Esvref1 svref1 0 svref1_dc 0 1", "Esvref2 svref2 0 svref2_dc 0 1", "Esvcm svcm 0 svcm_dc 0 1"]
    for copy in copies:
        label = copy.label
        if copy.switch == "steer_n":
            lines += [f"xr_{label} {REFERENCE_PORTS.format(image='svcm', reset='svcm', **taps)} "
                      f"reference_packet_{label}",
                      f"Cs_{label} xr_{label}.source 0 {SOURCE_WIRE:g}", f"Cd_{label} xr_{label}.drain 0 {DRAIN_WIRE:g}",

                      # every switch held as in PHI1 with the drain reset open
                      f"xc_{label} {held} reference_packet_{label}",
                      f"Cc_{label} xc_{label}.drain 0 {DRAIN_WIRE:g}",
                      f"Vramp_{label} xc_{label}.drain 0 pwl(0 0 {RAMP[0] * 1e9:g}n 0 {RAMP[1] * 1e9:g}n "
                      f"{RAMP_TOP:g})"]
        else:
            ports = REFERENCE_PORTS.format(image=f"left_{label}", reset=f"right_{label}", **taps)
            lines += [f"xr_{label} {ports} reference_packet_{label}",
                      f"Cs_{label} xr_{label}.source 0 {SOURCE_WIRE:g}", f"Cd_{label} xr_{label}.drain 0 {DRAIN_WIRE:g}",
                      f"xl_{label} precharge_b transfer transfer_b image_in left_{label} vdd vss signal_packet_{label}",
                      f"xg_{label} precharge_b transfer transfer_b reset_in right_{label} vdd vss signal_packet_{label}",
                      f"xb_{label} left_{label} right_{label} on off off svcm svcm vss buckets_{label}",
                      f"Epl_{label} xb_{label}.plate_left 0 svcm_dc 0 1",
                      f"Epr_{label} xb_{label}.plate_right 0 svcm_dc 0 1"]
    return lines, files


def series_vectors(copies):
    vectors = ["v(svref1)", "v(svref2)"]
    for copy in copies:
        vectors.append(f"v(xr_{copy.label}.store)")
        if copy.switch == "exchange":
            vectors.append(f"v(xl_{copy.label}.store)")
        else:
            vectors.append(f"i(vramp_{copy.label})")
    return vectors


def drain_capacitances(waves, copies):
    """{width: F} of M14's drain with every switch open, from the charge of the ramp."""
    t = waves["time"]
    found = {}
    for copy in copies:
        if copy.switch == "steer_n":
            charge = -integral(t, waves[f"i(vramp_{copy.label})"], 0.0, RAMP_END)
            found[copy.width] = charge / RAMP_TOP
    return found


def series_figures(waves, copies, reference, packet):
    """{label: (K, first packet, second packet, signal packet)} in C, from the store end voltages."""
    cycle = SERIES_CYCLE
    ends = {index: phase(cycle, index)[1] for index in (2, 3, 4)}
    found = {}
    for copy in copies:
        first = at(waves, f"v(xr_{copy.label}.store)", ends[2])
        second = at(waves, f"v(xr_{copy.label}.store)", ends[4])
        signal = math.nan
        if copy.switch == "exchange":
            signal = packet * (VDD - at(waves, f"v(xl_{copy.label}.store)", ends[3]))
        found[copy.label] = (reference * (first - second), reference * (VDD - first), reference * (VDD - second),
                             signal)
    return found


def series_results(waves, copies, paths, kit, corner):
    """Packets of every copy with the step of their taps, and the drain capacitance of each drain switch."""
    unit = mim_unit(kit, corner)
    reference = count_units(paths, "reference_packet", "XCREF") * unit
    packet = count_units(paths, "signal_packet", "XCPACKET") * unit
    found = series_figures(waves, copies, reference, packet)
    found["dvref"] = float(np.mean(waves["v(svref1)"] - waves["v(svref2)"]))
    return found, drain_capacitances(waves, copies)


# ---------------------------------------------------------------- whole-column run


def column_vectors(switches):
    nodes = ["vdd", "vref1", "vref2", "vcm", "bucket_left", "bucket_right", "xleft.store", "xreference.store",
             "xreference.source", "xreference.gate", "xreference.drain", "xbuckets.plate_left",
             "xbuckets.plate_right"]
    vectors = [f"v({node})" for node in nodes]
    for event in events():
        vectors += [name for name in probes(event, switches) if name not in vectors]
    return vectors


def column_deck(kit, corner, switches, copies=(), paths_of=None):
    """Whole cycles of the paths, the ladder and the bucket block, the half switch after cycle 3, and the copies."""
    cycles = len(DECISIONS)
    vectors = column_vectors(switches)
    stop = cycles * PERIOD
    copy_lines, files = series_lines(copies, paths_of) if copies else ([], {})
    if copies:
        vectors += series_vectors(copies)
    taps = {"vref1": "vref1", "vref2": "vref2", "vcm": "vcm"}
    lines = [f"* switches over whole cycles at {corner}", *models(kit, corner), OPTIONS,
             ".include paths.spice", ".include buckets.spice", "",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0",
             f"Vimage image_in 0 {IMAGE_GATE:g}", f"Vreset reset_in 0 {RESET_GATE:g}",
             *controls(cycles, DECISIONS), "Vbucketreset bucket_reset 0 0",
             "xladder vref1 vref2 vcm_high vcm vcm_low vdd vss ladder",
             "xleft precharge_b transfer transfer_b image_in bucket_left vdd vss signal_packet",
             "xright precharge_b transfer transfer_b reset_in bucket_right vdd vss signal_packet",
             f"xreference {REFERENCE_PORTS.format(image='bucket_left', reset='bucket_right', **taps)} "
             "reference_packet",
             "xbuckets bucket_left bucket_right straight cross bucket_reset vcm_high vcm_low vss buckets",

             # wiring of M14's nodes that layout adds (third review, T1 and T3)
             f"Csource xreference.source 0 {SOURCE_WIRE:g}", f"Cdrain xreference.drain 0 {DRAIN_WIRE:g}",
             f".ic v(xbuckets.plate_left)={START:g} v(xbuckets.plate_right)={START:g} "
             f"v(bucket_left)={START:g} v(bucket_right)={START:g}",
             *copy_lines,
             ".save " + " ".join(vectors), "", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP * 1e9:g}n {stop * 1e9:g}n", "wrdata waves.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), files, vectors, stop


def column_run(kit, corner, switches, paths_of, units, folder, copies=()):
    """Figures of every event and the waves, with the packets and drain capacitances of any copies."""
    paths = paths_of(switches)
    deck, files, vectors, stop = column_deck(kit, corner, switches, copies, paths_of)
    run(deck, folder, "column", {".spiceinit": packets.SPICEINIT, "paths.spice": paths,
                                 "buckets.spice": buckets_netlist(units, switches), **files})
    waves = read_waves(Path(folder) / "waves.txt", vectors, stop)
    figures = [measure(waves, event, switches) for event in events()]
    series = series_results(waves, copies, paths, kit, corner) if copies else None
    return figures, waves, series


def swap_figures(waves):
    """Change of each plate across the half switch, in V, and the reference step of the last straight cycle."""
    before = SWAP_CYCLE * PERIOD - SWAP_GAP - 0.5e-9
    after = phase(SWAP_CYCLE, 1)[1]
    cycle = SWAP_CYCLE - 1
    first = at(waves, "v(xreference.store)", phase(cycle, 2)[1])
    second = at(waves, "v(xreference.store)", phase(cycle, 4)[1])
    return ({side: at(waves, f"v(xbuckets.plate_{side})", after) - at(waves, f"v(xbuckets.plate_{side})", before)
             for side in ("left", "right")}, first - second)


# ---------------------------------------------------------------- reset run


def reset_deck(kit, corner, candidates, ladder_paths, units, stop):
    """Each reset candidate with its own ladder and bucket block, plates from RESET_START.

    The reset opens RESET_TAIL before the end, so the plates show its injection.
    """
    opening = stop - RESET_TAIL
    lines = [f"* bucket reset at {corner}", *models(kit, corner), OPTIONS, ".include ladder.spice"]
    files = {"ladder.spice": ladder_paths}
    for label, switches in candidates:
        files[f"buckets_{label}.spice"] = renamed(buckets_netlist(units, switches), label)
        lines.append(f".include buckets_{label}.spice")
    lines += ["", f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0", f"Vstraight straight 0 {VDD:g}", "Vcross cross 0 0",
              f"Vreset reset 0 pwl(0 0 {RESET_EDGE * 1e9:g}n 0 {(RESET_EDGE + EDGE) * 1e9:g}n {VDD:g} "
              f"{opening * 1e9:.3f}n {VDD:g} {(opening + EDGE) * 1e9:.3f}n 0)"]
    vectors, conditions = [], []
    for label, switches in candidates:
        lines += [f"xladder_{label} vref1_{label} vref2_{label} high_{label} vcm_{label} low_{label} vdd vss ladder",
                  f"xbuckets_{label} left_{label} right_{label} straight cross reset high_{label} low_{label} vss "
                  f"buckets_{label}"]
        conditions += [f"v(xbuckets_{label}.plate_left)={RESET_START[0]:g}",
                       f"v(xbuckets_{label}.plate_right)={RESET_START[1]:g}",
                       f"v(left_{label})={RESET_START[0]:g}", f"v(right_{label})={RESET_START[1]:g}"]
        vectors += reset_vectors(label, switches)
    lines += [".ic " + " ".join(conditions), ".save " + " ".join(vectors), "", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran 1n {stop * 1e9:.0f}n 0 {RESET_STEP * 1e9:g}n",
              "wrdata waves.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), files, vectors


def reset_event(label, side):
    return Event("reset", f"plate_{'left' if side == 'l' else 'right'} of {label}",
                 ((f"xbuckets_{label}.xmreset{side}", "reset"),), -1, "", "", (0.0, 0.0))


def reset_vectors(label, switches):
    vectors = [f"v(xbuckets_{label}.plate_left)", f"v(xbuckets_{label}.plate_right)", f"v(high_{label})",
               f"v(low_{label})"]
    for side in ("l", "r"):
        vectors += probes(reset_event(label, side), switches)
    return vectors


def only_ladder(paths):
    match = re.search(r"^\.subckt\s+ladder\b.*?^\.ends[^\n]*\n?", paths, re.M | re.S)
    if not match:
        raise KakapoError("the paths netlist holds no ladder subcircuit")
    return match[0]


@dataclass
class ResetFigures:
    label: str
    r_on: float                     # ohm, the larger of the two switches
    settle: float                   # s, after the edge, both plates within RESET_ERROR of their taps
    periods: int                    # master periods
    load: float                     # F, charge into plate_left over its swing
    taps: tuple                     # V, unloaded vcm_high and vcm_low
    injection: tuple                # V, step of each plate as the reset opens
    peak: float                     # V, largest voltage across a reset switch


def reset_figures(waves, label, switches, stop):
    t = waves["time"]
    opening = stop - RESET_TAIL
    left, right = waves[f"v(xbuckets_{label}.plate_left)"], waves[f"v(xbuckets_{label}.plate_right)"]
    high, low = float(waves[f"v(high_{label})"][0]), float(waves[f"v(low_{label})"][0])
    error = np.maximum(np.abs(left - high), np.abs(right - low))
    closing = opening - EDGE
    if np.interp(closing, t, error) > RESET_ERROR:
        raise KakapoError(f"the reset {label} leaves the plates {np.interp(closing, t, error) * 1e3:.3f} mV from "
                          f"their taps after {closing * 1e6:.1f} us, beyond {RESET_ERROR * 1e3:g} mV")
    settle = last_fall(t, error, RESET_ERROR, 0.0, closing)
    settle = (settle if settle is not None else RESET_EDGE) - RESET_EDGE
    resistances, peaks = [], []
    for side, plate, tap in (("l", left, waves[f"v(high_{label})"]), ("r", right, waves[f"v(low_{label})"])):
        flowing = float(np.interp(RESET_EDGE + RESET_PROBE, t, current(waves, reset_event(label, side), switches)))
        across = float(np.interp(RESET_EDGE + RESET_PROBE, t, tap - plate))
        if flowing == 0:
            raise KakapoError(f"the reset switch of {label} carries no current {RESET_PROBE * 1e9:g} ns in")
        resistances.append(abs(across / flowing))
        peaks.append(float(np.max(np.abs(tap - plate)[t <= closing])))
    charge = integral(t, current(waves, reset_event(label, "l"), switches), RESET_EDGE, closing)
    load = abs(charge / (np.interp(closing, t, left) - left[0]))
    injection = tuple(float(np.interp(opening + RESET_TAIL / 2, t, plate) - np.interp(opening, t, plate))
                      for plate in (left, right))
    return ResetFigures(label, max(resistances), settle, math.ceil(settle / MASTER - 1e-9), load, (high, low),
                        injection, max(peaks))


def reset_by_hand(resistance, plate, taps, decoupling=0.0, r_on=0.0, start=RESET_START, error=RESET_ERROR):
    """Settling of both plates through the tap's Thevenin resistance, in us.

    The preload taps lie a few hundred ohm apart, so both plates settle their
    common mode through one Thevenin resistance with the three tap capacitors,
    and their difference much faster; alone takes one plate on its tap, R C.
    """
    common = abs((start[0] + start[1]) / 2 - (taps[0] + taps[1]) / 2)
    if common <= error:
        raise KakapoError(f"plates that start {common * 1e3:.3g} mV from their taps' midpoint give the reset "
                          f"no settling to time against {error * 1e3:g} mV")
    tau_common = (resistance + r_on / 2) * (2 * plate + decoupling)
    coupled = tau_common * math.log(common / error)
    alone = (resistance + r_on) * plate * math.log(max(abs(start[0] - taps[0]), abs(start[1] - taps[1])) / error)
    return {"thevenin_kohm": resistance / 1e3, "tau_common_us": tau_common * 1e6, "coupled_us": coupled * 1e6,
            "alone_us": alone * 1e6, "tau_alone_us": (resistance + r_on) * plate * 1e6}


def reset_run(kit, corner, candidates, paths, units, folder):
    """Reset figures of each candidate, and the hand figures of the drawn ladder at the corner."""
    sheet = corner_parameter(kit, corner, "res", "sw_sky130_fd_pr__res_xhigh_po_rs")
    head = corner_parameter(kit, corner, "res", "sw_poly_head_res")
    taps, resistances = ladder_by_hand(paths, sheet, head)
    thevenin = (resistances["vcm_high"] + resistances["vcm_low"]) / 2
    unit = mim_unit(kit, corner)
    plate = units * unit
    decoupling = sum(count_units(paths, "ladder", f"XCTAP{name.upper()}") for name in ("vcm_high", "vcm", "vcm_low"))
    hand = reset_by_hand(thevenin, plate, (taps["vcm_high"], taps["vcm_low"]), decoupling * unit)
    stop = math.ceil((max(RESET_LEAST, RESET_MARGIN * hand["coupled_us"] * 1e-6) + RESET_TAIL) * 1e9) * 1e-9
    deck, files, vectors = reset_deck(kit, corner, candidates, only_ladder(paths), units, stop)
    run(deck, folder, "reset", {".spiceinit": packets.SPICEINIT, **files}, minutes=20)
    waves = read_waves(Path(folder) / "waves.txt", vectors, stop)
    found = {label: reset_figures(waves, label, switches, stop) for label, switches in candidates}
    hand |= {"plate_pf": plate * 1e12, "sheet_ohm": sheet, "head": head, "vcm_high": taps["vcm_high"],
             "vcm_low": taps["vcm_low"]}
    return found, hand


# ---------------------------------------------------------------- junctions by hand
# each switch's diffusion on the node that matters, from the lut's tables at
# the node's voltage with the gate off, without gate overlap, which the
# tables leave out

JUNCTION_NODES = {
    "precharge":    ("C_REF store", 1.8),
    "source_reset": ("M14 source", 0.95),
    "gate":         ("M14 gate", 0.95),
    "steer_n":      ("M14 drain, four switches", 0.22),
    "exchange":     ("each bucket node, two switches", 0.22),
    "reset":        ("each plate", 0.22),
}
JUNCTION_COUNT = {"precharge": 1, "source_reset": 1, "gate": 2, "steer_n": 4, "exchange": 2, "reset": 1}


def junction(tables, kind, width_um, node_voltage):
    """Drain junction of a switch of that width, off, its drain at node_voltage.

    An nfet's body is vss and a pfet's well vdd, so the reverse bias is the
    node voltage or its distance below vdd.
    """
    table = tables[kind]
    vds = 0.05
    bias = VDD - node_voltage if kind.startswith("pfet") else node_voltage
    vsb = min(max(bias - vds, 0.0), table.vsb[-1])
    return float(table.look("cbd_w", LENGTH, vds, vsb, vgs=0.0)) * width_um


def load_tables(lut, kit, corner):
    process, temperature, _ = CORNERS[corner]
    tables = {}
    for kind in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"):
        tables[kind] = Table.load(Path(lut) / f"{kind}_{process}.npz", kit.name, kind, process, temperature)
    return tables


def junctions(tables, widths):
    """{switch: F} added on its node by all of its devices there."""
    found = {}
    for switch, value in widths.items():
        _, voltage = JUNCTION_NODES[switch]
        per = sum(junction(tables, kind, value, voltage) for kind in KINDS[switch])
        found[switch] = per * JUNCTION_COUNT[switch]
    return found


def drain_by_hand(tables, steer_width, reference_fingers, node_voltage=0.11):
    """M14's drain node: its own junction, the four switches and the wiring, in F."""
    lvt = tables["pfet_01v8_lvt"]
    vds = min(max(0.95 - node_voltage, lvt.vds[0]), lvt.vds[-1])

    # the pfet's drain sits below its source and well, the gate near VREF
    own = reference_fingers * design.FINGER_W * float(lvt.look("cbd_w", design.TRANSFER_L, vds, 0.0, vgs=0.0))
    return own + 4 * junction(tables, "nfet_01v8", steer_width, node_voltage) + DRAIN_WIRE


def agreement(name, measured, hand, limit):
    """Relative difference of a figure against its second computation, refused past limit."""
    if not (math.isfinite(measured) and math.isfinite(hand)) or hand == 0 or measured * hand <= 0:
        raise KakapoError(f"{name}: no comparable values ({measured!r} against {hand!r})")
    difference = measured / hand - 1
    if abs(difference) > limit:
        raise KakapoError(f"{name}: {measured:.4g} against {hand:.4g} by hand, {difference:+.0%}, past {limit:.0%}")
    return difference


# ---------------------------------------------------------------- judgements
# every criterion as a value against its limit, in the unit named

NODES = {
    "precharge":    "xreference.store",
    "source_reset": "xreference.source",
    "gate":         "xreference.gate",
    "steer_n":      "xreference.drain",
}


@dataclass
class Judgement:
    switch: str
    figure: str
    value: float
    limit: float
    unit: str
    worst: str                      # the event or copy that set the value

    @property
    def met(self):
        return math.isfinite(self.value) and self.value <= self.limit


def residue_charges(figures, switch, load=None):
    """(charge in LSB, event name) of every event of the switch: |residue| times its node's load, or load."""
    found = []
    for item in figures:
        if item.event.switch != switch or item.event.kind != "settle":
            continue
        node = load if load is not None else node_load(figures, item.event.load or item.event.floating)
        found.append((abs(item.residue) * node / LSB_CHARGE, item.event.name))
    if not found:
        raise KakapoError(f"the run holds no settling event of {switch}")
    return found


def step_voltage(waves, cycles=MEASURED):
    """dVREF at the transfer ends: VREF1 as the first ends less VREF2 as the second ends, mean over cycles."""
    return float(np.mean([at(waves, "v(vref1)", phase(cycle, 2)[1]) - at(waves, "v(vref2)", phase(cycle, 4)[1])
                          for cycle in cycles]))


def judge(switch, figures=None, waves=None, changes=None, reset=None, thevenin=None, width_um=None, drain=None):
    """The criterion of one switch from the runs that bear on it."""
    if switch in ("precharge", "source_reset"):
        value, name = worst(residue_charges(figures, switch), key=lambda item: item[0])
        return Judgement(switch, "residue charge at the end of the phase", value, RESIDUE_SHARE, "LSB", name)
    if switch == "gate":
        dvref = step_voltage(waves)
        value, name = worst([(abs(item.residue) / dvref, item.event.name) for item in figures
                             if item.event.switch == "gate"], key=lambda item: item[0])
        return Judgement(switch, "gate against its tap at the end of the transfer", value, GATE_SHARE, "of dVREF",
                         name)
    if switch == "steer_n":
        if not drain or width_um not in drain:
            raise KakapoError(f"no drain capacitance for the drain switches of {width_um!r} um")
        charge, name = worst(residue_charges(figures, switch, drain[width_um]), key=lambda item: item[0])
        change = series_value(changes, width_um, "steer_n")
        if change[0] >= charge:
            return Judgement(switch, "K against twice the width", *change)
        return Judgement(switch, "drain residue charge at the end of PHI1", charge, RESIDUE_SHARE, "LSB", name)
    if switch == "exchange":
        return Judgement(switch, "K or the image packet against twice the width",
                         *series_value(changes, width_um, "exchange"))
    if switch == "reset":
        if not thevenin or thevenin <= 0:
            raise KakapoError("the reset cannot be judged without the ladder's Thevenin resistance")
        return Judgement(switch, "R_on against the tap's Thevenin resistance", reset.r_on / thevenin, RESET_SHARE,
                         "of R_th", reset.label)
    raise KakapoError(f"unknown switch {switch!r}")


def series_value(changes, width_um, switch):
    """(value in LSB, limit, unit, copy) of the larger change of a series switch against twice its width."""
    if changes is None or width_um not in changes:
        raise KakapoError(f"the series bench holds no {switch} of {width_um!r} um against twice its width")
    step, signal = changes[width_um]
    values = [(abs(step) / LSB_CHARGE, "K")]
    if math.isfinite(signal):
        values.append((abs(signal) / LSB_CHARGE, "image packet"))
    elif switch == "exchange":
        raise KakapoError(f"the series bench gives no image packet through the exchange of {width_um:g} um")
    value, name = worst(values, key=lambda item: item[0])
    return value, RESIDUE_SHARE, "LSB", f"{name}, {width_um:g} um against {2 * width_um:g} um"


def choose(judgements):
    """Index of the smallest candidate that meets its criterion and True, else of the least value and False."""
    if not judgements:
        raise KakapoError("no candidate was judged")
    for index, judgement in enumerate(judgements):
        if judgement.met:
            return index, True
    values = [judgement.value if math.isfinite(judgement.value) else math.inf for judgement in judgements]
    return values.index(min(values)), False


# ---------------------------------------------------------------- sizing


def pair(widths, base=None):
    """Copies of the paths with each series switch at its width and at twice it, the rest at widths."""
    return [Copy(f"{switch}_{factor}x", switch, widths[switch] * factor,
                 switch_set(widths | {switch: widths[switch] * factor}, base))
            for switch in ("steer_n", "exchange") for factor in (1, 2)]


def changes_of(found, widths):
    """{switch: {width: (change of K, change of the image packet)}} of a pair of copies."""
    return {switch: {widths[switch]: (found[f"{switch}_1x"][0] - found[f"{switch}_2x"][0],
                                      found[f"{switch}_1x"][3] - found[f"{switch}_2x"][3])}
            for switch in ("steer_n", "exchange")}


def restricted(widths):
    """Candidates of one width for each switch, each of them among the search's."""
    if set(widths) != set(CANDIDATES):
        raise KakapoError(f"--switch-widths must give a width for each of {', '.join(CANDIDATES)}, "
                          f"not {', '.join(widths) or 'none'}")
    for key, value in widths.items():
        if value not in CANDIDATES[key]:
            raise KakapoError(f"the {key} switch of {value:g} um is not one of the search's "
                              f"{', '.join(f'{width:g}' for width in CANDIDATES[key])} um")
    return {key: (widths[key],) for key in CANDIDATES}


def size(kit, folder, render, bucket_units, lut, jobs=2, base=None, choices=CANDIDATES):
    """Switch sizes for settling at ss_hot and a record of figures at every corner.

    render(switches) gives the column_paths netlist for a size dict; base,
    where given, holds part 1's transfer gates, which these sizes leave;
    choices holds the widths to try, as many of each.
    """
    counts = {len(values) for values in choices.values()}
    if set(choices) != set(CANDIDATES) or len(counts) != 1 or counts == {0}:
        raise KakapoError(f"the switch candidates must give as many widths for each of {', '.join(CANDIDATES)}")
    folder = Path(folder)
    tables = {corner: load_tables(lut, kit, corner) for corner in CORNERS}
    widths_at = [{key: values[index] for key, values in choices.items()} for index in range(counts.pop())]
    resets = [(f"w{value:g}".replace(".", "p"), switch_set(widths_at[index], base))
              for index, value in enumerate(choices["reset"])]

    # candidates at ss_hot: a run a level with its series pair, and every reset side by side
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        levels = {index: pool.submit(column_run, kit, SIZING, switch_set(widths, base), render, bucket_units,
                                     folder / SIZING / f"level_{index}", pair(widths, base))
                  for index, widths in enumerate(widths_at)}
        reset = pool.submit(reset_run, kit, SIZING, resets, render(switch_set(widths_at[0], base)), bucket_units,
                            folder / SIZING / "reset")
        levels = {index: future.result() for index, future in levels.items()}
        reset, reset_hand = reset.result()
    thevenin = reset_hand["thevenin_kohm"] * 1e3
    candidates, chosen, misses = {}, {}, []
    for switch, values in choices.items():
        judged = []
        for index, value in enumerate(values):
            figures, waves, (found, drains) = levels[index]
            judged.append(judge(switch, figures, waves, changes_of(found, widths_at[index]).get(switch),
                                reset.get(resets[index][0]), thevenin, value, drains))
        index, met = (0, judged[0].met) if switch in NARROWEST else choose(judged)
        chosen[switch] = values[index]
        candidates[switch] = [{"width_um": value, "value": judgement.value, "limit": judgement.limit,
                               "unit": judgement.unit, "met": judgement.met, "worst": judgement.worst}
                              for value, judgement in zip(values, judged)]
        if not met:
            misses.append(switch)
    sizes = switch_set(chosen, base)

    # the chosen sizes at every corner, the reset of ss_hot taken from its candidates
    picked = resets[choices["reset"].index(chosen["reset"])][0]
    paths = render(sizes)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        columns = {corner: pool.submit(column_run, kit, corner, sizes, render, bucket_units, folder / corner / "column",
                                       pair(chosen, base)) for corner in CORNERS}
        others = {corner: pool.submit(reset_run, kit, corner, [(picked, sizes)], paths, bucket_units,
                                      folder / corner / "reset") for corner in CORNERS if corner != SIZING}
        columns = {corner: future.result() for corner, future in columns.items()}
        others = {corner: future.result() for corner, future in others.items()}
    others[SIZING] = (reset, reset_hand)
    record = {"chosen_um": chosen, "sizes": sizes, "candidates": candidates, "misses_at_sizing": misses,
              "corners": {}, "checks": [], "limits": []}
    for corner in CORNERS:
        figures, waves, (found, drains) = columns[corner]
        resets_found, hand = others[corner]
        changes = changes_of(found, chosen)
        record["corners"][corner] = corner_figures(corner, figures, waves, changes, resets_found[picked], hand,
                                                   tables[corner], chosen, bucket_units, kit, paths, drains)
        for switch in CANDIDATES:
            judgement = judge(switch, figures, waves, changes.get(switch), resets_found[picked],
                              hand["thevenin_kohm"] * 1e3, chosen[switch], drains)
            record["limits"].append({"corner": corner, "switch": switch, "figure": judgement.figure,
                                     "value": judgement.value, "limit": judgement.limit, "unit": judgement.unit,
                                     "met": judgement.met, "worst": judgement.worst})

        # second computations, each refused past its limit
        record["checks"] += checks(corner, figures, waves, found, resets_found[picked], hand, tables[corner],
                                   chosen, paths, kit, drains[chosen["steer_n"]])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(serial(record), indent=1) + "\n")
    (folder / "table.txt").write_text(table(record) + "\n")
    failures = [row["failure"] for row in record["checks"] if row["failure"]]
    if failures:
        raise KakapoError("; ".join(failures) + f"; the record is in {folder / 'record.json'}")
    return sizes, record


def count_fingers(text, subcircuit, stem):
    """Fingers of a device drawn as stem, or as stem_N where it has several."""
    return count_units(text, subcircuit, stem, single=True)


def checks(corner, figures, waves, found, reset, hand, tables, chosen, paths, kit, drain):
    """Each kind of figure of the run against a hand computation or another run."""
    found_checks = []

    # reset against the hand ladder, both plates on one Thevenin source
    found_checks.append(("reset settling against the hand ladder", reset.settle, hand["coupled_us"] * 1e-6,
                         RESET_AGREEMENT))

    # drain node against its junctions from the lut
    fingers = count_fingers(paths, "reference_packet", "XM14")
    found_checks.append(("M14 drain node against its junctions by hand", drain,
                         drain_by_hand(tables, chosen["steer_n"], fingers), DRAIN_AGREEMENT))

    # K a volt of step: the series copy on ideal taps against the whole cycles on the drawn ladder
    _, straight = swap_figures(waves)
    reference = count_units(paths, "reference_packet", "XCREF") * mim_unit(kit, corner)
    found_checks.append(("K / dVREF of the series bench against the whole cycles",
                         found["steer_n_1x"][0] / found["dvref"], straight * reference / step_voltage(waves),
                         STEP_AGREEMENT))
    result = []
    for name, measured, hand_value, limit in found_checks:
        try:
            difference, failure = agreement(f"{name} at {corner}", measured, hand_value, limit), None
        except KakapoError as error:
            difference, failure = (measured / hand_value - 1 if hand_value else math.nan), str(error)
        result.append({"corner": corner, "check": name, "measured": measured, "hand": hand_value,
                       "difference": difference, "limit": limit, "failure": failure})
    return result


# ---------------------------------------------------------------- record


def finite(values):
    return [value for value in values if math.isfinite(value)]


def reset_row(reset, hand, step):
    """The reset's figures of one corner; its residue is the settling target, not a measurement."""
    injection = max(reset.injection, key=abs) * reset.load
    return {
        "r_on_kohm":      reset.r_on / 1e3,
        "load_ff":        reset.load * 1e15,
        "phase_ns":       reset.periods * MASTER * 1e9,
        "tau_ns":         hand["tau_common_us"] * 1e3,
        "residue_uv":     RESET_ERROR * 1e6,
        "peak_mv":        reset.peak * 1e3,
        "rise_mv":        math.nan,
        "injection_fc":   injection * 1e15,
        "settle_us":      reset.settle * 1e6,
        "periods":        reset.periods,
        "share":          reset.r_on / (hand["thevenin_kohm"] * 1e3),
        "hand":           hand,
        "injection_k":    (reset.injection[0] - reset.injection[1]) * reset.load / step}


def corner_figures(corner, figures, waves, changes, reset, hand, tables, chosen, units, kit, paths, drains):
    """Per switch: R_on, load, phase, tau, residue, peak, injection and junction of one corner."""
    junction = junctions(tables, chosen)
    reference = count_units(paths, "reference_packet", "XCREF") * mim_unit(kit, corner)
    swap, _ = swap_figures(waves)
    step = reference * step_voltage(waves)
    found = {}
    for switch in CANDIDATES:
        if switch == "reset":
            found[switch] = reset_row(reset, hand, step) | {"junction_ff": junction[switch] * 1e15}
            continue
        mine = [item for item in figures if item.event.switch == switch]
        if not mine:
            raise KakapoError(f"the run at {corner} holds no event of {switch}")
        drain = drains[chosen["steer_n"]]
        load = {"exchange": reset.load, "steer_n": drain}.get(switch) or node_load(figures, NODES[switch])
        resistances = finite([item.r_on for item in mine])
        r_on = max(resistances) if resistances else math.nan
        # the crossings resolve tau only to the run's step, so R_on times the load stands for it
        taus = finite([item.tau for item in mine])
        crossing = max(taus) if taus else math.nan
        tau = r_on * load if switch != "exchange" else math.nan
        kept = worst(mine, key=lambda item: abs(item.residue))
        floating = [item for item in mine if item.event.floating]
        if floating:
            stepped = worst(floating, key=lambda item: abs(item.injection))
            injection = stepped.injection * (drain if switch == "steer_n" else node_load(figures, stepped.event.floating))
        else:
            injection = max(swap.values(), key=abs) * reset.load
        found[switch] = {
            "r_on_kohm":      r_on / 1e3,
            "load_ff":        load * 1e15,
            "phase_ns":       (kept.event.window[1] - kept.event.window[0]) * 1e9,
            "tau_ns":         tau * 1e9,
            "tau_crossing_ns": crossing * 1e9,
            "residue_uv":     kept.residue * 1e6,
            "peak_mv":        max(item.peak for item in mine) * 1e3,
            "rise_mv":        max(item.rise for item in mine) * 1e3,
            "injection_fc":   injection * 1e15,
            "junction_ff":    junction[switch] * 1e15,
            "junction_node":  JUNCTION_NODES[switch][0],
            "worst":          kept.event.name}
        if switch in changes:
            change_step, change_signal = changes[switch][chosen[switch]]
            found[switch]["change_k_ac"] = change_step * 1e18
            found[switch]["change_image_ac"] = change_signal * 1e18
        if switch == "steer_n":
            found[switch]["residues_uv"] = {item.event.name: item.residue * 1e6 for item in mine
                                            if item.event.kind == "series"}
            found[switch]["peaks_mv"] = {item.event.name: item.peak * 1e3 for item in mine
                                         if item.event.kind == "series"}
            found[switch]["rises_mv"] = {item.event.name: item.rise * 1e3 for item in mine
                                         if item.event.kind == "series"}

            # a floating drain meets its bucket at turn-on, and the bucket pays for it
            found[switch]["turn_on_fc"] = max(found[switch]["peaks_mv"].values()) * 1e-3 * drain * 1e15

            # the drain node measured at the width and at twice it
            found[switch]["drain_ff"] = {f"{width:g} um": value * 1e15 for width, value in drains.items()}
        if switch == "exchange":
            found[switch]["swap_fc"] = {side: value * reset.load * 1e15 for side, value in swap.items()}
            found[switch]["swap_k"] = (swap["left"] - swap["right"]) * reset.load / step
    found["k_fc"] = step * 1e15
    found["dvref_mv"] = step_voltage(waves) * 1e3
    return found


def table(record):
    """The record as aligned text: a switch a row, a corner a block."""
    columns = (("r_on_kohm", "R_on kohm", "{:9.2f}"), ("load_ff", "load fF", "{:9.1f}"),
               ("phase_ns", "phase ns", "{:8.1f}"), ("tau_ns", "tau ns", "{:8.3f}"),
               ("residue_uv", "residue uV", "{:10.2f}"), ("peak_mv", "peak mV", "{:8.1f}"),
               ("rise_mv", "rise mV", "{:8.1f}"),
               ("injection_fc", "inject fC", "{:9.3f}"), ("junction_ff", "junct fF", "{:8.2f}"))
    lines = []
    for corner, found in record["corners"].items():
        lines.append(f"{corner}  K {found['k_fc']:.2f} fC  dVREF {found['dvref_mv']:.2f} mV")
        lines.append(f"  {'switch':14s}{'W um':>7s}" + "".join(f"{title:>11s}" for _, title, _ in columns))
        for switch in CANDIDATES:
            row = found[switch]
            cells = "".join(f"{fmt.format(row[key]):>11s}" if math.isfinite(row[key]) else f"{'-':>11s}"
                            for key, _, fmt in columns)
            lines.append(f"  {switch:14s}{record['chosen_um'][switch]:7.2f}{cells}")
        reset = found["reset"]
        lines.append(f"  reset {reset['periods']} master periods ({reset['settle_us']:.2f} us), hand "
                     f"{reset['hand']['coupled_us']:.2f} us on {reset['hand']['thevenin_kohm']:.1f} kohm, "
                     f"R_on {reset['share']:.1%} of it")
        exchange = found["exchange"]
        lines.append(f"  swap {exchange['swap_fc']['left']:+.3f} fC left, {exchange['swap_fc']['right']:+.3f} fC right, "
                     f"{exchange['swap_k']:+.2e} K between them")
    lines.append("")
    for row in record["limits"]:
        lines.append(f"{row['corner']:8s} {row['switch']:13s} {row['figure']:48s} {row['value']:10.4g} "
                     f"{row['unit']:9s} limit {row['limit']:<7g} {'met' if row['met'] else 'MISSED'}")
    for row in record["checks"]:
        verdict = "MISSED" if row["failure"] else "met"
        lines.append(f"{row['corner']:8s} check {row['check']:56s} {row['difference']:+7.1%} within "
                     f"{row['limit']:.0%} {verdict}")
    return "\n".join(lines)


def reset_at(kit, folder, record, sizes, paths, units, jobs=2):
    """The chosen reset at every corner on the final buckets; the record's reset figures replaced.

    The switches are sized before the packet tables fix the buckets, and
    only the reset's length depends on them.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(reset_run, kit, corner, [("chosen", sizes)], paths, units,
                                       folder / corner / "reset_final") for corner in CORNERS}
        found = {corner: future.result() for corner, future in futures.items()}
    failures = []
    for corner, (resets, hand) in found.items():
        reset = resets["chosen"]
        row = record["corners"][corner]
        row["reset"] |= reset_row(reset, hand, row["k_fc"] * 1e-15)

        # the reset's limit on the final buckets and the drawn ladder
        judgement = judge("reset", reset=reset, thevenin=hand["thevenin_kohm"] * 1e3)
        rows = [limit for limit in record["limits"] if limit["corner"] == corner and limit["switch"] == "reset"]
        if len(rows) != 1:
            raise KakapoError(f"the switch record holds {len(rows)} reset limits at {corner}, not one")
        rows[0] |= {"figure": judgement.figure, "value": judgement.value, "limit": judgement.limit,
                    "unit": judgement.unit, "met": judgement.met, "worst": judgement.worst}
        name = "reset settling on the final buckets against the hand ladder"
        try:
            difference, failure = agreement(f"{name} at {corner}", reset.settle, hand["coupled_us"] * 1e-6,
                                            RESET_AGREEMENT), None
        except KakapoError as error:
            difference, failure = math.nan, str(error)
        record["checks"].append({"corner": corner, "check": name, "measured": reset.settle,
                                 "hand": hand["coupled_us"] * 1e-6, "difference": difference,
                                 "limit": RESET_AGREEMENT, "failure": failure})
        if failure:
            failures.append(failure)
    record["bucket_units"] = units
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(serial(record), indent=1) + "\n")
    (folder / "table.txt").write_text(table(record) + "\n")
    if failures:
        raise KakapoError("; ".join(failures) + f"; the record is in {folder / 'record.json'}")
    return record


def serial(value):
    """The record with numbers JSON can hold."""
    if isinstance(value, dict):
        return {str(key): serial(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [serial(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(value) if math.isfinite(value) else None
    if isinstance(value, np.integer):
        return int(value)
    return value


# ---------------------------------------------------------------- standalone

TAPS = ("vdd", "vref1", "vref2", "vcm_high", "vcm", "vcm_low", "vss")


def read_sizes(path):
    """design.Sizes of part 1 from its sizes.toml, refused where a key is missing or a segment is out of order."""
    import tomllib
    try:
        found = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise KakapoError(f"cannot read the sizes {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KakapoError(f"the sizes {path} are garbled: {error}") from None
    try:
        segments = []
        for index, segment in enumerate(found["ladder"]["segment"]):
            top, bottom = TAPS[index], TAPS[index + 1]
            if segment["name"] != f"{top}_{bottom}":
                raise KakapoError(f"the ladder of {path} holds {segment['name']} where {top}_{bottom} belongs")
            segments.append(design.Segment(segment["name"], top, bottom, segment["volts"], segment["length"],
                                           segment["pieces"], segment["width"], segment["parallel"]))
        if len(segments) != len(TAPS) - 1:
            raise KakapoError(f"the ladder of {path} holds {len(segments)} segments, not the {len(TAPS) - 1} "
                              f"from {TAPS[0]} to {TAPS[-1]}")
        taps = [design.Tap(name, found["ladder"]["tap_units"][name]) for name in TAPS[1:-1]]
        ladder = design.Ladder(segments, taps, current=found["ladder"]["current_ua"] * 1e-6)
        units = {name: found["units"][name] for name in ("packet", "reference", "bucket")}
        transfer = (found["transfer_switch"]["n_w"], found["transfer_switch"]["p_w"])
        return design.Sizes(found["m5"]["fingers"], found["m14"]["fingers"], units, ladder, transfer)
    except (KeyError, IndexError, TypeError) as error:
        raise KakapoError(f"the sizes {path} lack {error}") from None


def default_sizes(kit):
    """Part 1's paths with the design ladder at 3 uA, for runs before the column is sized."""
    from .spec import ColumnSpec
    spec = ColumnSpec().checked()
    unit = design.mim_unit(kit)
    units = {"packet": design.PACKET_UNITS, "reference": design.REFERENCE_UNITS, "bucket": 414}
    step = design.step_voltage(spec)
    preload = units["reference"] * step / (8 * units["bucket"])
    ladder = design.ladder(kit, step, preload, unit, current=3e-6)
    return design.Sizes(12, 24, units, ladder, (3.0, 3.0))


def main(lut="build/lut", out="build/switches", sizes=None, kit_name="sky130A", jobs=2):
    """Size the switches on part 1's paths and write record, table and bucket block."""
    from .. import kit as kits
    kit = kits.resolve(kit_name)
    paths_sizes = read_sizes(sizes) if sizes else default_sizes(kit)
    out = Path(out)
    render = renderer(paths_sizes)
    base = design.switch_sizes(paths_sizes)
    chosen, record = size(kit, out / "runs", render, paths_sizes.units["bucket"], lut, jobs, base)
    out.mkdir(parents=True, exist_ok=True)
    (out / "switches.json").write_text(json.dumps(serial(record), indent=1) + "\n")
    (out / "switches.txt").write_text(table(record) + "\n")
    (out / "column_buckets.spice").write_text(buckets_netlist(paths_sizes.units["bucket"], chosen))
    print(table(record))
    return chosen, record
