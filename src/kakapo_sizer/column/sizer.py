# =============================================================================
# sizer.py  column sizing from measured packet tables
# =============================================================================

import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit as kits
from ..errors import KakapoError
from ..lut import pelgrom
from ..units import parse
from . import design, packets, switches
from .spec import FULL_CODE


# ---------------------------------------------------------------- conditions

CORNERS = (("tt", "tt", 27.0), ("ss_hot", "ss", 85.0), ("ff_cold", "ff", -40.0))

# M5 and M6 as fingers of 1/1 um; M14 has as many again for each extra unit of C_REF
FINGERS = (4, 8, 12, 16)

# transfer gates, widths of the lvt nfet and the pfet in um
SWITCHES = ((2.0, 2.0), (3.0, 3.0), (4.0, 4.0), (6.0, 6.0))

SCREEN_BUCKET = 0.25                # V, the bucket of the screening tables

# budgets of architecture sections 4.2 and 4.3, and the rows
LEAK_BUDGET   = 4e-4                # transfer pfets' share of the leak
BOW_BUDGET    = 1.0                 # LSB, half the INL row
INL_LIMIT     = 2.0                 # LSB, the INL row
GAIN_LIMIT    = 3.0                 # %, the gain row
CURRENT_LIMIT = 10e-6               # A, the current row
SLOPE_DROP    = 0.01                # the window ends where a step's slope falls 1 % below the chord
LADDER_LIMIT  = 0.3                 # %, dVREF of the drawn ladder over the corners
LADDER_PASSES = 4
LEAK_AGREEMENT = 0.25               # the separate leak run against the tables

# the separate leak run: one gate, fine bucket steps
FINE_GATE = 0.6


# ---------------------------------------------------------------- fast path
# the searches' picks, given, so that a run measures only the chosen design;
# each must be one of the search's candidates


@dataclass(frozen=True)
class Picks:
    fingers: int = None             # M5 and M6
    gate:    float = None           # um, the transfer gate's nfet and pfet
    current: float = None           # A, the ladder
    widths:  dict = None            # um, each switch of switches.CANDIDATES

    @classmethod
    def parse(cls, fingers=None, gate=None, current=None, widths=None):
        """Picks from the command line's words, each checked against its search."""
        count = None
        if fingers is not None:
            try:
                count = int(fingers)
            except ValueError:
                raise KakapoError(f"--m5-fingers {fingers!r} is not a whole number") from None
        found = None
        if widths is not None:
            found = {}
            for word in widths.split(","):
                key, equals, value = word.partition("=")
                key = key.strip()
                if not equals or not key:
                    raise KakapoError(f"--switch-widths {word!r} is not a switch=um pair")
                if key in found:
                    raise KakapoError(f"--switch-widths gives the {key} switch twice")
                found[key] = parse(value, f"--switch-widths {key}")
        return cls(count, None if gate is None else parse(gate, "--transfer-gate"),
                   None if current is None else parse(current, "--ladder-current"), found).checked()

    def given(self):
        """The picks as words, or none where the searches ran."""
        words = []
        if self.fingers is not None:
            words.append(f"M5 {self.fingers} fingers")
        if self.gate is not None:
            words.append(f"transfer gate {self.gate:g} um")
        if self.current is not None:
            words.append(f"ladder {self.current * 1e6:g} uA")
        if self.widths is not None:
            words.append("switches " + ", ".join(f"{key} {value:g} um" for key, value in self.widths.items()))
        return "; ".join(words)

    def checked(self):
        if self.fingers is not None and self.fingers not in FINGERS:
            raise KakapoError(f"--m5-fingers {self.fingers!r} is not one of the search's "
                              f"{', '.join(str(count) for count in FINGERS)}")
        if self.gate is not None and (self.gate, self.gate) not in SWITCHES:
            raise KakapoError(f"--transfer-gate {self.gate:g} um is not one of the search's "
                              f"{', '.join(f'{gate[0]:g}' for gate in SWITCHES)} um")
        if self.current is not None and not any(math.isclose(self.current, value)
                                                for value in design.LADDER_CURRENTS):
            raise KakapoError(f"--ladder-current {self.current:g} A is not one of the search's "
                              f"{', '.join(f'{value:g}' for value in design.LADDER_CURRENTS)} A")
        if self.widths is not None:
            switches.restricted(self.widths)
        return self


