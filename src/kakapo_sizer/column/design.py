# =============================================================================
# design.py  unit counts, devices and ladder of the column
# =============================================================================

import math
import re
from dataclasses import dataclass
from importlib import resources

import jinja2

from ..errors import KakapoError


# ---------------------------------------------------------------- units and devices

MIM_SIDE        = 5.0               # um, one cap_mim_m3_1 unit
PACKET_UNITS    = 2                 # C_LEFT and C_RIGHT
REFERENCE_UNITS = 4                 # C_REF, twice a packet
BUCKET          = 6e-12             # F, ripple and leak (architecture section 4.1)
TAP_DECOUPLING  = 1e-12             # F, at least, on each ladder tap
TRANSFER_L      = 1.0               # um, M5, M6 and M14 (architecture section 3.2)
FINGER_W        = 1.0               # um, the tables' reference width
DIFFUSION       = 0.29              # um, one contacted finger

# provisional switches, which switches.size replaces with sizes for settling at ss_hot
SWITCH_N = {"kind": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}
SWITCH_P = {"kind": "pfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}

# transfer switch: the lvt nfet stays on up to a higher source voltage, so
# the channel charges of the pair cancel over more of the input range
TRANSFER_N = "nfet_01v8_lvt"
TRANSFER_P = "pfet_01v8"
TRANSFER_SWITCH_L = 0.15            # um

# ladder: one string from VDD to VSS
LADDER_CURRENTS = (2e-6, 3e-6, 4e-6) # A, the first that holds dVREF at every corner
LADDER_CURRENT  = LADDER_CURRENTS[0]
RESISTOR_W      = 2.85              # um, a standard width of res_xhigh_po
RESISTOR_WIDTHS = (2.85, 5.73)      # um, the wider one for the short preload segments
SHORTEST_BODY   = 1.0               # um, drawn length of a segment
PARALLEL_BODIES = (1, 2, 4)         # side by side, for the short preload segments
GRID            = 0.005             # um, manufacturing grid
PIECE_LENGTH    = 50.0              # um, longest piece of the serpentine
VREF1           = 0.95              # V, 0.528 VDD
VCM             = 0.22              # V


def _parameter(path, name, what):
    """A number that the kit's text gives as name = value."""
    try:
        text = path.read_text()
    except OSError as error:
        raise KakapoError(f"cannot read the kit's {what} {path}: {error.strerror}") from None
    match = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text)
    if not match:
        raise KakapoError(f"{path} gives no {name}")
    return float(match[1])


def mim_mismatch(kit):
    """Relative sigma of a MiM capacitor of one um2, as the kit's model scales it."""
    return _parameter(kit.root / "libs.tech" / "combined" / "continuous" / "models_global.spice",
                      "sw_mm_cmim", "mismatch parameters")


def resistor_mismatch(kit):
    """Relative sigma of a res_xhigh_po body of one um2."""
    return _parameter(kit.root / "libs.tech" / "combined" / "continuous" / "models_global.spice",
                      "sw_mm_sky130_fd_pr__res_xhigh_po", "mismatch parameters")


def mim_parameters(kit):
    """The kit's nominal MiM area density in F/um2 and edge growth in um."""
    path = kit.root / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"

    # the subcircuit reads the edge in m
    return (_parameter(path, "sw_cap_mim_ca", "capacitor parameters"),
            _parameter(path, "sw_cap_mim_dw", "capacitor parameters") * 1e6)


def mim_unit(kit):
    """Capacitance of one unit from the kit's nominal area density and edge, in F."""
    density, edge = mim_parameters(kit)
    side = MIM_SIDE + edge
    return density * side * side


# ---------------------------------------------------------------- equation 12


def step_voltage(spec, packet_units=PACKET_UNITS, reference_units=REFERENCE_UNITS):
    """dVREF that puts full scale at 0.94 N: G = N (C_LEFT + C_RIGHT) / (2 C_REF dVREF)."""
    return spec.cycles * 2 * packet_units / (2 * reference_units * spec.gain)


def gain(cycles, packet_units, reference_units, step):
    """Counts a volt of equation 12 from unit counts and the reference step."""
    return cycles * 2 * packet_units / (2 * reference_units * step)


def bucket_units(unit):
    return math.ceil(BUCKET / unit - 1e-9)


# ---------------------------------------------------------------- ladder


@dataclass
class Segment:
    name: str
    top: str
    bottom: str
    volts: float
    length: float = 0.0             # um, of one piece
    pieces: int = 1                 # in series
    width: float = RESISTOR_W
    parallel: int = 1               # bodies side by side in each piece

    @property
    def area(self):
        return self.length * self.pieces * self.width * self.parallel

    def resistance(self, rs):
        """As the kit's model reads each body: two heads and the body squares."""
        effective_width = self.width - 0.056
        head = 188.2 / (effective_width + 1.41)
        return self.pieces * (2 * head + (self.length - 0.0592) * rs / effective_width) / self.parallel


@dataclass
class Ladder:
    segments: list
    taps: list
    width: float = RESISTOR_W
    current: float = LADDER_CURRENT

    def segment(self, name):
        return next(segment for segment in self.segments if segment.name == name)


@dataclass
class Tap:
    name: str
    units: int


def sheet(kit, corner="nom"):
    """Sheet resistance of res_xhigh_po in the kit's parameters, in ohm a square."""
    return _parameter(kit.root / "libs.tech" / "combined" / "continuous" / f"parameters_res_{corner}.spice",
                      "sw_sky130_fd_pr__res_xhigh_po_rs", "resistor parameters")


def body_length(resistance, rs, width=RESISTOR_W):
    """Drawn length of a res_xhigh_po body of that resistance, as the kit's model reads it."""
    effective_width = width - 0.056
    head = 188.2 / (effective_width + 1.41)
    return (resistance - 2 * head) * effective_width / rs + 0.0592


