# =============================================================================
# common_mode.py  common-mode comparator, checked in ngspice
# =============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import comparator, spice
from .. import comparator_sizer as sizer
from ..errors import KakapoError
from . import packets
from .packets import SPICEINIT


# ---------------------------------------------------------------- conditions
# Strobe in PHI1 as the column does, and read the decision at the start of
# PHI3, where the sinks take it.  The inputs move in PHI4 with the clock low.

MASTER      = 50e-9                 # s, master period
PERIOD      = 4 * MASTER            # s, one cycle at 5 MHz
NON_OVERLAP = 2.5e-9                # s
STROBE      = (NON_OVERLAP, MASTER - NON_OVERLAP)
SAMPLE      = 2 * MASTER            # s into the cycle
MOVE        = 3 * MASTER            # s into the cycle
EDGE        = 0.1e-9                # s, of the clock and the inputs
STEP        = 0.1e-9                # s, largest time step
VDD         = 1.8
VCM         = 0.22                  # V, from the ladder

# The sweep climbs in 1 mV steps, each after a preset cycle on the far side
# of VCM, so that every step decides from the opposite state and its time shows.
DIFFERENCES = (-10e-3, 0.0, 10e-3)  # V, left less right
STEPS       = 6                     # steps either side of VCM
RESOLUTION  = 1e-3                  # V, one step
PRESET      = 20e-3                 # V from VCM

# Settle low before the sweeps and force high, low, high, high after them.
# The forced rises give every earlier cycle a later rise of each output, so
# no rise measure can fail.
SETTLE      = (-1, -1, -1)
GUARD       = (1, -1, 1, 1)

CORNERS = (("tt", "tt", 27.0), ("ss_hot", "ss", 85.0), ("ff_cold", "ff", -40.0))


# ---------------------------------------------------------------- limits

DECISION_LIMIT = 15e-9              # s, strobe to output at OVERDRIVE or more
OVERDRIVE      = 1e-3               # V past the threshold
SHIFT_LIMIT    = 2e-3               # V, threshold over the differences
OFFSET_LIMIT   = 15e-3              # V, systematic threshold plus three sigma
HAND_AGREEMENT = 0.30               # the sizer's equations over ngspice, as its predictions
SETTLED        = 0.2                # of VDD, how near its rail an output must sit


@dataclass(frozen=True)
class Conditions:
    """What the comparator command was given: input common mode, overdrive and decision time."""
    vcm:            float = VCM
    overdrive:      float = OVERDRIVE
    decision_limit: float = DECISION_LIMIT


# ---------------------------------------------------------------- schedule


@dataclass(frozen=True)
class Cycle:
    index: int
    kind: str                       # settle, preset, step or guard
    difference: float               # V, left less right
    common: float                   # V, mean of left and right


def schedule(differences=DIFFERENCES, steps=STEPS, vcm=VCM):
    """Every cycle of one corner's run in order."""
    plan = [("settle", 0.0, vcm + side * PRESET) for side in SETTLE]
    for difference in differences:
        for step in range(-steps, steps + 1):
            # step 0 sits on VCM, so it takes the low preset like the steps above
            plan.append(("preset", difference, vcm + (PRESET if step < 0 else -PRESET)))
            plan.append(("step", difference, vcm + step * RESOLUTION))
    plan += [("guard", 0.0, vcm + side * PRESET) for side in GUARD]
    return [Cycle(index, kind, difference, common) for index, (kind, difference, common) in enumerate(plan)]


def measured(cycles):
    """Cycles with a later forced rise of each output, so that their rise measures cannot fail."""
    return [cycle for cycle in cycles if cycle.kind != "guard"]


# ---------------------------------------------------------------- deck


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def strobe_source(cycles):
    points = ["0 0"]
    for cycle in cycles:
        start = cycle.index * PERIOD
        points += [f"{ns(start + STROBE[0])} 0", f"{ns(start + STROBE[0] + EDGE)} {VDD:g}",
                   f"{ns(start + STROBE[1])} {VDD:g}", f"{ns(start + STROBE[1] + EDGE)} 0"]
    return f"Vclk clk 0 pwl({' '.join(points)})"