# ---------------------------------------------------------------- figures of a table


def chord(gates, charge, low, high):
    """Slope of the chord between low and high gate, and the bow off it, in charge."""
    inside = (gates >= low - 1e-9) & (gates <= high + 1e-9)
    x, y = gates[inside], charge[inside]
    if len(x) < 3:
        raise KakapoError(f"the table holds {len(x)} gates between {low:g} and {high:g} V, too few for a bow")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    return slope, float(np.max(np.abs(y - (y[0] + slope * (x - x[0])))))


def window_top(gates, charge, low, high):
    """Highest gate up to which no step's slope falls more than SLOPE_DROP below the chord's."""
    slope, _ = chord(gates, charge, low, high)
    inside = (gates >= low - 1e-9) & (gates <= high + 1e-9)
    x, y = gates[inside], charge[inside]
    top = float(x[0])
    for index, step in enumerate(np.diff(y) / np.diff(x)):
        if step / slope < 1 - SLOPE_DROP:
            break
        top = float(x[index + 1])
    return top


def leak(table, gate_low, gate_high):
    """Mean of |dQ/dV_bucket| of one packet over the gate window, in F."""
    inside = (table["gates"] >= gate_low - 1e-9) & (table["gates"] <= gate_high + 1e-9)
    slopes = np.polyfit(table["buckets"], table["charge"][:, inside], 1)[0]
    return float(np.mean(np.abs(slopes)))


def state_leak(higher, lower, state=packets.STATE):
    """dK/dv of the reference pair, from runs with the image bucket higher and lower by state, in F.

    Positive where a larger state removes more, so that the difference decays.
    """
    raised, _, _, _ = reference_figures(higher)
    lowered, _, _, _ = reference_figures(lower)
    return float(np.mean(raised) - np.mean(lowered)) / (2 * state)


def reference_figures(rows):
    """K of each 1-cycle after the settling ones, the mean first and second packets of 1-cycles, supply charge."""
    settled = rows[packets.SETTLE:]
    ones = [row for row in settled if row[1] == 1]
    if not ones:
        raise KakapoError("the reference run holds no decision of 1 after its settling cycles")
    steps = np.array([row[3] - row[2] for row in ones])
    return (steps, float(np.mean([row[2] for row in ones])), float(np.mean([row[3] for row in ones])),
            float(np.mean([row[4] for row in settled])))


def choose(screen, budget=BOW_BUDGET):
    """Within the bow budget at every corner the larger M5, then the smaller switch; else the least bow."""
    worst = {key: max(bows.values()) for key, bows in screen.items()}
    if not worst:
        raise KakapoError("no candidate was screened")
    fitting = [key for key, bow in worst.items() if bow <= budget]
    if fitting:
        return max(fitting, key=lambda key: (key[0], -key[1][0], -key[1][1]))
    return min(worst, key=lambda key: (worst[key], -key[0]))


def headroom(spec, sigma):
    """Counts left in a half at full scale and the top of the gain row, after 3 sigma and the pedestal.

    The pedestal is the least whole count above the 3-sigma offset of a half
    (second review, S4); the offset is M5 against M6 at the gain of a half.
    In gain-only mode the whole conversion is one half.
    """
    halves = 2 if spec.mode == "gain-offset" else 1
    half = spec.cycles / halves
    offset = 3 * sigma * spec.gain / halves
    pedestal = math.floor(offset) + 1
    return half - (FULL_CODE * half * (1 + GAIN_LIMIT / 100) + offset + pedestal), pedestal


def bucket_units(leak_capacitance, unit, budget=LEAK_BUDGET):
    """Units of each bucket: the ripple's 6 pF at least, more where the transfer leak asks for it."""
    needed = math.ceil(leak_capacitance / (budget * unit) - 1e-9)
    return max(design.bucket_units(unit), needed)


