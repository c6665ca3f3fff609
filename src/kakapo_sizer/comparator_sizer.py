# =============================================================================
# comparator_sizer.py  StrongARM sizing from the gm/ID tables
# =============================================================================

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit as kits
from .errors import KakapoError
from .lut import pelgrom
from .lut.build import open_table


# ---------------------------------------------------------------- conditions

BOLTZMANN = 1.380649e-23
VDD       = 1.8

# the specification's corners: name, process, temperature
CORNERS = (("tt", "tt", 27.0), ("ss_hot", "ss", 85.0), ("ff_cold", "ff", -40.0))

# predictions must land within 30 % of ngspice, so size with that much room
MARGIN = 0.30

# thermal noise factor of the input pair
GAMMA = 2 / 3

# every finger is one reference width of the tables, so the tables scale exactly
FINGER_W = 1.0

# searched sizes
INPUT_LENGTHS   = (0.5, 1.0, 2.0, 3.0, 4.0)
INPUT_FINGERS   = tuple(range(2, 33, 2))
TAIL_LENGTHS    = (0.15, 0.25, 0.5, 1.0, 2.0)
TAIL_FINGERS    = (1, 2, 4, 8)
LATCH_LENGTHS   = (0.15, 0.25)
CROSS_FINGERS   = (1, 2)

# fixed sizes: group, fingers, length
FIXED = {
    "clock_p": (1, 0.15),
    "clock_n": (1, 0.15),
    "reset":   (1, 0.15),
    "nor_p":   (1, 0.15),
    "nor_n":   (1, 0.15),
}

# The delay bench strobes at 50 MHz, so the tail floats for 10 ns a reset.
# The offset bench's bisection lands steps microvolts from the trip point,
# which take far longer than the 1 mV decision; keep half of its 25 ns of
# evaluation for them.
BENCH_RESET    = 10e-9
BENCH_EVALUATE = 25e-9

# channel charge of a saturated device: two thirds from the source side,
# and 40 % of a change drawn through the drain (the kit's xpart = 0)
GATE_SOURCE = 2 / 3
DRAIN_SHARE = 0.4

# a drain pulled below ground is held there by the reset switch's junction
CLAMP = 0.55

WIRED = ("clock_bar", "tail", "drain_inp", "drain_inn", "latch_inp", "latch_inn", "outp", "outn")

# the wiring follows the sizes, so size, draw and extract until the sizes repeat
PASSES = 4

TOPOLOGIES = ("strongarm",)
NMOS, PMOS = "nfet_01v8", "pfet_01v8"


# ---------------------------------------------------------------- specification


