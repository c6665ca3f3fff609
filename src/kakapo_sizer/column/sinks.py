# =============================================================================
# sinks.py  matched common-mode sinks, netlist and characterisation
# =============================================================================

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from importlib import resources
from pathlib import Path

import jinja2
import numpy as np

from .. import kit as kits
from .. import spice
from ..errors import KakapoError
from ..lut import pelgrom
from . import packets
from .packets import SPICEINIT, models


# ---------------------------------------------------------------- conditions
# a firing each cycle in PHI2, select changing at the start of PHI4
# cycle 0 settles, cycles 1 and 2 are counted

MASTER       = 50e-9                # s, master period
MINUTES      = 40                   # a run, a guard against a hung ngspice
PERIOD       = 4 * MASTER           # s, one cycle
NON_OVERLAP  = 2.5e-9               # s
FIRING       = (MASTER + NON_OVERLAP, 2 * MASTER - NON_OVERLAP)
PULSE        = FIRING[1] - FIRING[0]
SELECT_EDGE  = 3 * MASTER           # s, into the cycle
CYCLES       = 3
COUNTED      = (1, 2)
EDGE         = 0.1e-9               # s, of every control
STEP         = 0.05e-9              # s, largest time step
VDD          = 1.8

# bucket voltages of the table, the slope and the exchange
# the predicted span is 0.21 to 0.23 V inside the window of 0.12 to 0.38 V
LEVELS       = (0.12, 0.20, 0.22, 0.30, 0.38)
SLOPE        = (0.18, 0.22)
EXCHANGE     = (0.14, 0.30)
VCM          = 0.22

CORNERS      = (("tt", 27.0), ("ss", 85.0), ("ff", -40.0))

# limits of the plan and the second review (case S2)
CONDUCTANCE_LIMIT = 40e-9           # S, at 0.2 V of bucket while on
NODE_LIMIT        = 1e-15           # F, a node moved between the buckets
CURRENT_LIMIT     = 1e-6            # A, sink bias, boosters and replica
HAND_AGREEMENT    = 0.25            # the tt charge against fingers x replica x pulse

# inflow to a bucket each cycle at 0.8 V and tt, second review section 3.1
# step 4, over the charge of a firing is the firing rate
INFLOW = 216.9e-15


# ---------------------------------------------------------------- sizes


@dataclass(frozen=True)
class Fet:
    kind: str
    w: float                        # um, one finger
    l: float                        # um
    fingers: int = 1


@dataclass(frozen=True)
class Mim:
    side: float                     # um, of one square body
    units: int = 1


@dataclass(frozen=True)
class Resistor:
    length: float                   # um, of one piece
    pieces: int = 1                 # in series
    width: float = 0.35             # um, the narrowest res_xhigh_po


@dataclass(frozen=True)
class Sizes:
    main:             Fet      = Fet("nfet_01v8", 1.0, 1.0, 48)
    replica_main:     Fet      = Fet("nfet_01v8", 1.0, 1.0, 1)
    replica_top:      Fet      = Fet("nfet_01v8_lvt", 1.0, 1.0, 1)
    cascode:          Fet      = Fet("nfet_01v8_lvt", 1.0, 0.15, 4)
    pair:             Fet      = Fet("pfet_01v8", 4.0, 1.0, 1)
    mirror:           Fet      = Fet("nfet_01v8_lvt", 2.0, 2.0, 1)
    switch:           Fet      = Fet("nfet_01v8", 1.0, 0.15, 1)
    tail_switch:      Fet      = Fet("pfet_01v8", 1.0, 0.15, 1)
    replica_resistor: Resistor = Resistor(50.0, 22)
    tail_resistor:    Resistor = Resistor(36.0, 1)
    kick:             Mim      = Mim(1.75)
    tail_kick:        Mim      = Mim(2.0)
    cancel:           Mim      = Mim(2.5)
    bias_hold:        Mim      = Mim(30.0)
    reference_hold:   Mim      = Mim(30.0)


# sides of the kick MiM on the booster output, for the search
# The kick sets where the cascode gate starts, and so the charge that moves
# before the booster takes control.  ss and ff pull the bucket slope in
# opposite directions, so the side with the smallest worst corner wins.
KICKS = (1.75, 2.0, 2.25)           # um


# ---------------------------------------------------------------- netlist

DIFFUSION = 0.29                    # um, one contacted finger
DEVICES = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "res_xhigh_po", "cap_mim_m3_1"}