def agreement(table_value, separate_value, limit=LEAK_AGREEMENT):
    """Relative difference of the separate run against the tables, refused past limit."""
    if not (np.isfinite(table_value) and np.isfinite(separate_value)) or table_value <= 0 or separate_value <= 0:
        raise KakapoError(f"the leak check has no positive values to compare ({table_value!r}, {separate_value!r})")
    difference = separate_value / table_value - 1
    if abs(difference) > limit:
        raise KakapoError(f"the separate leak run gives {separate_value * 1e15:.3f} fF against the tables' "
                          f"{table_value * 1e15:.3f} fF, {difference:+.0%}, past {limit:.0%}")
    return difference


@dataclass
class CornerResult:
    corner: str
    slope: float                    # F, dQ/dV_gate of a signal packet over the window
    bow: float                      # LSB
    top: float                      # V, top of the linear gate window
    tail: float                     # LSB, what the last TAIL of a transfer still moves
    step: float                     # C, K of one 1-decision at the design taps
    step_spread: float              # C, range of K over the pattern
    gain: float                     # counts/V
    gain_error: float               # %
    leak_capacitance: float         # F, |dQ/dV_bucket| of the packets a cycle
    leak: float                     # a, with the chosen bucket
    leak_parts: dict
    bucket_span: tuple              # V
    packet_current: float           # A, precharge charge a cycle over the cycle
    current: float                  # A, packets and ladder
    ladder_error: float = 0.0       # %, dVREF against its design value
    vref1: float = 0.0              # V, mean tap of the drawn ladder with M14 switching
    dvref: float = 0.0              # V, VREF1 - VREF2 at the transfer ends
    drawn_step: float = 0.0         # C, K with the drawn ladder
    vcm: float = 0.0                # V
    leak_at_gate: float = 0.0       # F, |dQ/dV_bucket| of a signal packet at FINE_GATE from the tables
    first: float = 0.0              # C, mean VREF1 packet of 1-cycles with the drawn ladder
    second: float = 0.0             # C, mean VREF2 packet
    equations: list = field(default_factory=list)


@dataclass
class ColumnResult:
    spec: object
    fingers: int
    switch: tuple
    unit: float
    units: dict
    ladder: design.Ladder
    step_voltage: float             # V, dVREF of the drawn ladder at the transfer ends at tt
    preload: float                  # V
    sigma_offset: float             # V, M5 against M6
    gain_sigma: float               # relative, capacitors and ladder
    corners: dict
    screen: dict
    equations: list
    paths: str
    fine_leak: dict
    tables: dict
    headroom: float = 0.0           # counts left at the top of a half (third review, T4)
    pedestal: int = 0               # counts a half
    margins: dict = field(default_factory=dict)   # headroom of each M5 candidate
    matched: list = field(default_factory=list)   # the candidates with headroom
    loop: dict = field(default_factory=dict)      # loop model's predictions of each corner
    transient: dict = field(default_factory=dict) # corner: the whole column transient against the loop model
    switches: dict = field(default_factory=dict)  # sized switches, design.switch_sizes keys, exchange, reset
    switch_record: dict = field(default_factory=dict)


# ---------------------------------------------------------------- figures of one corner