@dataclass(frozen=True)
class ComparatorSpec:
    sigma_os:  float = 3e-3          # V, input offset sigma
    t_decide:  float = 10e-9         # s, strobe to latched output
    cload:     float = 15e-15        # F, on each output
    cm:        float = 0.22          # V, input common mode
    overdrive: float = 1e-3          # V, of the decision-time figure
    fclk:      float = 5e6           # Hz, for the current figure
    noise:     float = 300e-6        # V rms, input noise
    topology:  str   = "strongarm"
    pdk:       str   = "sky130A"
    lut:       str   = "build/lut"

    def checked(self):
        if self.topology not in TOPOLOGIES:
            raise KakapoError(f"unknown topology {self.topology!r}: the sizer knows {', '.join(TOPOLOGIES)}")
        for name in ("sigma_os", "t_decide", "cload", "cm", "overdrive", "fclk", "noise"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                shown = f"{value:g}" if isinstance(value, float) else repr(value)
                raise KakapoError(f"{name} = {shown} is not a positive number")
        if not 0.05 <= self.cm <= VDD - 0.9:
            raise KakapoError(f"an input common mode of {self.cm:g} V leaves the PMOS pair no headroom "
                              f"below {VDD} V; it must lie from 0.05 to {VDD - 0.9:g} V")
        return self


# ---------------------------------------------------------------- devices


@dataclass(frozen=True)
class Candidate:
    input_l: float
    input_fingers: int
    tail_l: float
    tail_fingers: int
    latch_l: float
    cross_fingers: int = 1

    def sizes(self):
        result = {group: {"w": FINGER_W, "l": length, "fingers": fingers} for group, (fingers, length) in FIXED.items()}
        result["input"] = {"w": FINGER_W, "l": self.input_l, "fingers": self.input_fingers}
        result["tail"] = {"w": FINGER_W, "l": self.tail_l, "fingers": self.tail_fingers}
        result["cross"] = {"w": FINGER_W, "l": self.latch_l, "fingers": self.cross_fingers}
        result["latch"] = {"w": FINGER_W, "l": self.latch_l, "fingers": 1}
        return dict(sorted(result.items()))


class Corner:
    """The two tables of one corner, with clamped lookups for the model."""

    def __init__(self, folder, kit, name, process, temperature):
        self.name, self.temperature = name, temperature
        self.n = open_table(folder, kit, NMOS, process)
        self.p = open_table(folder, kit, PMOS, process)
        for table in (self.n, self.p):
            if table.header["temperature"] != temperature:
                raise KakapoError(f"the {process} table is at {table.header['temperature']:g} C, not {temperature:g} C")

    @staticmethod
    def at(table, quantity, l, vgs, vds, vsb=0.0):
        """Linear in the logarithm between gate points: the search makes some 10^5 lookups."""
        vds = min(max(vds, table.vds[0]), table.vds[-1])
        vsb = min(max(vsb, table.vsb[0]), table.vsb[-1])
        vgs = min(max(vgs, table.vgs[0]), table.vgs[-1])
        cache = table.__dict__.setdefault("_model_cache", {})
        key = (quantity, l, round(vds, 6), round(vsb, 6))
        if key not in cache:
            cache[key] = np.log(np.maximum(table.curve(quantity, l, vds, vsb), 1e-30))
        return float(np.exp(np.interp(vgs, table.vgs, cache[key])))


# ---------------------------------------------------------------- model


@dataclass
class Prediction:
    corner: str
    t_decide: float
    t_noise: float
    t_clock: float
    t_integrate: float
    t_second: float
    t_regenerate: float
    t_latch: float
    tail_current: float
    tail_voltage: float
    gm_input: float
    gm_id_input: float
    v_on: float
    gain_first: float
    gain_second: float
    noise: float
    charge: float
    capacitances: dict
    equations: list = field(default_factory=list)


def fmt(value, unit):
    prefixes = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))
    for scale, prefix in reversed(prefixes):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value / 1e-15:.4g} f{unit}"


class NoOperatingPoint(KakapoError):
    """A candidate whose bias the model cannot place inside the tables."""