def input_source(name, node, cycles, sign):
    """Left or right, the common mode plus or minus half the difference, moved in PHI4 before each cycle."""
    level = lambda cycle: cycle.common + sign * cycle.difference / 2
    points = [f"0 {level(cycles[0]):.6g}"]
    for previous, cycle in zip(cycles, cycles[1:]):
        move = previous.index * PERIOD + MOVE
        points += [f"{ns(move)} {level(previous):.6g}", f"{ns(move + EDGE)} {level(cycle):.6g}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def half_crossing(cycle):
    """The strobe's rise through half the supply."""
    return cycle.index * PERIOD + STROBE[0] + EDGE / 2


def deck(kit, corner, temperature, cload, cycles=None, vcm=VCM):
    """One corner's sweeps in one transient, so the models load once."""
    cycles = schedule(vcm=vcm) if cycles is None else cycles
    stop = len(cycles) * PERIOD
    lines = [f"* common-mode comparator at {corner}", f".lib {kit.models} {corner}", f".temp {temperature:g}",
             ".include common_mode_comparator.spice", "",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0", f"Vvcm vcm 0 {vcm:g}",
             strobe_source(cycles),
             input_source("Vleft", "left", cycles, 1), input_source("Vright", "right", cycles, -1),
             "xdut left right vcm clk outp outn vdd vss common_mode_comparator",
             f"Cloadp outp 0 {cload:.4g}", f"Cloadn outn 0 {cload:.4g}",
             ".save v(outp) v(outn) i(vdd)", "", ".control",
             f"tran {STEP * 1e9:g}n {ns(stop + 1e-9)}",
             # meas integ over a window is unreliable here, so integrate once and difference
             "let drawn = -integ(i(vdd))"]
    rising = {cycle.index for cycle in measured(cycles)}
    for cycle in cycles:
        start, index = cycle.index * PERIOD, cycle.index
        lines += [f"meas tran outp_{index} find v(outp) at={ns(start + SAMPLE)}",
                  f"meas tran outn_{index} find v(outn) at={ns(start + SAMPLE)}",
                  f"meas tran first_{index} find drawn at={ns(start)}",
                  f"meas tran last_{index} find drawn at={ns(start + PERIOD)}",
                  f"let charge_{index} = last_{index} - first_{index}",
                  f"echo row {index} $&outp_{index} $&outn_{index} $&charge_{index}"]
        if index in rising:
            # print delays, not times, as echo keeps six digits
            strobe = f"{half_crossing(cycle):.6e}"
            lines += [f"meas tran risep_{index} when v(outp)={VDD / 2:g} rise=1 td={ns(start)}",
                      f"meas tran risen_{index} when v(outn)={VDD / 2:g} rise=1 td={ns(start)}",
                      f"let delayp_{index} = risep_{index} - {strobe}",
                      f"let delayn_{index} = risen_{index} - {strobe}",
                      f"echo rise {index} $&delayp_{index} $&delayn_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- printed rows

ROW  = re.compile(r"^row\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RISE = re.compile(r"^rise\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def number(word, line):
    return packets.number(word, line, "common-mode bench")


def printed(log, prefix, pattern, wanted):
    """{cycle: values} of the lines that start with prefix, each cycle once and no other."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(prefix + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise KakapoError(f"the common-mode bench printed a garbled {prefix} line: {line.strip()!r}")
        index = int(match[1])
        if index in found:
            raise KakapoError(f"the common-mode bench printed the {prefix} of cycle {index} twice")
        found[index] = tuple(number(word, line) for word in match.groups()[1:])
    missing = sorted(set(wanted) - set(found))
    extra = sorted(set(found) - set(wanted))
    if missing or extra:
        raise KakapoError(f"the common-mode bench printed {len(found)} {prefix} lines, not {len(wanted)}, "
                          f"with missing cycles {missing[:3]} and unexpected {extra[:3]}")
    return found


# ---------------------------------------------------------------- decisions


@dataclass(frozen=True)
class Decision:
    cycle: Cycle
    high: bool                      # outp high at the sample
    changed: bool                   # against the cycle before
    time: float                     # s, strobe to the rising output, a changed decision only
    charge: float                   # C from the supply over the cycle

    @property
    def output(self):
        return "outp" if self.high else "outn"


def decisions(log, cycles):
    """Each cycle's settled decision, its time where it changed, and its supply charge."""
    rows = printed(log, "row", ROW, [cycle.index for cycle in cycles])
    rises = printed(log, "rise", RISE, [cycle.index for cycle in measured(cycles)])
    result, before = [], None
    for cycle in cycles:
        outp, outn, charge = rows[cycle.index]
        if outp > (1 - SETTLED) * VDD and outn < SETTLED * VDD:
            high = True
        elif outn > (1 - SETTLED) * VDD and outp < SETTLED * VDD:
            high = False
        else:
            raise KakapoError(f"cycle {cycle.index} has no settled decision at the sample: "
                              f"outp {outp:.3f} V, outn {outn:.3f} V")
        changed = before is not None and high != before
        time = math.nan
        if changed and cycle.index in rises:
            time = rises[cycle.index][0 if high else 1]
            if not 0 < time < SAMPLE - STROBE[0]:
                raise KakapoError(f"cycle {cycle.index} changed to {'outp' if high else 'outn'} high, but that "
                                  f"output rose {time * 1e9:.3f} ns from the strobe, outside the cycle")
        if charge <= 0:
            raise KakapoError(f"cycle {cycle.index} drew {charge:.3g} C from the supply, which is no charge")
        result.append(Decision(cycle, high, changed, time, charge))
        before = high
    return result


def forced(found, vcm=VCM):
    """The settle, preset and guard cycles must decide as their far inputs force."""
    for decision in found:
        if decision.cycle.kind == "step":
            continue
        expected = decision.cycle.common > vcm
        if decision.high != expected:
            raise KakapoError(f"cycle {decision.cycle.index} ({decision.cycle.kind}) at a common mode of "
                              f"{decision.cycle.common:.3f} V decided {decision.output} high, so the sense "
                              f"is swapped or the comparator does not decide")


def threshold(found, difference):
    """The common mode midway between the highest low step and the lowest high step.

    The steps must rise from low decisions to high ones once.  A swapped
    sense, a threshold outside the sweep or a step that decides against its
    neighbours is refused.
    """
    steps = sorted((decision for decision in found
                    if decision.cycle.kind == "step" and decision.cycle.difference == difference),
                   key=lambda decision: decision.cycle.common)
    if not steps:
        raise KakapoError(f"no step of the sweep at a difference of {difference * 1e3:g} mV")
    pattern = "".join("1" if decision.high else "0" for decision in steps)
    shown = f"a difference of {difference * 1e3:g} mV"
    if "1" not in pattern or "0" not in pattern:
        side = "above" if "1" not in pattern else "below"
        raise KakapoError(f"at {shown} the threshold lies {side} the sweep of "
                          f"{steps[0].cycle.common:.3f} to {steps[-1].cycle.common:.3f} V")
    if not re.fullmatch(r"0+1+", pattern):
        raise KakapoError(f"at {shown} the steps do not rise from low to high decisions once: {pattern} "
                          f"from {steps[0].cycle.common:.3f} V upward")
    first = pattern.index("1")
    return (steps[first - 1].cycle.common + steps[first].cycle.common) / 2


# ---------------------------------------------------------------- figures


@dataclass
class Corner:
    corner: str
    thresholds: dict = field(default_factory=dict)      # V, by difference
    decision_outp: float = math.nan                      # s, slowest outp rise at OVERDRIVE or more
    decision_outn: float = math.nan                      # s, slowest outn rise at OVERDRIVE or more
    nearest: float = math.nan                            # s, slowest change at the step next to the threshold
    changing_charge: float = math.nan                    # C, mean of a cycle whose decision changed
    held_charge: float = math.nan                        # C, mean of a cycle whose decision held
    hand_charge: float = math.nan                        # C, the sizer's equation for a changing decision
    hand_decision: float = math.nan                      # s, the sizer's equation at OVERDRIVE
    vcm: float = VCM                                     # V, on the whole input

    @property
    def shift(self):
        """Greatest less least threshold over the differences."""
        return max(self.thresholds.values()) - min(self.thresholds.values())

    @property
    def offset(self):
        """Farthest threshold from VCM."""
        return max(abs(value - self.vcm) for value in self.thresholds.values())

    @property
    def decision(self):
        return max(self.decision_outp, self.decision_outn)

    @property
    def current(self):
        """Supply current at 5 MHz with the decision changing every cycle."""
        return self.changing_charge / PERIOD

    @property
    def held_current(self):
        return self.held_charge / PERIOD

    @property
    def charge_ratio(self):
        return self.hand_charge / self.changing_charge

    @property
    def decision_ratio(self):
        return self.hand_decision / self.decision


def slowest(times, what):
    if not times:
        raise KakapoError(f"no {what} to judge")
    return max(times)


def corner_figures(name, found, differences=DIFFERENCES, conditions=Conditions()):
    forced(found, conditions.vcm)
    result = Corner(name, vcm=conditions.vcm)
    for difference in differences:
        result.thresholds[difference] = threshold(found, difference)

    # overdrive from the threshold of the decision's own difference
    changed = [decision for decision in found if decision.changed and decision.cycle.kind in ("preset", "step")]
    far, near = [], []
    for decision in changed:
        overdrive = abs(decision.cycle.common - result.thresholds[decision.cycle.difference])
        (far if overdrive >= conditions.overdrive - 1e-9 else near).append(decision)
    result.decision_outp = slowest([each.time for each in far if each.high], "rise of outp at 1 mV or more")
    result.decision_outn = slowest([each.time for each in far if not each.high], "rise of outn at 1 mV or more")
    result.nearest = slowest([each.time for each in near], "change at the step next to the threshold")

    # the first settle cycle starts from the initial state, so it is not counted
    counted = found[1:]
    result.changing_charge = mean([each.charge for each in counted if each.changed], "changing decision")
    result.held_charge = mean([each.charge for each in counted if not each.changed], "held decision")
    return result


def mean(values, what):
    if not values:
        raise KakapoError(f"no cycle with a {what} to take the charge of")
    return sum(values) / len(values)


# ---------------------------------------------------------------- hand estimate


def candidate(sizes):
    """The sizer's candidate of these sizes, for its charge equation."""
    checked = comparator.checked_sizes(sizes)
    found = sizer.Candidate(checked["input"]["l"], checked["input"]["fingers"], checked["tail"]["l"],
                            checked["tail"]["fingers"], checked["latch"]["l"], checked["cross"]["fingers"])
    if found.sizes() != checked:
        raise KakapoError("the sizes are not of the sizer's form, so its charge equation does not hold for them")
    return found


def hand(sizes, cload, lut, kit, conditions=Conditions()):
    """{corner: prediction} of the sizer's equations with no wiring, as the bench's netlist has none.

    Its charge is that of a decision with one output rising, and its
    decision time that at the overdrive of the conditions.
    """
    spec = sizer.ComparatorSpec(cload=cload, cm=conditions.vcm, overdrive=conditions.overdrive, lut=str(lut),
                                pdk=kit.name).checked()
    tables = sizer.load_corners(spec, kit)
    chosen = candidate(sizes)
    return {name: sizer.predict(chosen, tables[name], spec) for name, _, _ in CORNERS}


# ---------------------------------------------------------------- limits


def worst(corners, figure):
    """The corner with the greatest figure; a figure that is not finite is refused."""
    if not corners:
        raise KakapoError("no corner to judge")

    # max() passes over a NaN that follows a number, so refuse it first
    for corner in corners:
        if not math.isfinite(figure(corner)):
            raise KakapoError(f"the common-mode comparator has no finite figure to judge at {corner.corner}")
    return max(corners, key=figure)


def limits(corners, sigma, conditions=Conditions()):
    """(figure, worst corner, worst value, limit, met) for each limit, judged at its worst corner."""
    checks = []
    at = f"{conditions.overdrive * 1e3:g} mV"
    for name, figure, limit in (
            (f"decision time at {at} or more, s", lambda corner: corner.decision, conditions.decision_limit),
            ("threshold shift over the differences, V", lambda corner: corner.shift, SHIFT_LIMIT),
            ("threshold off VCM plus 3 sigma, V", lambda corner: corner.offset + 3 * sigma, OFFSET_LIMIT),
            ("charge, hand over ngspice less 1", lambda corner: abs(corner.charge_ratio - 1), HAND_AGREEMENT),
            ("decision time, hand over ngspice less 1", lambda corner: abs(corner.decision_ratio - 1),
             HAND_AGREEMENT)):
        chosen = worst(corners, figure)
        # the hand figures come from numpy, whose floats and bools JSON refuses
        value = float(figure(chosen))
        checks.append((name, chosen.corner, value, limit, bool(value < limit)))
    return checks


def refuse(checks):
    """KakapoError naming every missed limit."""
    missed = [f"{name} {value:.4g} at {corner} against {limit:g}" for name, corner, value, limit, met in checks
              if not met]
    if missed:
        raise KakapoError("the common-mode comparator misses " + " and ".join(missed))


# ---------------------------------------------------------------- runs


def measure(kit, corner, process, temperature, sizes, cload, folder, conditions=Conditions()):
    """Figures of one corner from one ngspice run."""
    cycles = schedule(vcm=conditions.vcm)
    log = spice.run(deck(kit, process, temperature, cload, cycles, conditions.vcm), folder, f"common_mode_{corner}",
                    files={".spiceinit": SPICEINIT,
                           "common_mode_comparator.spice": comparator.netlist(sizes, common_mode=True)})
    return corner_figures(corner, decisions(log, cycles), conditions=conditions)


def characterise(kit, sizes, cload, sigma, lut, folder, corners=CORNERS, conditions=Conditions()):
    """Every corner one run at a time, the hand estimate beside each; the figures and the limits."""
    predictions = hand(sizes, cload, lut, kit, conditions)
    found = []
    for corner, process, temperature in corners:
        figures = measure(kit, corner, process, temperature, sizes, cload, Path(folder), conditions)
        figures.hand_charge = predictions[corner].charge
        figures.hand_decision = predictions[corner].t_decide
        found.append(figures)
    return found, limits(found, sigma, conditions)


# ---------------------------------------------------------------- record


def record(corners, checks, sigma, cload, conditions=Conditions()):
    result = {"vcm_v": conditions.vcm, "overdrive_mv": round(conditions.overdrive * 1e3, 4),
              "decision_limit_ns": round(conditions.decision_limit * 1e9, 4),
              "cload_ff": round(cload * 1e15, 3), "sigma_os_mv": round(sigma * 1e3, 3),
              "period_ns": round(PERIOD * 1e9, 3), "strobe_ns": [round(edge * 1e9, 3) for edge in STROBE],
              "corners": {}, "limits": []}
    for corner in corners:
        result["corners"][corner.corner] = {
            "threshold_mv":         {f"{difference * 1e3:g}": round((value - corner.vcm) * 1e3, 2)
                                     for difference, value in corner.thresholds.items()},
            "shift_mv":             round(corner.shift * 1e3, 2),
            "decision_outp_ns":     round(corner.decision_outp * 1e9, 3),
            "decision_outn_ns":     round(corner.decision_outn * 1e9, 3),
            "nearest_ns":           round(corner.nearest * 1e9, 3),
            "hand_decision_ns":     round(corner.hand_decision * 1e9, 3),
            "changing_charge_fc":   round(corner.changing_charge * 1e15, 2),
            "held_charge_fc":       round(corner.held_charge * 1e15, 2),
            "hand_charge_fc":       round(corner.hand_charge * 1e15, 2),
            "current_ua":           round(corner.current * 1e6, 4),
            "held_current_ua":      round(corner.held_current * 1e6, 4)}
    for name, corner, value, limit, met in checks:
        result["limits"].append({"figure": name, "corner": corner, "worst": float(f"{value:.4g}"), "limit": limit,
                                 "met": met})
    return result


def table(result):
    """The record as aligned text, a corner a column."""
    names = list(result["corners"])
    lines = [f"{'figure':30s}" + "".join(f"{name:>12s}" for name in names)]
    first = result["corners"][names[0]]
    for difference in first["threshold_mv"]:
        label = f"threshold - VCM at {difference} mV, mV"
        lines.append(f"{label:30s}" + "".join(f"{result['corners'][name]['threshold_mv'][difference]:>12g}"
                                             for name in names))
    for key in first:
        if key != "threshold_mv":
            lines.append(f"{key:30s}" + "".join(f"{result['corners'][name][key]:>12g}" for name in names))
    for row in result["limits"]:
        lines.append(f"{row['figure']:44s} worst {row['worst']:<10.4g} at {row['corner']:<8s} "
                     f"limit {row['limit']:<8.3g} {'met' if row['met'] else 'MISSED'}")
    return "\n".join(lines) + "\n"