def figures(spec, units, unit, corner, signal, references, bucket):
    """The predictions of one corner from its tables, for a bucket of that capacitance."""
    gates = signal["gates"]
    low, high = spec.gate_window
    middle_row = int(np.argmin(np.abs(signal["buckets"] - SCREEN_BUCKET)))
    charge = signal["charge"][middle_row]
    slope, bow_charge = chord(gates, charge, low, high)
    lsb = abs(slope) / spec.gain                                     # charge of one code
    bow = bow_charge / lsb
    top = window_top(gates, charge, low, high)
    inside = (gates >= low - 1e-9) & (gates <= high + 1e-9)
    tail_voltage = float(np.max(np.abs(signal["tail"][middle_row][inside])))
    tail = tail_voltage * abs(slope) / lsb

    steps, first, second, reference_supply = reference_figures(references[packets.MIDDLE])
    step = float(np.mean(steps))
    gain = spec.cycles * abs(slope) / step
    gain_error = (gain / spec.gain - 1) * 100

    # leak of the bucket difference: each signal packet against its own
    # bucket, and K against the state after a 1, half the cycles at mid-scale
    signal_leak = leak(signal, low, high)
    reference_leak = state_leak(references[packets.DIFFERENTIAL[0]], references[packets.DIFFERENTIAL[1]])
    capacitances = {"signal": signal_leak, "reference": 0.5 * reference_leak}
    leak_capacitance = sum(capacitances.values())
    parts = {name: value / bucket for name, value in capacitances.items()}

    # bucket span: ripple of one cycle about VCM, and the loop's step
    most = float(np.max(signal["charge"])) + second
    ripple = most / bucket
    span_low, span_high = design.VCM - ripple / 2 - step / bucket, design.VCM + ripple / 2 + step / bucket

    # supply: both signal packets at mid-scale, the reference pair every cycle
    middle = float(np.interp((low + high) / 2, gates, signal["supply"][middle_row]))
    packet_current = (2 * middle + reference_supply) / spec.cycle

    equations = [
        f"slope = (Q({high:g} V) - Q({low:g} V)) / {high - low:.2f} V = {abs(slope) * 1e15:.2f} fF "
        f"against C_packet = {units['packet'] * unit * 1e15:.2f} fF",
        f"K = Q(VREF2) - Q(VREF1) = {second * 1e15:.2f} fC - {first * 1e15:.2f} fC = {step * 1e15:.3f} fC "
        f"(range over the pattern {np.ptp(steps) * 1e15:.3f} fC)",
        f"G = N slope / K = {spec.cycles} x {abs(slope) * 1e15:.2f} fF / {step * 1e15:.3f} fC = {gain:.1f} counts/V, "
        f"{gain_error:+.2f} % against {spec.gain:.1f}",
        f"bow = max |Q - chord| / (slope / G) = {bow_charge * 1e18:.1f} aC / {lsb * 1e18:.1f} aC = {bow:.2f} LSB",
        f"top of the gate window, where a step's slope falls {SLOPE_DROP:.0%} below the chord: {top:.2f} V",
        f"tail = max |V_end - V_end({packets.TAIL * 1e9:g} ns earlier)| x slope / LSB = {tail_voltage * 1e3:.2f} mV x "
        f"{abs(slope) * 1e15:.2f} fF / {lsb * 1e18:.1f} aC = {tail:.2f} LSB",
        f"a = (|dQ/dV_b|_signal + 0.5 dK/dv) / C_bucket = ({signal_leak * 1e15:.3f} + 0.5 x "
        f"{reference_leak * 1e15:.3f}) fF / {bucket * 1e12:.3f} pF = {leak_capacitance / bucket:.2e}",
        f"ripple = (Q_signal,max + Q(VREF2)) / C_bucket = {most * 1e15:.1f} fC / {bucket * 1e12:.3f} pF = "
        f"{ripple * 1e3:.1f} mV",
        f"I_packets = (2 Q_supply,signal({(low + high) / 2:g} V) + Q_supply,reference) / T_cycle = "
        f"({2 * middle * 1e15:.1f} + {reference_supply * 1e15:.1f}) fC / {spec.cycle * 1e9:g} ns = "
        f"{packet_current * 1e6:.3f} uA",
    ]
    column = int(np.argmin(np.abs(gates - FINE_GATE)))
    at_gate = float(abs(np.polyfit(signal["buckets"], signal["charge"][:, column], 1)[0]))
    return CornerResult(corner=corner, slope=abs(slope), bow=bow, top=top, tail=tail, step=step,
                        step_spread=float(np.ptp(steps)), gain=gain, gain_error=gain_error,
                        leak_capacitance=leak_capacitance, leak=leak_capacitance / bucket, leak_parts=parts,
                        bucket_span=(span_low, span_high), packet_current=packet_current, current=packet_current,
                        leak_at_gate=at_gate, equations=equations)


# ---------------------------------------------------------------- sizing