def netlist(sizes=Sizes(), template=None):
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column_sinks.spice.j2").read_text()
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(text).render(sizes=sizes, diffusion=DIFFUSION)
    except jinja2.TemplateError as error:
        raise KakapoError(f"the sinks template failed: {error}") from None


# ---------------------------------------------------------------- controls


def pwl(name, node, spans, high=VDD, low=0.0):
    """A PWL source at high inside the spans and low elsewhere."""
    points = [(0.0, high if spans and spans[0][0] <= 0 else low)]
    for first, last in spans:
        if first > 0:
            points += [(first, low), (first + EDGE, high)]
        points += [(last, high), (last + EDGE, low)]
    text = " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def firings(cycles=CYCLES):
    return [(cycle * PERIOD + FIRING[0], cycle * PERIOD + FIRING[1]) for cycle in range(cycles)]


def selections(cycles=CYCLES):
    """Select high through the firings of the even cycles: A on the left bucket, B on the right."""
    return [(max(cycle * PERIOD - (PERIOD - SELECT_EDGE), 0.0), cycle * PERIOD + SELECT_EDGE)
            for cycle in range(0, cycles, 2)]


# ---------------------------------------------------------------- bench


@dataclass(frozen=True)
class Run:
    kind: str                       # level, slope, exchange or held
    left: float                     # V
    right: float                    # V


def runs(levels=LEVELS):
    return ([Run("level", level, level) for level in levels] +
            [Run("slope", *SLOPE), Run("exchange", *EXCHANGE), Run("held", *EXCHANGE)])


def finger(sizes):
    """The model instance of the first main finger of sink A, as ngspice names it."""
    name = "xm1a_1" if sizes.main.fingers > 1 else "xm1a"
    return f"@m.xdut.{name}.msky130_fd_pr__{sizes.main.kind}"