def solve(function, low, high, steps=60):
    """Root of a function that changes sign between low and high, by bisection."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise NoOperatingPoint(f"the comparator model found no operating point between {low:.3f} and {high:.3f} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) * f_low > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def predict(candidate, corner, spec, wiring=None):
    """Decision time, first-stage gain, noise and charge of one candidate at one corner.

    wiring is the extracted wire capacitance of each inner net of a drawn
    cell, which is several times the device capacitance of a small cell.
    """
    wire = {net: 0.0 for net in WIRED} | dict(wiring or {})
    n, p, at = corner.n, corner.p, Corner.at
    sizes = candidate.sizes()
    width = {group: entry["w"] * entry["fingers"] for group, entry in sizes.items()}
    length = {group: entry["l"] for group, entry in sizes.items()}
    half = VDD / 2

    def cap(table, group, quantity, vgs, vds, vsb=0.0):
        return at(table, quantity, length[group], vgs, vds, vsb) * width[group]

    # node capacitances, each at a mid-swing bias
    c_clock = (cap(p, "tail", "cgg_w", half, half) + 4 * cap(n, "reset", "cgg_w", half, half)
               + cap(p, "clock_p", "cbd_w", half, half) + cap(n, "clock_n", "cbd_w", half, half))
    c_drain = (cap(p, "input", "cbd_w", 0.5, half, 0.0) + cap(p, "cross", "cbs_w", 0.0, 0.1, half)
               + cap(n, "reset", "cbd_w", 0.0, half) + cap(p, "cross", "cgs_w", half, 0.1))
    c_tail = cap(p, "tail", "cbd_w", 0.0, 0.5) + 2 * cap(p, "input", "cbs_w", 0.5, half, 0.5)
    c_latch = (cap(p, "cross", "cbd_w", half, half) + cap(n, "latch", "cbd_w", half, half)
               + cap(n, "reset", "cbd_w", 0.0, half) + cap(p, "cross", "cgg_w", half, half)
               + cap(n, "latch", "cgg_w", half, half) + cap(p, "nor_p", "cgg_w", half, half)
               + cap(n, "nor_n", "cgg_w", half, half))
    c_out = (spec.cload + cap(p, "nor_p", "cbd_w", half, half) + 2 * cap(n, "nor_n", "cbd_w", half, half)
             + cap(p, "nor_p", "cgg_w", half, half) + cap(n, "nor_n", "cgg_w", half, half))

    # wires, the twins of a pair taken at their mean
    c_clock += wire["clock_bar"]
    c_tail += wire["tail"]
    c_drain += (wire["drain_inp"] + wire["drain_inn"]) / 2
    c_latch += (wire["latch_inp"] + wire["latch_inn"]) / 2
    c_out += (wire["outp"] + wire["outn"]) / 2

    # clock inverter pulls clock_bar to half the supply
    i_clock = at(n, "id_w", length["clock_n"], VDD, half) * width["clock_n"]
    t_clock = c_clock * half / i_clock

    # tail node: tail current equals both input devices, drains still low
    def balance(v_tail):
        tail = at(p, "id_w", length["tail"], VDD, VDD - v_tail) * width["tail"]
        pair = 2 * at(p, "id_w", length["input"], v_tail - spec.cm, v_tail - 0.2, VDD - v_tail) * width["input"]
        return tail - pair

    v_tail = solve(balance, max(spec.cm + 0.05, 0.2 + p.vds[0]), VDD - p.vds[0])
    i_half = at(p, "id_w", length["input"], v_tail - spec.cm, v_tail - 0.2, VDD - v_tail) * width["input"]
    gm_input = at(p, "gm_w", length["input"], v_tail - spec.cm, v_tail - 0.2, VDD - v_tail) * width["input"]
    gm_id = gm_input / i_half

    # reset: the floating tail decays through the pair until its subthreshold
    # current can move it only one slope voltage in the rest of the reset
    def decay(v_start):
        current = 2 * at(p, "id_w", length["input"], v_start - spec.cm, v_start, VDD - v_start) * width["input"]
        slope = at(p, "gm_id", length["input"], v_start - spec.cm, v_start, VDD - v_start)
        return current - c_tail / (slope * BENCH_RESET)

    v_rest = solve(decay, spec.cm + 0.01, v_tail)

    # the tail rises to its operating point and forms both input channels;
    # the drains give their share of that channel charge and are pulled down
    c_gate = at(p, "cgg_w", length["input"], v_tail - spec.cm, v_tail - 0.2, VDD - v_tail) * width["input"]
    rise = v_tail - v_rest
    i_start = at(p, "id_w", length["tail"], VDD, VDD - v_rest) * width["tail"]
    i_rise = (i_start + 2 * i_half) / 2
    t_tail = (c_tail + 2 * GATE_SOURCE * c_gate) * rise / i_rise
    kick = min(DRAIN_SHARE * c_gate * rise / c_drain, CLAMP)

    # first stage: drains charge until the cross PMOS, body at VDD, turns on
    v_on = 0.5
    for _ in range(20):
        v_on = p.threshold(length["cross"], 0.1, min(VDD - v_on, p.vsb[-1]))
    t_integrate = t_tail + c_drain * (v_on + kick) / i_half
    # the kick is common to both drains and partly refilled by the junctions,
    # so count the gain over the climb from ground only
    gain_first = gm_id * v_on

    # second stage: latch nodes charge through the cross PMOS until the NMOS turns on
    v_n = n.threshold(length["latch"], half, 0.0)
    t_second = c_latch * v_n / i_half
    gm_id_cross = at(p, "gm_w", length["cross"], v_on + 0.1, half, VDD - v_on) / \
        at(p, "id_w", length["cross"], v_on + 0.1, half, VDD - v_on)
    gain_second = gm_id_cross * v_n

    # regeneration: the winning latch node climbs from the NMOS threshold to
    # half the supply on what the pair still delivers with its drains high,
    # above the cross PMOS that now sits a threshold over the latch node
    v_late = min(v_on + v_n, v_tail - p.vds[0])
    i_late = at(p, "id_w", length["input"], v_tail - spec.cm, v_tail - v_late, VDD - v_tail) * width["input"]
    t_slew = c_latch * (half - v_n) / i_late
    gm_latch = at(n, "gm_id", length["latch"], v_n, v_n) * i_late + at(p, "gm_id", length["cross"], v_on, v_on,
                                                                          VDD - v_late) * i_late
    tau = c_latch / gm_latch
    start = spec.overdrive * gain_first * gain_second
    t_regenerate = t_slew + tau * max(math.log(half / start), 0.0)

    # SR latch: one output falls, then the other rises through two PMOS in series
    i_fall = at(n, "id_w", length["nor_n"], VDD, half) * width["nor_n"]
    i_rise = at(p, "id_w", length["nor_p"], VDD, half / 2) * width["nor_p"] / 2
    t_latch = c_out * half / i_fall + c_out * half / i_rise

    t_decide = t_clock + t_integrate + t_second + t_regenerate + t_latch

    # thermal noise of both input devices, held from the strobe until the
    # latch nodes reach a quarter of the supply, as the noise bench holds it
    kelvin = corner.temperature + 273.15
    t_noise = t_clock + t_integrate + c_latch * (VDD / 4) / i_half
    noise = math.sqrt(4 * BOLTZMANN * kelvin * GAMMA / (gm_input * t_noise))

    # charge drawn each decision, with one output rising: every switched node,
    # and the inversion charge of both input channels at the end of the
    # evaluation, when the tail and drains sit at VDD
    curve = p.curve("cgg_w", length["input"], p.vds[0], 0.0) * width["input"]
    inside = (p.vgs >= v_rest - spec.cm) & (p.vgs <= VDD - spec.cm)
    q_channel = 2 * float(np.trapezoid(curve[inside], p.vgs[inside]))
    charge = VDD * (c_clock + 2 * c_drain + c_latch + c_out) + c_tail * (VDD - v_rest) + q_channel

    capacitances = {"clock_bar": c_clock, "drain": c_drain, "tail": c_tail, "latch": c_latch, "output": c_out}
    equations = [
        f"t_clock = C_clock (VDD/2) / I_clock_n = {fmt(c_clock, 'F')} x {half:g} V / {fmt(i_clock, 'A')} = {fmt(t_clock, 's')}",
        f"I_T/2 = I_input(VSG = {v_tail - spec.cm:.3f} V) = {fmt(i_half, 'A')}, tail node {v_tail:.3f} V",
        f"t_tail = (C_tail + 2 (2/3) C_gg,input) (V_tail - V_rest) / ((I_tail(V_rest) + I_T) / 2) = "
        f"({fmt(c_tail, 'F')} + 1.333 x {fmt(c_gate, 'F')}) x ({v_tail:.3f} - {v_rest:.3f}) V / {fmt(i_rise, 'A')} "
        f"= {fmt(t_tail, 's')}",
        f"V_kick = min(0.4 C_gg,input (V_tail - V_rest) / C_drain, {CLAMP} V) = {kick:.3f} V",
        f"t_int = t_tail + C_drain (V_on + V_kick) / (I_T/2) = {fmt(t_tail, 's')} + {fmt(c_drain, 'F')} x "
        f"({v_on:.3f} + {kick:.3f}) V / {fmt(i_half, 'A')} = {fmt(t_integrate, 's')}",
        f"A_1 = (gm/ID)_input V_on = {gm_id:.2f} /V x {v_on:.3f} V = {gain_first:.2f}",
        f"t_2 = C_latch V_tn / (I_T/2) = {fmt(c_latch, 'F')} x {v_n:.3f} V / {fmt(i_half, 'A')} = {fmt(t_second, 's')}",
        f"A_2 = (gm/ID)_cross V_tn = {gm_id_cross:.2f} /V x {v_n:.3f} V = {gain_second:.2f}",
        f"I_late = I_input(VSD = V_tail - V_on - V_tn = {v_tail - v_late:.3f} V) = {fmt(i_late, 'A')}",
        f"t_slew = C_latch (VDD/2 - V_tn) / I_late = {fmt(c_latch, 'F')} x {half - v_n:.3f} V / {fmt(i_late, 'A')} = {fmt(t_slew, 's')}",
        f"tau = C_latch / ((gm/ID)_n + (gm/ID)_p) I_late = {fmt(c_latch, 'F')} / {fmt(gm_latch, 'S')} = {fmt(tau, 's')}",
        f"t_regen = t_slew + tau ln((VDD/2) / (V_od A_1 A_2)) = {fmt(t_slew, 's')} + {fmt(tau, 's')} x "
        f"ln({half:g} / {fmt(start, 'V')}) = {fmt(t_regenerate, 's')}",
        f"t_SR = C_out (VDD/2) (1 / I_nor_n + 1 / I_nor_p) = {fmt(c_out, 'F')} x {half:g} V x "
        f"(1 / {fmt(i_fall, 'A')} + 1 / {fmt(i_rise, 'A')}) = {fmt(t_latch, 's')}",
        f"t_decide = t_clock + t_int + t_2 + t_regen + t_SR = {fmt(t_decide, 's')}",
        f"T_n = t_clock + t_int + C_latch (VDD/4) / (I_T/2) = {fmt(t_noise, 's')}",
        f"v_n = sqrt(4 k T gamma / (gm_input T_n)) = sqrt(4 k {kelvin:.2f} K x {GAMMA:.3f} / "
        f"({fmt(gm_input, 'S')} x {fmt(t_noise, 's')})) = {fmt(noise, 'V')}",
        f"Q_channel = 2 integral of C_gg,input dV_SG from V_rest - V_cm = {v_rest - spec.cm:.3f} V to VDD - V_cm "
        f"= {fmt(q_channel, 'C')}",
        f"Q = VDD (C_clock + 2 C_drain + C_latch + C_out) + C_tail (VDD - V_rest) + Q_channel = {fmt(charge, 'C')}",
    ]
    return Prediction(corner.name, t_decide, t_noise, t_clock, t_integrate, t_second, t_regenerate, t_latch, 2 * i_half,
                      v_tail, gm_input, gm_id, v_on, gain_first, gain_second, noise, charge, capacitances, equations)


def offset(candidate, typical, coefficients):
    """Input offset sigma at tt: input pair, then the cross PMOS and latch NMOS referred back."""
    sizes = candidate.sizes()
    area = {group: entry["w"] * entry["fingers"] * entry["l"] for group, entry in sizes.items()}
    width = {group: entry["w"] * entry["fingers"] for group, entry in sizes.items()}
    pair = coefficients[PMOS].sigma_offset(width["input"], sizes["input"]["l"], typical.gm_id_input)
    cross = coefficients[PMOS].a_vt / math.sqrt(area["cross"])
    latch = coefficients[NMOS].a_vt / math.sqrt(area["latch"])
    referred_cross = cross / typical.gain_first
    referred_latch = latch / (typical.gain_first * typical.gain_second)
    total = math.sqrt(pair ** 2 + referred_cross ** 2 + referred_latch ** 2)
    equation = (f"sigma_os = sqrt(sigma_pair^2 + (sigma_cross / A_1)^2 + (sigma_latch / (A_1 A_2))^2) = "
                f"sqrt({pair * 1e3:.3f}^2 + ({cross * 1e3:.2f} / {typical.gain_first:.2f})^2 + "
                f"({latch * 1e3:.2f} / {typical.gain_first * typical.gain_second:.2f})^2) mV = {total * 1e3:.3f} mV")
    return total, {"pair": pair, "cross": referred_cross, "latch": referred_latch}, equation


# ---------------------------------------------------------------- search


@dataclass
class Result:
    spec: ComparatorSpec
    candidate: Candidate
    sizes: dict
    sigma_os: float
    offset_parts: dict
    corners: dict
    equations: list
    searched: int
    wiring: dict = field(default_factory=dict)
    passes: int = 1

    @property
    def t_decide(self):
        return max(prediction.t_decide for prediction in self.corners.values())

    @property
    def worst_corner(self):
        return max(self.corners.values(), key=lambda prediction: prediction.t_decide).corner

    @property
    def charge(self):
        return self.corners["tt"].charge

    @property
    def current(self):
        return self.charge * self.spec.fclk

    @property
    def noise(self):
        return max(prediction.noise for prediction in self.corners.values())


def worst(predictions, key):
    """The prediction with the greatest value of key."""
    return max(predictions, key=lambda prediction: getattr(prediction, key))


def load_corners(spec, kit):
    folder = Path(spec.lut)
    return {name: Corner(folder, kit.name, name, process, temperature) for name, process, temperature in CORNERS}


def search(spec, corners, coefficients, wiring):
    """The least-charge candidate that meets the goals, with its predictions, or None."""
    goal_offset, goal_time = spec.sigma_os / (1 + MARGIN), spec.t_decide / (1 + MARGIN)
    best, searched, closest = None, 0, None
    for input_l, input_fingers, tail_l, tail_fingers, latch_l, cross_fingers in itertools.product(
            INPUT_LENGTHS, INPUT_FINGERS, TAIL_LENGTHS, TAIL_FINGERS, LATCH_LENGTHS, CROSS_FINGERS):
        candidate = Candidate(input_l, input_fingers, tail_l, tail_fingers, latch_l, cross_fingers)
        searched += 1
        try:
            typical = predict(candidate, corners["tt"], spec, wiring)
        except NoOperatingPoint:
            continue
        sigma, _, _ = offset(candidate, typical, coefficients)
        if sigma > goal_offset or typical.t_decide > BENCH_EVALUATE / 2 / (1 + MARGIN):
            closest = min(closest or (sigma, candidate), (sigma, candidate), key=lambda item: item[0])
            continue
        try:
            predictions = [typical] + [predict(candidate, corners[name], spec, wiring) for name, _, _ in CORNERS[1:]]
        except NoOperatingPoint:
            continue
        slowest = worst(predictions, "t_decide")
        if slowest.t_decide > goal_time:
            continue
        cost = (typical.charge, input_fingers * input_l, tail_fingers * tail_l)
        if best is None or cost < best[0]:
            best = (cost, candidate, predictions)
    if best is None:
        shown = f"; the least offset found is {closest[0] * 1e3:.2f} mV" if closest else ""
        raise KakapoError(f"no StrongARM of the kit's devices within the searched sizes meets sigma_os "
                          f"{spec.sigma_os * 1e3:g} mV and t_decide {spec.t_decide * 1e9:g} ns with "
                          f"{MARGIN:.0%} margin{shown}")
    return best[1], best[2], searched


def size_comparator(spec, draw=None):
    """The least-charge StrongARM whose predictions meet the specification with MARGIN to spare.

    draw(sizes) gives the extracted wiring of a cell of those sizes; by
    default the layout generator draws and extracts it.
    """
    spec = spec.checked()
    kit = kits.resolve(spec.pdk)
    corners = load_corners(spec, kit)
    coefficients = {device: pelgrom.load(Path(spec.lut), kit.name, device) for device in (NMOS, PMOS)}
    draw = draw or (lambda sizes: drawn_wiring(kit, sizes))

    wiring, seen, searched = {}, [], 0
    for _ in range(PASSES):
        candidate, predictions, count = search(spec, corners, coefficients, wiring)
        searched += count
        if candidate in seen:
            break
        seen.append(candidate)
        wiring = draw(candidate.sizes())
    else:
        raise KakapoError(f"the sizes did not repeat within {PASSES} passes of sizing, drawing and extraction: "
                          f"{', '.join(str(each) for each in seen)}")

    # predictions of the chosen cell with its own wiring
    if candidate != seen[-1]:
        wiring = draw(candidate.sizes())
    predictions = [predict(candidate, corners[name], spec, wiring) for name, _, _ in CORNERS]
    typical = predictions[0]
    sigma, parts, offset_equation = offset(candidate, typical, coefficients)
    equations = [f"[tt] {offset_equation}"]
    equations += [f"[wiring] {net}: {value * 1e15:.2f} fF" for net, value in wiring.items()]
    for prediction in predictions:
        equations += [f"[{prediction.corner}] {line}" for line in prediction.equations]
    return Result(spec, candidate, candidate.sizes(), sigma, parts,
                  {prediction.corner: prediction for prediction in predictions}, equations, searched, dict(wiring),
                  len(seen))


def drawn_wiring(kit, sizes):
    from . import comparator
    from .layout import comparator_layout
    return comparator_layout.wiring(kit, comparator.netlist(sizes))


# ---------------------------------------------------------------- cell size


def cell_size(kit, sizes):
    """Width and height of the cell that the layout generator draws for these sizes."""
    from . import comparator
    from .layout import comparator_layout
    width, height = comparator_layout.cell_size(kit, comparator.netlist(sizes))
    return {"width_um": width, "height_um": height}


# ---------------------------------------------------------------- files


def sizes_toml(sizes):
    lines = ["# sizes.toml  StrongARM sizes from kakapo-sizer comparator",
             "# Generated by kakapo-sizer comparator from the gm/ID tables; do not edit.", ""]
    for group, entry in sizes.items():
        lines.append(f"{group:<8} = {{ w = {entry['w']:g}, l = {entry['l']:g}, fingers = {entry['fingers']} }}")
    return "\n".join(lines) + "\n"


def record(result, cell=None):
    """The predictions as one JSON-ready table, the file that the prediction check reads."""
    spec = result.spec
    corners = {}
    for name, prediction in result.corners.items():
        corners[name] = {
            "t_decide_ns":     prediction.t_decide * 1e9,
            "t_int_ns":        prediction.t_noise * 1e9,
            "noise_uv":        prediction.noise * 1e6,
            "charge_fc":       prediction.charge * 1e15,
            "tail_current_ua": prediction.tail_current * 1e6,
            "gm_us":           prediction.gm_input * 1e6,
        }
    return {
        "format": 1,
        "spec": {"topology": spec.topology, "sigma_os_mv": spec.sigma_os * 1e3, "t_decide_ns": spec.t_decide * 1e9,
                 "cload_ff": spec.cload * 1e15, "cm_v": spec.cm, "overdrive_mv": spec.overdrive * 1e3,
                 "fclk_hz": spec.fclk, "noise_uv": spec.noise * 1e6, "pdk": spec.pdk},
        "margin": MARGIN,
        "searched": result.searched,
        "passes": result.passes,
        "sizes": result.sizes,
        "offset_mv": result.sigma_os * 1e3,
        "offset_parts_mv": {name: value * 1e3 for name, value in result.offset_parts.items()},
        "corners": corners,
        "current_ua": result.current * 1e6,
        "cell": cell,
        "wiring_ff": {net: value * 1e15 for net, value in result.wiring.items()},
        "equations": result.equations,
    }


def report(result, cell=None):
    """Sizes, predictions and equations as text."""
    spec = result.spec
    lines = [f"StrongARM comparator sized from the gm/ID tables, {result.searched} candidates in {result.passes} "
             f"passes of sizing and extraction, margin {MARGIN:.0%}", "",
             f"  {'group':<9}{'W um':>7}{'L um':>7}{'fingers':>9}"]
    for group, entry in result.sizes.items():
        lines.append(f"  {group:<9}{entry['w']:>7g}{entry['l']:>7g}{entry['fingers']:>9}")
    lines += ["", f"  offset sigma at tt   {result.sigma_os * 1e3:8.3f} mV   (limit {spec.sigma_os * 1e3:g} mV)",
              f"  {'corner':<10}{'t_decide ns':>13}{'noise uV':>11}{'charge fC':>11}"]
    for name, prediction in result.corners.items():
        lines.append(f"  {name:<10}{prediction.t_decide * 1e9:>13.3f}{prediction.noise * 1e6:>11.1f}"
                     f"{prediction.charge * 1e15:>11.1f}")
    lines.append(f"  supply current at {spec.fclk / 1e6:g} MHz, tt   {result.current * 1e6:.3f} uA")
    if cell:
        lines.append(f"  cell   {cell['width_um']:.2f} um wide, {cell['height_um']:.2f} um high")
    lines += ["", "Equations"] + [f"  {line}" for line in result.equations]
    return "\n".join(lines) + "\n"