def size_column(spec, folder=None, jobs=2, picks=Picks()):
    """Unit counts, transfer devices, switches and ladder, from packet tables at the three corners.

    The ngspice runs go into folder, or into a scratch folder that is removed.
    Picks, where given, stand for the searches.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="kakapo-column-") as scratch:
            return size_column(spec, scratch, jobs, picks)
    spec = spec.checked()
    picks = picks.checked()
    kit = kits.resolve(spec.pdk)
    coefficients = pelgrom.load(Path(spec.lut), kit.name, "pfet_01v8_lvt")
    folder = Path(folder)
    unit = design.mim_unit(kit)
    units = {"packet": design.PACKET_UNITS, "reference": design.REFERENCE_UNITS, "bucket": design.bucket_units(unit)}
    step_voltage = design.step_voltage(spec)
    reference_units = units["reference"] // units["packet"]

    def paths_of(fingers, switch, ladder, sized=None):
        return design.netlist(design.Sizes(fingers, reference_units * fingers, units, ladder, switch, sized))

    # first ladder from the design taps; the tables take the taps as ideal sources
    preload = units["reference"] * step_voltage / (8 * units["bucket"])
    ladder = design.ladder(kit, step_voltage, preload, unit)
    taps = (design.VREF1, design.VREF1 - step_voltage, design.VCM)

    # M5 and M6 large enough that the top of a half holds the offset (third review, T4)
    margins = {fingers: headroom(spec, coefficients.sigma_vt(fingers * design.FINGER_W, design.TRANSFER_L))
               for fingers in FINGERS}
    tried = FINGERS if picks.fingers is None else (picks.fingers,)
    matched = [fingers for fingers in tried if margins[fingers][0] >= 0] or list(tried)

    with ThreadPoolExecutor(max_workers=jobs) as pool:

        # screen: signal tables at one bucket for every candidate
        pending = {}
        for fingers in matched:
            for switch in (SWITCHES if picks.gate is None else ((picks.gate, picks.gate),)):
                paths = paths_of(fingers, switch, ladder)
                for name, process, temperature in CORNERS:
                    where = folder / "screen" / f"m5_{fingers}_switch_{switch[0]:g}_{switch[1]:g}" / name
                    pending[fingers, switch, name] = pool.submit(
                        packets.signal_table, kit, process, temperature, paths, where, gates=spec.gates,
                        buckets=(SCREEN_BUCKET,), master=spec.master)
        screen = {}
        for (fingers, switch, name), future in pending.items():
            table = future.result()
            slope, bow_charge = chord(table["gates"], table["charge"][0], *spec.gate_window)
            screen.setdefault((fingers, switch), {})[name] = bow_charge / (abs(slope) / spec.gain)
        fingers, switch = choose(screen)

    # every other switch for settling at ss_hot, on the chosen paths
    part_one = design.switch_sizes(design.Sizes(fingers, reference_units * fingers, units, ladder, switch))
    sized, switch_record = switches.size(kit, folder / "switches",
                                         lambda candidate: paths_of(fingers, switch, ladder, candidate),
                                         units["bucket"], spec.lut, jobs, part_one,
                                         choices=switches.CANDIDATES if picks.widths is None else
                                         switches.restricted(picks.widths))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        paths = paths_of(fingers, switch, ladder, sized)

        # whole tables of the chosen paths
        signals, references = {}, {}
        for name, process, temperature in CORNERS:
            base = folder / "tables" / name
            signals[name] = pool.submit(packets.signal_table, kit, process, temperature, paths, base / "signal",
                                        gates=spec.gates, master=spec.master)
            for levels in (packets.MIDDLE, *packets.DIFFERENTIAL):
                references[name, levels] = pool.submit(
                    packets.reference_cycles, kit, process, temperature, paths,
                    base / f"reference_{levels[0]:g}_{levels[1]:g}", *taps, levels, master=spec.master)
        fine = pool.submit(fine_leak, kit, folder, paths, spec.master)
        signals = {name: future.result() for name, future in signals.items()}
        references = {key: future.result() for key, future in references.items()}
        fine = fine.result()

    # bucket from the worst leak, then the preload that follows from it
    def corner_figures(bucket):
        return {name: figures(spec, units, unit, name, signals[name],
                              {level: rows for (corner, level), rows in references.items() if corner == name}, bucket)
                for name, _, _ in CORNERS}

    first = corner_figures(units["bucket"] * unit)
    units["bucket"] = bucket_units(max(abs(result.leak_capacitance) for result in first.values()), unit)
    bucket = units["bucket"] * unit
    preload = units["reference"] * unit * step_voltage / (8 * bucket)
    chosen = corner_figures(bucket)

    # ladder: K at tt that centres the gain errors of the three corners, then
    # the middle segment solved on K from runs of the drawn ladder
    errors = {name: result.gain_error for name, result in chosen.items()}
    centre = (max(errors.values()) + min(errors.values())) / 2
    target = step_voltage * (1 + centre / 100)
    aim = spec.cycles * chosen["tt"].slope / (spec.gain * (1 + (errors["tt"] - centre) / 100))
    for current in (design.LADDER_CURRENTS if picks.current is None else (picks.current,)):
        ladder, runs = solve_ladder(kit, folder / f"ladder_{current * 1e6:g}ua",
                                    lambda drawn: paths_of(fingers, switch, drawn, sized), target, aim, preload, unit,
                                    jobs, spec.master, current)
        spread = max(abs(run[0] / runs["tt"][0] - 1) for run in runs.values()) * 100
        if spread <= LADDER_LIMIT:
            break

    # gain with K from the run of the drawn ladder; dVREF against its value at tt
    for name, result in chosen.items():
        drawn_step, result.vref1, result.vcm, rows = runs[name]
        result.dvref = drawn_step
        drawn_steps, result.first, result.second, _ = reference_figures(rows)
        result.drawn_step = float(np.mean(drawn_steps))
        result.gain = spec.cycles * result.slope / result.drawn_step
        result.gain_error = (result.gain / spec.gain - 1) * 100
        result.ladder_error = (drawn_step / runs["tt"][0] - 1) * 100
        result.equations.append(f"dVREF = {drawn_step * 1e3:.3f} mV at the transfer ends of the drawn ladder with "
                                f"M14 switching, {result.ladder_error:+.3f} % against tt; "
                                f"VREF1 = {result.vref1:.4f} V, VCM = {result.vcm:.4f} V")
        result.equations.append(f"G with the drawn ladder = N slope / K = {spec.cycles} x "
                                f"{result.slope * 1e15:.2f} fF / {np.mean(drawn_steps) * 1e15:.3f} fC = "
                                f"{result.gain:.1f} counts/V, "
                                f"{result.gain_error:+.2f} %")
        result.current = result.packet_current + ladder.current
        result.equations.append(f"I = I_packets + I_ladder = {result.packet_current * 1e6:.3f} uA + "
                                f"{ladder.current * 1e6:g} uA = {result.current * 1e6:.3f} uA")
    fine["difference"] = agreement(chosen["tt"].leak_at_gate, fine["slope"])

    paths = paths_of(fingers, switch, ladder, sized)
    switch_record = switches.reset_at(kit, folder / "switches", switch_record, sized, paths, units["bucket"], jobs)
    sigma = coefficients.sigma_vt(fingers * design.FINGER_W, design.TRANSFER_L)
    margin, pedestal = margins[fingers]
    half = spec.cycles // 2 if spec.mode == "gain-offset" else spec.cycles
    capacitor_sigma = design.capacitor_ratio_sigma(design.MIM_SIDE, design.mim_parameters(kit)[1],
                                                   design.mim_mismatch(kit), units["packet"], units["reference"])
    ladder_sigma = design.ratio_sigma(ladder, design.resistor_mismatch(kit))
    gain_sigma = math.hypot(capacitor_sigma, ladder_sigma)
    worst_leak = max(abs(result.leak_capacitance) for result in chosen.values())
    equations = [
        f"G_spec = 0.94 N / fs = 0.94 x {spec.cycles} / {spec.fs:g} V = {spec.gain:.1f} counts/V",
        f"dVREF = N (C_LEFT + C_RIGHT) / (2 C_REF G) = {spec.cycles} x {2 * units['packet']} / "
        f"(2 x {units['reference']} x {spec.gain:.1f}) = {step_voltage * 1e3:.3f} mV",
        f"C_unit = 2 fF/um2 x (5 + 0.15)^2 um2 = {unit * 1e15:.3f} fF",
        f"C_bucket = max(6 pF, max_corner |dQ/dV_b| / a_budget) = max(6 pF, {worst_leak * 1e15:.3f} fF / "
        f"{LEAK_BUDGET:g}) = {units['bucket']} units = {bucket * 1e12:.3f} pF",
        f"d = K / (8 C_bucket) = {units['reference']} x {unit * 1e15:.3f} fF x {step_voltage * 1e3:.3f} mV / "
        f"(8 x {bucket * 1e12:.3f} pF) = {preload * 1e3:.3f} mV",
        f"sigma(VT5 - VT6) = A_VT / sqrt(W L) = {coefficients.a_vt * 1e3:.2f} mV um / sqrt({fingers} um2) = "
        f"{sigma * 1e3:.2f} mV = {sigma * spec.gain / 2:.2f} counts a half",
        f"headroom = H - (0.94 H (1 + {GAIN_LIMIT:g} %) + 3 sigma + pedestal), H = {half} cycles of a half = "
        f"{half} - ({FULL_CODE * half * (1 + GAIN_LIMIT / 100):.2f} + "
        f"{3 * sigma * spec.gain * half / spec.cycles:.2f} + {pedestal}) = "
        f"{margin:+.2f} counts; "
        + ", ".join(f"{count} fingers {margins[count][0]:+.2f}" for count in FINGERS),
        f"sigma(G) = sqrt(sigma_C^2 + sigma_ladder^2) = sqrt({capacitor_sigma * 100:.3f}^2 + "
        f"{ladder_sigma * 100:.3f}^2) % = {gain_sigma * 100:.3f} %",
        f"separate leak run at {fine['gate']:g} V: {fine['slope'] * 1e15:.3f} fF against the tables' "
        f"{chosen['tt'].leak_at_gate * 1e15:.3f} fF, {fine['difference']:+.1%}",
    ]
    if picks.given():
        equations.append(f"given in place of the searches, each one of their candidates: {picks.given()}")
    tables = {"signal": signals, "reference": references}
    return ColumnResult(spec, fingers, switch, unit, units, ladder, runs["tt"][0], preload, sigma, gain_sigma, chosen,
                        screen, equations, paths, fine, tables, margin, pedestal,
                        {count: found[0] for count, found in margins.items()}, matched, switches=sized,
                        switch_record=switch_record)


def solve_ladder(kit, folder, paths_of, target, aim, preload, unit, jobs=2, master=packets.MASTER,
                 current=design.LADDER_CURRENT):
    """Scale the middle segment until the drawn ladder gives K = aim at tt; then run each corner."""
    ladder = design.ladder(kit, target, preload, unit, current=current)
    rs = design.sheet(kit)
    for index in range(LADDER_PASSES):
        *_, rows = packets.ladder_step(kit, "tt", 27.0, paths_of(ladder), Path(folder) / "ladder" / f"pass_{index}",
                                       master=master)
        drawn = float(np.mean(reference_figures(rows)[0]))
        if abs(drawn / aim - 1) * 100 <= LADDER_LIMIT / 10:
            break

        # dVREF grows as the middle's share of the string, so scale it by more
        resistances = {segment.name: segment.resistance(rs) for segment in ladder.segments}
        share = resistances["vref1_vref2"] / sum(resistances.values())
        resistances["vref1_vref2"] *= (aim / drawn) ** (1 / (1 - share))
        ladder = design.ladder(kit, target, preload, unit, resistances=resistances, current=current)
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(packets.ladder_step, kit, process, temperature, paths_of(ladder),
                                     Path(folder) / "ladder" / name, master=master)
                   for name, process, temperature in CORNERS}
        for name, future in futures.items():
            runs[name] = future.result()
    return ladder, runs


def fine_leak(kit, folder, paths, master=packets.MASTER, gate=FINE_GATE):
    """|dQ/dV_bucket| of one signal packet from a separate run of fine bucket steps at one gate, at tt."""
    table = packets.signal_table(kit, "tt", 27.0, paths, Path(folder) / "fine_leak", gates=(gate,),
                                 buckets=packets.FINE_BUCKETS, name="fine_leak", master=master)
    slope = np.polyfit(table["buckets"], table["charge"][:, 0], 1)[0]
    return {"gate": gate, "slope": float(abs(slope))}