def deck(kit, corner, temperature, sizes=Sizes(), bench=None, dc=True):
    """Every run of one corner in one deck, so the model loads once.

    The buckets are ideal sources, so each figure belongs to the voltage it
    is named by, and the two buckets of one run share the time steps.
    """
    bench = runs() if bench is None else bench
    stop = CYCLES * PERIOD + 1e-9
    lines = [f"* sinks at {corner}", *models(kit, corner, temperature),
             ".include sinks.spice", "",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0",

             # a DC source over each control, so op can hold fire high
             pwl("Vfirewave", "fire_wave", firings()), "Vfire fire fire_wave dc 0",
             pwl("Vfirebwave", "fire_b_wave", firings(), high=0.0, low=VDD), "Vfireb fire_b fire_b_wave dc 0",

             # the gains take 0 for the runs with select held high
             pwl("Vselectwave", "select_wave", selections()),
             "Eselect select_gain 0 select_wave 0 1", "Vselect select select_gain dc 0",
             "Eselectb select_b_gain 0 select_wave 0 -1", f"Vselectb select_b select_b_gain dc {VDD:g}",
             f"Vleft bucket_left 0 {VCM:g}", f"Vright bucket_right 0 {VCM:g}",
             "xdut fire fire_b select select_b bucket_left bucket_right vdd vss sinks",
             ".options reltol=1e-4", "", ".control"]
    if dc:
        device = finger(sizes)
        # each op starts a plot of its own, so the figures travel as variables
        lines += ["op", "let static = -i(vdd)", 'set static = "$&static"',
                  f"alter vfire dc = {VDD:g}", f"alter vfireb dc = {-VDD:g}",
                  "alter vleft dc = 0.19", "op", "let lower = -i(vleft)", 'set lower = "$&lower"',
                  "alter vleft dc = 0.2", "op", "let on = -i(vleft)",
                  f"let gmid = {device}[gm] / {device}[id]",
                  f"let gdsid = {device}[gds] / {device}[id]",
                  'set on = "$&on"', 'set gmid = "$&gmid"', 'set gdsid = "$&gdsid"',
                  "alter vleft dc = 0.21", "op", "let upper = -i(vleft)",
                  "let output = (upper - $lower) / 0.02",
                  "echo dc $static $on $&output $gmid $gdsid",
                  "alter vfire dc = 0", "alter vfireb dc = 0", f"alter vleft dc = {VCM:g}"]
    held = False
    for run in bench:
        if (run.kind == "held") != held:
            held = run.kind == "held"
            lines += [f"alter @eselect[gain] = {0 if held else 1}", f"alter vselect dc = {VDD if held else 0:g}",
                      f"alter @eselectb[gain] = {0 if held else -1}", f"alter vselectb dc = {0 if held else VDD:g}"]
        lines += [f"alter vleft dc = {run.left:g}", f"alter vright dc = {run.right:g}",
                  f"tran {STEP * 1e9:g}n {stop * 1e9:.3f}n",
                  # meas integ over a window is unreliable here, so integrate once and difference
                  "let left = -integ(i(vleft))", "let right = -integ(i(vright))", "let drawn = -integ(i(vdd))"]
        for cycle in COUNTED:
            start, end = cycle * PERIOD, (cycle + 1) * PERIOD
            # le, ge and their kind are operators of ngspice, so no short names
            for vector in ("left", "right", "drawn"):
                lines += [f"meas tran {vector}0 find {vector} at={start * 1e9:.3f}n",
                          f"meas tran {vector}1 find {vector} at={end * 1e9:.3f}n"]
            lines += ["let qleft = left1 - left0", "let qright = right1 - right0", "let qdrawn = drawn1 - drawn0",
                      f"echo row {run.kind} {run.left:g} {run.right:g} {cycle} $&qleft $&qright $&qdrawn"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- printed rows

ROW = re.compile(r"^row\s+(level|slope|exchange|held)\s+(\S+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
DC = re.compile(r"^dc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def number(word, line):
    return packets.number(word, line, "sinks bench")


def rows(log, bench):
    """{(kind, left, right, cycle): (left charge, right charge, supply charge)} for every run and counted cycle.

    A garbled, missing, repeated or non-finite row is refused.
    """
    found = {}
    for line in log.splitlines():
        if not line.startswith("row"):
            continue
        match = ROW.match(line)
        if not match:
            raise KakapoError(f"the sinks bench printed a garbled row: {line.strip()!r}")
        key = (match[1], round(number(match[2], line), 6), round(number(match[3], line), 6), int(match[4]))
        if key in found:
            raise KakapoError(f"the sinks bench printed the row {key} twice")
        found[key] = tuple(number(word, line) for word in match.groups()[4:])
    wanted = [(run.kind, round(run.left, 6), round(run.right, 6), cycle) for run in bench for cycle in COUNTED]
    missing = [key for key in wanted if key not in found]
    if missing or len(found) != len(wanted):
        raise KakapoError(f"the sinks bench printed {len(found)} rows, not {len(wanted)}; missing {missing[:3]}")
    return found


def dc_row(log):
    """Static supply current, sink current while on, output conductance while on, gm/ID and gds/ID of a main finger."""
    matches = [line for line in log.splitlines() if line.startswith("dc ")]
    if len(matches) != 1:
        raise KakapoError(f"the sinks bench printed {len(matches)} dc rows, not 1")
    match = DC.match(matches[0])
    if not match:
        raise KakapoError(f"the sinks bench printed a garbled dc row: {matches[0].strip()!r}")
    return tuple(number(word, matches[0]) for word in match.groups())


# ---------------------------------------------------------------- figures


@dataclass
class Corner:
    corner: str
    temperature: float
    charge: dict = field(default_factory=dict)      # C a firing, by bucket voltage
    slope: float = math.nan                          # C/V, dQ/dV of the bucket difference
    pair: float = math.nan                           # C, sink A less sink B at VCM
    exchange: float = math.nan                       # C, moved by one firing at the exchange pair
    booster: float = math.nan                        # C from vdd a firing, above the static
    static: float = math.nan                         # A, fire low
    on: float = math.nan                             # A, sink current with fire held high
    output: float = math.nan                         # S, with fire held high, at 0.2 V
    gm_id: float = math.nan                          # 1/V, of a main finger while on
    gds_id: float = math.nan                         # 1/V

    @property
    def conductance(self):
        """dQ/dV over the pulse, the conductance that the loop sees."""
        return self.slope / PULSE

    @property
    def node(self):
        """The exchange charge as a node capacitance moved between the buckets."""
        return self.exchange / (EXCHANGE[1] - EXCHANGE[0])

    @property
    def rate(self):
        """Firings a cycle that remove the inflow, at most one."""
        return min(1.0, INFLOW / self.charge[VCM])

    def current(self, rate=None):
        """Mean supply current at a firing rate, by default the one of the inflow."""
        rate = self.rate if rate is None else rate
        return self.static + rate * self.booster / PERIOD


def corner_figures(corner, temperature, found, dc=None):
    result = Corner(corner, temperature)

    def mean(kind, left, right, pick):
        values = [pick(*found[(kind, round(left, 6), round(right, 6), cycle)], cycle) for cycle in COUNTED]
        return float(np.mean(values))

    levels = sorted({key[1] for key in found if key[0] == "level"})
    for level in levels:
        result.charge[level] = mean("level", level, level, lambda left, right, drawn, cycle: (left + right) / 2)

    # select is high in the even cycles, when sink A takes the left bucket
    if VCM in result.charge:
        result.pair = mean("level", VCM, VCM,
                           lambda left, right, drawn, cycle: (left - right) if cycle % 2 == 0 else (right - left))
    difference = lambda left, right, drawn, cycle: right - left
    if ("slope", *SLOPE, COUNTED[0]) in found:
        result.slope = mean("slope", *SLOPE, difference) / (SLOPE[1] - SLOPE[0])
    if ("exchange", *EXCHANGE, COUNTED[0]) in found and ("held", *EXCHANGE, COUNTED[0]) in found:
        # a node carried from one bucket to the other takes C dV from the higher
        # and gives it to the lower at each firing, twice that in the difference
        result.exchange = (mean("exchange", *EXCHANGE, difference) - mean("held", *EXCHANGE, difference)) / 2
    if dc is not None:
        result.static, result.on, result.output, result.gm_id, result.gds_id = dc
        result.booster = float(np.mean([value[2] for key, value in found.items()])) - result.static * PERIOD
    return result


def hand_charge(sizes, static):
    """Each main finger copies the replica, whose current is the static supply current."""
    return sizes.main.fingers * static * PULSE


# ---------------------------------------------------------------- choices


def worst(corners, figure=lambda corner: abs(corner.conductance)):
    """The corner with the largest figure."""
    if not corners:
        raise KakapoError("no corner to judge")
    return max(corners, key=figure)


def best(candidates):
    """The (sizes, corners) whose worst corner has the smallest equivalent conductance."""
    if not candidates:
        raise KakapoError("no candidate sizes to choose from")
    return min(candidates, key=lambda candidate: abs(worst(candidate[1]).conductance))


def limits(corners):
    """(figure, worst value, limit, met) for each limit checked, judged at the worst corner."""
    checks = []
    for name, figure, limit in (
            ("output conductance while on, S", lambda corner: abs(corner.output), CONDUCTANCE_LIMIT),
            ("equivalent conductance dQ/dV / pulse, S", lambda corner: abs(corner.conductance), CONDUCTANCE_LIMIT),
            ("exchange node, F", lambda corner: abs(corner.node), NODE_LIMIT),
            ("mean supply current, A", lambda corner: corner.current(), CURRENT_LIMIT)):
        value = figure(worst(corners, figure))
        checks.append((name, value, limit, value <= limit))
    return checks


def pair_sigma(coefficients, sizes, corner, booster=None):
    """Sigma of the pair's charge difference in C, of the main devices and, where given, the booster pairs.

    The main devices move the charge by gm/ID times their VT difference; a
    booster offset moves the source of the cascodes and so the current of
    the main device by gds/ID times that offset.
    """
    main = sizes.main
    relative = corner.gm_id * coefficients.sigma_vt(main.w * main.fingers, main.l)
    if booster is not None:
        pair = sizes.pair
        relative = math.hypot(relative, corner.gds_id * booster.sigma_vt(pair.w * pair.fingers, pair.l))
    return relative * corner.charge[VCM]


# ---------------------------------------------------------------- runs


def measure(kit, corner, temperature, folder, sizes=Sizes(), bench=None, dc=True, name=None):
    """Figures of one corner from one ngspice run."""
    bench = runs() if bench is None else bench
    name = name or f"sinks_{corner}"
    # a run takes about 150 s of CPU, several times that on a loaded machine
    log = spice.run(deck(kit, corner, temperature, sizes, bench, dc), folder, name, minutes=MINUTES,
                    files={".spiceinit": SPICEINIT, "sinks.spice": netlist(sizes)})
    return corner_figures(corner, temperature, rows(log, bench), dc_row(log) if dc else None)


def characterise(kit, folder, sizes=Sizes(), corners=CORNERS, workers=3):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure, kit, corner, temperature, Path(folder), sizes) for corner, temperature in corners]
        return [job.result() for job in jobs]


def search(kit, folder, kicks=KICKS, corners=CORNERS, workers=3):
    """Each kick of the list at every corner on the slope run alone; the best and every candidate."""
    candidates = [replace(Sizes(), kick=Mim(side)) for side in kicks]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [[pool.submit(measure, kit, corner, temperature, Path(folder) / f"kick_{sizes.kick.side:g}", sizes,
                             [Run("slope", *SLOPE)], False) for corner, temperature in corners]
                for sizes in candidates]
        found = [(sizes, [job.result() for job in row]) for sizes, row in zip(candidates, jobs)]
    return best(found), found


# ---------------------------------------------------------------- record


def record(sizes, corners, coefficients, booster):
    result = {"sizes": asdict(sizes), "pulse_ns": PULSE * 1e9, "corners": {}, "limits": []}
    for corner in corners:
        result["corners"][corner.corner] = {
            "temperature_c":          corner.temperature,
            "charge_fc":              {f"{level:g}": round(value * 1e15, 3) for level, value in corner.charge.items()},
            "hand_charge_fc":         round(hand_charge(sizes, corner.static) * 1e15, 3),
            "slope_fc_per_v":         round(corner.slope * 1e15, 3),
            "conductance_ns":         round(corner.conductance * 1e9, 2),
            "output_ns":              round(corner.output * 1e9, 2),
            "on_ua":                  round(corner.on * 1e6, 4),
            "pair_fc":                float(f"{corner.pair * 1e15:.3g}"),
            "pair_sigma_fc":          round(pair_sigma(coefficients, sizes, corner) * 1e15, 3),
            "pair_sigma_booster_fc":  round(pair_sigma(coefficients, sizes, corner, booster) * 1e15, 3),
            "exchange_fc":            float(f"{corner.exchange * 1e15:.3g}"),
            "exchange_node_ff":       float(f"{corner.node * 1e15:.3g}"),
            "static_ua":              round(corner.static * 1e6, 4),
            "booster_fc":             round(corner.booster * 1e15, 2),
            "rate":                   round(corner.rate, 3),
            "current_ua":             round(corner.current() * 1e6, 4),
            "current_every_cycle_ua": round(corner.current(1.0) * 1e6, 4),
            "gm_id":                  round(corner.gm_id, 2),
            "gds_id":                 round(corner.gds_id, 3)}
    for name, value, limit, met in limits(corners):
        result["limits"].append({"figure": name, "worst": float(f"{value:.4g}"), "limit": limit, "met": met})
    return result


def table(result):
    """The record as aligned text, a corner a column."""
    names = list(result["corners"])
    lines = [f"{'figure':28s}" + "".join(f"{name:>12s}" for name in names)]
    keys = [("charge_fc", level) for level in result["corners"][names[0]]["charge_fc"]]
    keys += [(key, None) for key in result["corners"][names[0]] if key not in ("charge_fc",)]
    for key, level in keys:
        label = f"charge at {level} V, fC" if level else key
        values = [result["corners"][name][key][level] if level else result["corners"][name][key] for name in names]
        lines.append(f"{label:28s}" + "".join(f"{value:>12g}" for value in values))
    for row in result["limits"]:
        lines.append(f"{row['figure']:44s} worst {row['worst']:<10.4g} limit {row['limit']:<8.3g} "
                     f"{'met' if row['met'] else 'MISSED'}")
    return "\n".join(lines)


def main(lut="build/lut", out="build/sinks", kit_name="sky130A", choose=False):
    kit = kits.resolve(kit_name)
    coefficients = pelgrom.load(Path(lut), kit_name, "nfet_01v8")
    booster = pelgrom.load(Path(lut), kit_name, Sizes().pair.kind)
    out = Path(out)
    sizes = Sizes()
    if choose:
        (sizes, _), found = search(kit, out / "search")
        for candidate, corners in found:
            print(f"kick {candidate.kick.side:g} um: " + "  ".join(
                f"{corner.corner} {corner.conductance * 1e9:7.1f} nS" for corner in corners))
        print(f"chosen kick {sizes.kick.side:g} um")
    corners = characterise(kit, out, sizes)
    result = record(sizes, corners, coefficients, booster)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sinks.spice").write_text(netlist(sizes))
    (out / "sinks.json").write_text(json.dumps(result, indent=1) + "\n")
    print(table(result))
    return result