def drawn(name, resistance, rs, widths=RESISTOR_WIDTHS):
    """Width, parallel bodies, pieces and piece length of a segment: one body where it draws, the narrowest."""
    for parallel in PARALLEL_BODIES:
        for width in widths:
            whole = body_length(resistance * parallel, rs, width)
            if whole < SHORTEST_BODY:
                continue
            pieces = max(1, math.ceil(whole / PIECE_LENGTH))
            length = body_length(resistance * parallel / pieces, rs, width)
            return width, parallel, pieces, round(round(length / GRID) * GRID, 3)
    raise KakapoError(f"the ladder segment {name} of {resistance:.0f} ohm is too short to draw, even as "
                      f"{PARALLEL_BODIES[-1]} bodies {RESISTOR_WIDTHS[-1]:g} um wide")


def ladder(kit, step, preload, unit, vdd=1.8, resistances=None, current=LADDER_CURRENT):
    """The string and its taps; resistances, where given, replace the solved ones."""
    vref2 = VREF1 - step
    taps = [("vdd", vdd), ("vref1", VREF1), ("vref2", vref2), ("vcm_high", VCM + preload),
            ("vcm", VCM), ("vcm_low", VCM - preload), ("vss", 0.0)]
    if not all(taps[index][1] > taps[index + 1][1] for index in range(len(taps) - 1)):
        raise KakapoError(f"the ladder's taps do not fall from VDD to VSS: {taps}")
    rs = sheet(kit)
    wanted = {f"{top}_{bottom}": (high - low) / current for (top, high), (bottom, low) in zip(taps, taps[1:])}
    wanted |= resistances or {}
    total = sum(wanted.values())
    segments = []
    for (top, _), (bottom, _) in zip(taps, taps[1:]):
        name = f"{top}_{bottom}"
        width, parallel, pieces, length = drawn(name, wanted[name], rs)

        # the unloaded share of VDD, which given resistances move
        segments.append(Segment(name, top, bottom, vdd * wanted[name] / total, length, pieces, width, parallel))
    decoupling = math.ceil(TAP_DECOUPLING / unit - 1e-9)
    return Ladder(segments, [Tap(name, decoupling) for name, _ in taps[1:-1]], current=current)


def ratio_sigma(ladder, mismatch):
    """Relative sigma of dVREF / VDD from independent segments of sigma mismatch / sqrt(area)."""
    total = sum(segment.volts for segment in ladder.segments)
    middle = ladder.segment("vref1_vref2")
    share = middle.volts / total
    variance = 0.0
    for segment in ladder.segments:
        sigma = mismatch / math.sqrt(segment.area)
        weight = (1 - share) if segment is middle else segment.volts / total
        variance += (weight * sigma) ** 2
    return math.sqrt(variance)


def packet_ratio_sigma(unit_side, dw, mismatch, packet_units):
    """Relative sigma of C_LEFT / C_RIGHT from independent units."""
    return mismatch / math.sqrt((unit_side + dw) ** 2) * math.sqrt(2 / packet_units)


def capacitor_ratio_sigma(unit_side, dw, mismatch, packet_units, reference_units):
    """Relative sigma of (C_LEFT + C_RIGHT) / C_REF from independent units."""
    sigma = mismatch / math.sqrt((unit_side + dw) ** 2)
    return sigma * math.sqrt(1 / (2 * packet_units) + 1 / reference_units)


# ---------------------------------------------------------------- netlist


@dataclass
class Sizes:
    transfer_fingers: int
    reference_fingers: int
    units: dict
    ladder: Ladder
    transfer_switch: tuple = (4.0, 4.0)     # um, widths of the nfet and pfet
    switches: dict = None                   # sized switches over the provisional ones


def switch_sizes(sizes):
    """Every switch of the paths; the reference path's transfer gate scales with C_REF."""
    scale = sizes.units["reference"] // sizes.units["packet"]
    n_width, p_width = sizes.transfer_switch
    switches = {"precharge": dict(SWITCH_P), "source_reset": dict(SWITCH_N)}
    switches["gate_n"], switches["gate_p"] = dict(SWITCH_N), dict(SWITCH_P)
    switches["steer_n"] = dict(SWITCH_N)
    for path, fingers in (("transfer", 1), ("reference_transfer", scale)):
        switches[f"{path}_n"] = {"kind": TRANSFER_N, "w": n_width, "l": TRANSFER_SWITCH_L, "fingers": fingers}
        switches[f"{path}_p"] = {"kind": TRANSFER_P, "w": p_width, "l": TRANSFER_SWITCH_L, "fingers": fingers}
    return switches | {key: dict(value) for key, value in (sizes.switches or {}).items()
                       if key not in ("exchange", "reset")}


def netlist(sizes, template=None):
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column_paths.spice.j2").read_text()
    finger = lambda count: {"kind": "pfet_01v8_lvt", "w": FINGER_W, "l": TRANSFER_L, "fingers": count}
    switches = switch_sizes(sizes)
    if sizes.units["reference"] % sizes.units["packet"]:
        raise KakapoError(f"C_REF of {sizes.units['reference']} units is not a whole multiple of the packet's "
                          f"{sizes.units['packet']}, so its transfer gate cannot scale with it")
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(text).render(
            units=sizes.units, switches=switches, transfer=finger(sizes.transfer_fingers),
            reference=finger(sizes.reference_fingers), ladder=sizes.ladder, diffusion=DIFFUSION, mim_side=MIM_SIDE)
    except jinja2.TemplateError as error:
        raise KakapoError(f"the column template failed: {error}") from None
