# =============================================================================
# reference.py  shared reference cell and its 16-column bench
# =============================================================================

import json
import math
import re
import tomllib
from types import SimpleNamespace
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

import jinja2
import numpy as np

from .. import spice
from ..errors import KakapoError
from . import design, packets


# ---------------------------------------------------------------- conditions

COLUMNS      = 16                   # columns of a tile on one cell
VDD          = 1.8
LINE_LIMIT   = 0.3                  # %, dVREF at the transfer ends against tt
RESET_LIMIT  = 512                  # master periods, the reset to 0.1 mV
RESET_ERROR  = 1e-4                 # V, each plate against its tap
SAMPLES      = 30                   # mismatch draws at tt
SEED         = 11
CURRENT_LINE = 0.8e-6               # A a column, architecture section 4.4
CONVERSION   = 204.8e-6             # s, 1024 cycles of 200 ns

# the bench: settling cycles with every decision 1, then the sizer's pattern
SETTLE       = 12
SETTLE_FROM  = 4                    # from the lines of an earlier run
PATTERN      = packets.PATTERN
BENCH_BUCKET = packets.BENCH_BUCKET
STEP         = 0.2e-9               # s, largest time step
OPTIONS      = "klu"                # same timepoints and plates as the default (tool notes)

CORNERS = (("tt", "tt", 27.0), ("ss_hot", "ss", 85.0), ("ff_cold", "ff", -40.0))

# decoupling MiM of the cell, in units of 20 x 20 um
CELL_UNIT_SIDE = 20.0               # um
DECOUPLING = {"fine": 8, "reference": 2, "coarse": 12, "common": 6}

# buffers: five-transistor OTAs, every finger its own instance
def fet(kind, w, l, fingers=1):
    return {"kind": kind, "w": w, "l": l, "fingers": fingers}


BUFFERS = {
    "bias":      fet("nfet_01v8", 1.0, 4.0),
    "bias_p":    fet("pfet_01v8", 1.0, 4.0),
    "n_input":   fet("nfet_01v8", 4.0, 1.0, 2),
    "n_load":    fet("pfet_01v8", 2.0, 2.0, 2),
    "n_tail":    fet("nfet_01v8", 1.0, 4.0, 4),
    "low_input": fet("nfet_01v8_lvt", 4.0, 1.0, 2),
    "low_load":  fet("pfet_01v8", 2.0, 2.0, 4),
    "low_tail":  fet("nfet_01v8", 1.0, 4.0, 2),
    "p_input":   fet("pfet_01v8", 8.0, 0.5, 4),
    "p_load":    fet("nfet_01v8", 2.0, 2.0, 2),
    "p_tail":    fet("pfet_01v8", 1.0, 4.0, 4),
    "p_boost":   fet("pfet_01v8", 1.0, 4.0, 64),
    "p_enable":  fet("pfet_01v8", 4.0, 0.15, 2),
    "logic_n":   fet("nfet_01v8", 0.42, 0.15),
    "logic_p":   fet("pfet_01v8", 0.84, 0.15),
}

BIAS_CURRENT = 0.5e-6               # A, one tail finger's share
BIAS_VGS     = 0.62                 # V, of the bias diode, for its resistor
PRELOAD_CURRENT = 0.5e-6            # A, through the preload string
LADDER_CURRENT = 8e-6               # A, of the precision string

# the string's ratio sigma falls as the width, at one resistance, so the
# shared string takes the wider body (architecture section 4.2, 0.25 %)
LADDER_WIDTHS  = (5.73,)            # um
SINK_CURRENT   = 0.8e-6              # A, coarse2 to vss, the sources' charge of 16 columns


# ---------------------------------------------------------------- design


@dataclass
class Cell:
    ladder: list                    # design.Segment, vdd to vss through the fine taps
    bias: list                      # design.Segment, vdd to the bias diode
    preload: list                   # design.Segment, vcm_high to vss
    sink: list                      # design.Segment, coarse2 to vss
    current: float                  # A, of the precision string
    decoupling: dict = field(default_factory=lambda: dict(DECOUPLING))
    buffers: dict = field(default_factory=lambda: {key: dict(value) for key, value in BUFFERS.items()})

    def segment(self, name):
        return next(segment for segment in self.ladder if segment.name == name)


def segments(kit, taps, current, resistances=None, widths=design.RESISTOR_WIDTHS):
    """design.Segment of a string through the taps [(name, volts)], resistances replacing the solved ones."""
    rs = design.sheet(kit)
    wanted = {f"{top}_{bottom}": (high - low) / current for (top, high), (bottom, low) in zip(taps, taps[1:])}
    wanted |= resistances or {}
    total = sum(wanted.values())
    span = taps[0][1] - taps[-1][1]
    found = []
    for (top, _), (bottom, _) in zip(taps, taps[1:]):
        name = f"{top}_{bottom}"
        width, parallel, pieces, length = design.drawn(name, wanted[name], rs, widths)
        found.append(design.Segment(name, top, bottom, span * wanted[name] / total, length, pieces, width, parallel))
    return found


def cell(kit, vref1, vref2, preload, current=LADDER_CURRENT, resistances=None, sink_current=None):
    """The cell for fine taps at vref1 and vref2 and a preload of VCM +/- preload."""
    sink_current = SINK_CURRENT if sink_current is None else sink_current
    taps = [("vdd", VDD), ("vref1", vref1), ("vref2", vref2), ("vcm_ref", design.VCM), ("vss", 0.0)]
    if not all(taps[index][1] > taps[index + 1][1] for index in range(len(taps) - 1)):
        raise KakapoError(f"the reference cell's taps do not fall from VDD to VSS: {taps}")
    bias = segments(kit, [("vdd", VDD), ("bias", BIAS_VGS)], BIAS_CURRENT)
    common = segments(kit, [("vcm_high", design.VCM + preload), ("vcm", design.VCM),
                            ("vcm_low", design.VCM - preload), ("vss", 0.0)], PRELOAD_CURRENT)
    sink = segments(kit, [("coarse2", vref2), ("vss", 0.0)], sink_current)
    return Cell(segments(kit, taps, current, resistances, LADDER_WIDTHS), bias, common, sink, current)


def resistances(kit, found):
    rs = design.sheet(kit)
    return {segment.name: segment.resistance(rs) for segment in found.ladder}


def netlist(found, template=None):
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/reference_cell.spice.j2").read_text()
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(text).render(
            ladder=SimpleNamespace(segments=found.ladder), bias=SimpleNamespace(segments=found.bias),
            preload=SimpleNamespace(segments=found.preload), sink=SimpleNamespace(segments=found.sink),
            buffers=found.buffers,
            decoupling=found.decoupling, diffusion=design.DIFFUSION, mim_side=CELL_UNIT_SIDE)
    except jinja2.TemplateError as error:
        raise KakapoError(f"the reference cell template failed: {error}") from None


# ---------------------------------------------------------------- bench
# the cell loaded by 16 reference paths driven as in operation, each with its
# own bench buckets; column 0's buckets give K


def bench_deck(kit, corner, temperature, pattern=PATTERN, settle=SETTLE, master=packets.MASTER,
               columns=COLUMNS, drive=packets.GATE_DRIVE, options=OPTIONS, start=None, models=None):
    """Whole cycles of the cell and the paths: dVREF at each transfer end, K, the cell's current."""
    phi, period = packets.phases(master), 4 * master
    decisions = (1,) * settle + tuple(pattern)
    cycles = len(decisions)
    lines = [f"* reference cell with {columns} reference paths at {corner}",
             *(models or packets.models(kit, corner, temperature)), ".include paths.spice",
             ".include reference.spice",
             *([f".options {options}"] if options else []), "",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0", "Vcell vdd_cell vdd 0",

             # the fine taps through meters, so their charge a cycle is read
             "xcell tap1 tap2 coarse1 coarse2 vcm_high vcm vcm_low vss vdd_cell vss reference_cell",
             "Vfine1 tap1 vref1 0", "Vfine2 tap2 vref2 0",
             *packets.reference_drive(phi, period, decisions, drive),
             f"Vlevel level 0 {design.VCM + 0.03:g}",
             ".model bench_switch sw vt=0.5 vh=0 ron=10 roff=1e15"]
    for column in range(columns):
        lines += [f"xpath{column} precharge precharge_b transfer transfer_b first_coarse first_coarse_b first first_b "
                  f"second_coarse second_coarse_b second second_b to_image to_reset to_dump drain_reset coarse1 "
                  f"coarse2 vref1 vref2 vcm image{column} reset{column} vdd vss reference_packet",
                  f"Csource{column} xpath{column}.source 0 {packets.SOURCE_WIRING:g}",
                  f"Cdrain{column} xpath{column}.drain 0 {packets.DRAIN_WIRING:g}",
                  f"Cimage{column} image{column} 0 {BENCH_BUCKET:g}", f"Creset{column} reset{column} 0 {BENCH_BUCKET:g}",
                  f"Simage{column} image{column} level bench_reset 0 bench_switch",
                  f"Sreset{column} reset{column} level bench_reset 0 bench_switch"]
    if start is not None:
        # the lines where a run of this cell left them, so fewer cycles settle
        first, second, coarse1, coarse2, common = start
        lines.append(f".ic v(tap1)={first:.5f} v(vref1)={first:.5f} v(tap2)={second:.5f} v(vref2)={second:.5f} "
                     f"v(coarse1)={coarse1:.5f} v(coarse2)={coarse2:.5f} v(vcm)={common:.5f}")
    lines += ["", ".control", f"tran {STEP * 1e9:g}n {cycles * period * 1e9:g}n",
              "let drawn = -integ(i(Vcell))", "let fine1 = integ(i(Vfine1))", "let fine2 = integ(i(Vfine2))"]
    for cycle in range(cycles):
        base = cycle * period
        lines += packets.packet_measures(phi, cycle, base, "image0", "reset0")
        lines += [f"meas tran upper{cycle} find v(vref1) at={(base + phi[2][1]) * 1e9:g}n",
                  f"meas tran lower{cycle} find v(vref2) at={(base + phi[4][1]) * 1e9:g}n"]
        for name in ("drawn", "fine1", "fine2"):
            lines += [f"meas tran {name}s{cycle} find {name} at={base * 1e9:g}n",
                      f"meas tran {name}e{cycle} find {name} at={(base + period) * 1e9:g}n",
                      f"let {name}{cycle} = {name}e{cycle} - {name}s{cycle}"]
        lines.append(f"echo cycle {cycle} {decisions[cycle]} $&q{cycle}first $&q{cycle}second $&upper{cycle} "
                     f"$&lower{cycle} $&drawn{cycle} $&fine1{cycle} $&fine2{cycle}")
    begin, end = settle * period * 1e9, cycles * period * 1e9
    lines += [f"meas tran mean1 avg v(vref1) from={begin:g}n to={end:g}n",
              f"meas tran mean2 avg v(vref2) from={begin:g}n to={end:g}n",
              f"meas tran coarse1mean avg v(coarse1) from={begin:g}n to={end:g}n",
              f"meas tran coarse2mean avg v(coarse2) from={begin:g}n to={end:g}n",
              f"meas tran vcmmean avg v(vcm) from={begin:g}n to={end:g}n",
              "echo lines $&mean1 $&mean2 $&coarse1mean $&coarse2mean $&vcmmean", ".endc", ".end", ""]
    return "\n".join(lines)


LINES = re.compile(r"^lines((?:\s+\S+){5})\s*$", re.M)


@dataclass
class Bench:
    corner: str
    step: float                     # V, mean dVREF at the transfer ends over the pattern
    charge: float                   # C, mean K of column 0 over its decisions of 1
    current: float                  # A, the cell's mean supply
    fine: tuple                     # C a cycle into each fine tap from the columns
    taps: tuple                     # V, mean vref1, vref2, coarse1, coarse2, vcm
    steps: list                     # V, dVREF of each pattern cycle


def bench_figures(log, corner, settle=SETTLE, pattern=PATTERN, master=packets.MASTER, **_):
    """The figures of one bench run; a missing or garbled line is refused."""
    rows = packets.indexed(log, "cycle", settle + len(pattern), 8, "reference cell bench")
    if any(row[1] not in (0.0, 1.0) for row in rows):
        raise KakapoError("the reference cell bench printed a decision that is neither 0 nor 1")
    counted = rows[settle:]
    ones = [row for row in counted if row[1] == 1.0]
    if not ones:
        raise KakapoError("the reference cell bench counted no decision of 1")
    match = LINES.search(log)
    if not match:
        raise KakapoError("the reference cell bench printed no line levels")
    taps = tuple(packets.number(word, match[0], "reference cell bench") for word in match[1].split())
    steps = [row[4] - row[5] for row in counted]
    period = 4 * master
    return Bench(corner, float(np.mean(steps)), float(np.mean([row[3] - row[2] for row in ones])),
                 float(np.mean([row[6] for row in counted])) / period,
                 (float(np.mean([row[7] for row in counted])), float(np.mean([row[8] for row in counted]))),
                 taps, steps)


def bench(kit, corner, process, temperature, paths, found, folder, **keywords):
    """The bench of the cell, or of a cell netlist given as text, at one corner."""
    deck = bench_deck(kit, process, temperature, **keywords)
    text = found if isinstance(found, str) else netlist(found)
    log = spice.run(deck, folder, f"reference_{corner}", minutes=40,
                    files={".spiceinit": packets.SPICEINIT, "paths.spice": paths, "reference.spice": text})
    return bench_figures(log, corner, **keywords)


# ---------------------------------------------------------------- solve
# the middle of the string scaled until column 0's K is the sizer's aim at
# tt, then every corner with the same cell


SOLVE_PASSES    = 4
SOLVE_TOLERANCE = 0.03              # %, K against its aim at tt


def solve(kit, folder, paths, aim, vref1, vref2, preload, current=LADDER_CURRENT, jobs=3, master=packets.MASTER,
          passes=SOLVE_PASSES, runner=None):
    """The cell whose bench gives K = aim at tt, and its bench at every corner."""
    runner = runner or bench
    found = cell(kit, vref1, vref2, preload, current)
    rs = design.sheet(kit)
    trials = []
    start = None
    for index in range(passes):
        result = runner(kit, "tt", "tt", 27.0, paths, found, Path(folder) / f"pass_{index}", master=master,
                        **settling(start))
        start = result.taps
        trials.append((found, result))
        if abs(result.charge / aim - 1) * 100 <= SOLVE_TOLERANCE:
            break

        # first K as the middle's share of the string, then the secant
        # through the last two passes, since the lift of the taps moves too
        wanted = {segment.name: segment.resistance(rs) for segment in found.ladder}
        if len(trials) < 2:
            share = wanted["vref1_vref2"] / sum(wanted.values())
            wanted["vref1_vref2"] *= (aim / result.charge) ** (1 / (1 - share))
        else:
            (before, earlier), (now, later) = [(trial.segment("vref1_vref2").resistance(rs), run.charge)
                                               for trial, run in trials[-2:]]
            if later == earlier:
                raise KakapoError("the reference cell's K did not move with its middle segment")
            wanted["vref1_vref2"] = now + (aim - later) * (now - before) / (later - earlier)
        found = cell(kit, vref1, vref2, preload, current, resistances=wanted)
    else:
        raise KakapoError(f"the reference cell gave K = {trials[-1][1].charge * 1e15:.3f} fC at tt after "
                          f"{passes} passes, not within {SOLVE_TOLERANCE:g} % of {aim * 1e15:.3f} fC")
    runs = {"tt": trials[-1][1]}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(runner, kit, name, process, temperature, paths, found, Path(folder) / name,
                                     master=master, **settling(start))
                   for name, process, temperature in CORNERS if name != "tt"}
        runs |= {name: future.result() for name, future in futures.items()}
    return found, runs, trials


def settling(start):
    """Bench keywords: a whole settling from the operating point, or a short one from where a run ended."""
    return {"settle": SETTLE} if start is None else {"settle": SETTLE_FROM, "start": start}


def line_errors(runs):
    """{corner: %} of dVREF at the transfer ends against tt."""
    if "tt" not in runs:
        raise KakapoError("the reference cell's line is judged against tt, which was not run")
    return {name: (run.step / runs["tt"].step - 1) * 100 for name, run in runs.items()}


# ---------------------------------------------------------------- mismatch
# the cell alone at its operating point, fresh mismatch at each pass: the
# fine step of the string and the offset of each buffer


def mismatch_deck(kit, samples=SAMPLES, seed=SEED):
    lines = ["* reference cell mismatch at tt",
             *[line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in packets.models(kit, "tt", 27.0)],
             ".include reference.spice", "", f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0",
             "xcell vref1 vref2 coarse1 coarse2 vcm_high vcm vcm_low vss vdd vss reference_cell",
             "", ".control", f"setseed {seed}", "let sample = 0", f"repeat {samples}", "reset", "op",
             "let step = v(vref1) - v(vref2)", "let first = v(coarse1) - v(vref1)",
             "let second = v(coarse2) - v(vref2)", "let common = v(vcm) - v(xcell.vcm_ref)",
             "echo sample $&sample $&step $&first $&second $&common", "let sample = sample + 1", "end",
             ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Mismatch:
    steps: list                     # V, the fine step of each sample
    offsets: dict                   # V, each buffer's offset in each sample

    @property
    def sigma(self):
        """Relative sigma of the fine step."""
        return float(np.std(self.steps, ddof=1) / np.mean(self.steps))


def mismatch_figures(log, samples=SAMPLES):
    rows = packets.indexed(log, "sample", samples, 4, "reference cell mismatch run")
    steps = [row[1] for row in rows]
    if len(set(steps)) < 2:
        raise KakapoError("the reference cell mismatch run drew the same step in every sample, so no mismatch")
    return Mismatch(steps, {"coarse1": [row[2] for row in rows], "coarse2": [row[3] for row in rows],
                            "common": [row[4] for row in rows]})


def mismatch(kit, found, folder, samples=SAMPLES, seed=SEED):
    log = spice.run(mismatch_deck(kit, samples, seed), folder, "mismatch",
                    files={".spiceinit": packets.SPICEINIT, "reference.spice": netlist(found)})
    return mismatch_figures(log, samples)


# ---------------------------------------------------------------- reset
# the plates of 16 columns from a worst state onto the preload taps


RESET_START  = (0.38, 0.12)         # V, plate_left and plate_right
RESET_SPAN   = 60e-6                # s, run length
RESET_POINTS = 160                  # errors read over the run
RESET_OPEN   = 2e-6                 # s, before the reset closes
RESET_STEADY = 0.8                  # of the run, from where the taps must stand still


def plate_side(bucket):
    """Side in um of one MiM of the bucket's capacitance, at the kit's 2 fF/um2 on (w + 0.15)^2."""
    return math.sqrt(bucket / 2e-15) - 0.15


def reset_deck(kit, corner, temperature, bucket, switch, columns=COLUMNS, master=packets.MASTER):
    side = plate_side(bucket)
    lines = [f"* plates of {columns} columns reset onto the reference cell at {corner}",
             *packets.models(kit, corner, temperature), ".include reference.spice", "",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0",

             # the plates held apart until the taps have been read
             f"Vreset reset 0 pwl(0 0 {RESET_OPEN * 1e9:g}n 0 {(RESET_OPEN + 1e-9) * 1e9:g}n {VDD:g})",
             "xcell vref1 vref2 coarse1 coarse2 vcm_high vcm vcm_low reset vdd vss reference_cell"]
    for column in range(columns):
        lines += [f"XCL{column} left{column} vss sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
                  f"XCR{column} right{column} vss sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"]
        for plate, tap in (("left", "vcm_high"), ("right", "vcm_low")):
            for finger in range(switch["fingers"]):
                lines.append(f"XM{plate}{column}_{finger} {plate}{column} reset {tap} vss sky130_fd_pr__{switch['kind']} "
                             f"w={switch['w']:g} l={switch['l']:g}")
    lines += [f".ic " + " ".join(f"v(left{column})={RESET_START[0]:g} v(right{column})={RESET_START[1]:g}"
                                 for column in range(columns)),
              "", ".control", f"tran 20n {(RESET_OPEN + RESET_SPAN + 0.1e-6) * 1e6:g}u",
              f"meas tran h0 find v(vcm_high) at={(RESET_OPEN + RESET_SPAN) * 1e9:g}n",
              f"meas tran w0 find v(vcm_low) at={(RESET_OPEN + RESET_SPAN) * 1e9:g}n",
              f"meas tran h1 find v(vcm_high) at={(RESET_OPEN + RESET_STEADY * RESET_SPAN) * 1e9:g}n",
              f"meas tran w1 find v(vcm_low) at={(RESET_OPEN + RESET_STEADY * RESET_SPAN) * 1e9:g}n",
              "echo taps $&h0 $&w0 $&h1 $&w1",
              f"meas tran before avg i(Vdd) from={RESET_OPEN / 4 * 1e9:g}n to={RESET_OPEN * 1e9:g}n",
              f"meas tran during avg i(Vdd) from={(RESET_OPEN + RESET_STEADY * RESET_SPAN) * 1e9:g}n "
              f"to={(RESET_OPEN + RESET_SPAN) * 1e9:g}n",
              "echo supply $&before $&during"]
    for index in range(1, RESET_POINTS + 1):
        time = RESET_SPAN * index / RESET_POINTS
        lines += [f"meas tran l{index} find v(left0) at={(RESET_OPEN + time) * 1e9:g}n",
                  f"meas tran r{index} find v(right0) at={(RESET_OPEN + time) * 1e9:g}n",
                  f"echo point {index - 1} {time:g} $&l{index} $&r{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


TAPS = re.compile(r"^taps\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


SUPPLY = re.compile(r"^supply\s+(\S+)\s+(\S+)\s*$", re.M)


def reset_boost(log):
    """Supply current that the reset adds to the cell, A."""
    match = SUPPLY.search(log)
    if not match:
        raise KakapoError("the reset run printed no supply")
    before, during = (-packets.number(word, match[0], "reset run") for word in match.groups())
    if not 0 < before < during:
        raise KakapoError(f"the reset run printed a supply of {before!r} A before the reset and {during!r} A during "
                          f"it, not a drawn current that the reset raises")
    return during - before


def reset_length(log, points=RESET_POINTS, error=RESET_ERROR):
    """Time after the reset closes from which both plates stay within error of the taps where they end, s.

    The taps must themselves stand still over the last part of the run, or
    the run is too short to tell where they end.
    """
    match = TAPS.search(log)
    if not match:
        raise KakapoError("the reset run printed no taps")
    high, low, early_high, early_low = (packets.number(word, match[0], "reset run") for word in match.groups())
    if max(abs(high - early_high), abs(low - early_low)) > error:
        raise KakapoError(f"the preload taps still move {max(abs(high - early_high), abs(low - early_low)) * 1e3:.3f} "
                          f"mV over the end of the reset run, past {error * 1e3:g} mV, so the run is too short")
    rows = packets.indexed(log, "point", points, 3, "reset run")
    errors = [max(abs(row[2] - high), abs(row[3] - low)) for row in rows]
    if errors[-1] > error:
        raise KakapoError(f"the plates end the reset run {errors[-1] * 1e3:.3f} mV off their taps, past "
                          f"{error * 1e3:g} mV, so the run is too short to give the reset's length")
    settled = len(errors)
    while settled > 0 and errors[settled - 1] <= error:
        settled -= 1
    return rows[settled][1] if settled < len(rows) else rows[-1][1]


def reset(kit, corner, process, temperature, found, bucket, switch, folder):
    deck = reset_deck(kit, process, temperature, bucket, switch)
    log = spice.run(deck, folder, f"reset_{corner}", minutes=40,
                    files={".spiceinit": packets.SPICEINIT, "reference.spice": netlist(found)})
    return reset_length(log), reset_boost(log)


# ---------------------------------------------------------------- records


def column_record(path):
    """The column's figures that the cell must serve: K and gain at each corner, dVREF and the preload at tt."""
    try:
        found = json.loads(Path(path).read_text())
        corners = {name: (float(found["corners"][name]["drawn_step_fc"]) * 1e-15,
                          float(found["corners"][name]["slope_ff"]) * 1e-15) for name, _, _ in CORNERS}
        cycles = 2 ** int(found["spec"]["bits"])
        step = float(found["corners"]["tt"]["dvref_mv"]) * 1e-3
        preload = float(found["sizes"]["preload_mv"]) * 1e-3
        units = found["sizes"]["units"]
        packet, reference_units = int(units["packet"]), int(units["reference"])
        target = float(found["spec"]["gain"])
    except OSError as error:
        raise KakapoError(f"cannot read the column's predictions {path}: {error.strerror}; "
                          f"run kakapo-sizer column first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise KakapoError(f"the column's predictions {path} give no drawn_step_fc, slope_ff or dvref_mv of each "
                          f"corner, preload, units, bits or gain ({error})") from None
    values = [step, preload, target, *(value for pair in corners.values() for value in pair)]
    if not all(math.isfinite(value) and value > 0 for value in values) or min(packet, reference_units, cycles) <= 0:
        raise KakapoError(f"the column's predictions {path} hold a figure that is not positive")
    return {"corners": corners, "step": step, "preload": preload, "packet": packet, "reference": reference_units,
            "gain": target, "cycles": cycles}


def figures(record, found, runs, spread, resets, capacitor_sigma, boosts, conversion=CONVERSION,
            master=packets.MASTER):
    """Every figure of the cell, with the column's gain from the cell's K at each corner."""
    errors = line_errors(runs)
    result = {"columns": COLUMNS, "ladder_current_ua": round(found.current * 1e6, 4), "corners": {},
              "mismatch": {"samples": len(spread.steps), "step_sigma_pct": round(spread.sigma * 100, 4),
                           "offset_sigma_mv": {name: round(float(np.std(values, ddof=1)) * 1e3, 3)
                                               for name, values in spread.offsets.items()},
                           "offset_mean_mv": {name: round(float(np.mean(values)) * 1e3, 3)
                                              for name, values in spread.offsets.items()}},
              "gain_sigma_pct": round(math.hypot(capacitor_sigma, spread.sigma) * 100, 4),
              "capacitor_sigma_pct": round(capacitor_sigma * 100, 4)}
    for name, run in runs.items():
        charge, slope = record["corners"][name]

        # G = N slope / K, with K from column 0 on the cell
        cell_gain = record["cycles"] * slope / run.charge
        periods = resets[name] / master

        # the reset's boost counts over a conversion and its reset
        boost = boosts[name] * resets[name] / (conversion + resets[name])
        share = (run.current + boost) / COLUMNS
        result["corners"][name] = {
            "dvref_mv": round(run.step * 1e3, 4), "line_error_pct": round(errors[name], 4),
            "step_fc": round(run.charge * 1e15, 4), "column_step_fc": round(charge * 1e15, 4),
            "gain": round(cell_gain, 2), "gain_error_pct": round((cell_gain / record["gain"] - 1) * 100, 3),
            "current_ua": round(run.current * 1e6, 4), "reset_boost_ua": round(boosts[name] * 1e6, 3),
            "boost_mean_ua": round(boost * 1e6, 4), "share_ua": round(share * 1e6, 4),
            "fine_fc": [round(value * 1e15, 3) for value in run.fine],
            "taps_v": {key: round(value, 5) for key, value in zip(("vref1", "vref2", "coarse1", "coarse2", "vcm"),
                                                                 run.taps)},
            "reset_us": round(resets[name] * 1e6, 3), "reset_periods": math.ceil(periods - 1e-9)}
    return result


def misses(result):
    """(row, corner, figure, value, limit) of the cell past a limit."""
    found = []
    for name, corner in result["corners"].items():
        if abs(corner["line_error_pct"]) > LINE_LIMIT:
            found.append(("kakapo:miss:column_ladder_prediction", name, "dVREF against tt, %",
                          corner["line_error_pct"], LINE_LIMIT))
        if corner["reset_periods"] > RESET_LIMIT:
            found.append(("kakapo:miss:reference_reset", name, "reset, master periods", corner["reset_periods"],
                          RESET_LIMIT))
    share = result["corners"].get("ss_hot", {}).get("share_ua")
    if share is not None and share > CURRENT_LINE * 1e6:
        found.append(("budget:current", "ss_hot", "references a column, uA", share, CURRENT_LINE * 1e6))
    return found


def table(result):
    names = list(result["corners"])
    rows = [("dVREF at the transfer ends, mV", "dvref_mv", "{:.3f}"), ("against tt, %", "line_error_pct", "{:+.3f}"),
            ("K of column 0, fC", "step_fc", "{:.3f}"), ("K of the column's own ladder, fC", "column_step_fc", "{:.3f}"),
            ("gain with the cell, counts/V", "gain", "{:.1f}"), ("gain error, %", "gain_error_pct", "{:+.2f}"),
            ("cell current, uA", "current_ua", "{:.3f}"), ("reset boost, uA", "reset_boost_ua", "{:.2f}"),
            ("boost over a conversion, uA", "boost_mean_ua", "{:.3f}"), ("a column's share, uA", "share_ua", "{:.4f}"),
            ("reset to 0.1 mV, us", "reset_us", "{:.2f}"), ("reset, master periods", "reset_periods", "{:d}")]
    lines = [f"{'figure':34s}" + "".join(f"{name:>12s}" for name in names)]
    for label, key, style in rows:
        lines.append(f"{label:34s}" + "".join(f"{style.format(result['corners'][name][key]):>12s}" for name in names))
    for label, index in (("fine charge into VREF1, fC", 0), ("fine charge into VREF2, fC", 1)):
        lines.append(f"{label:34s}" + "".join(f"{-result['corners'][name]['fine_fc'][index]:>12.2f}" for name in names))
    for tap in ("vref1", "vref2", "coarse1", "coarse2", "vcm"):
        lines.append(f"{'mean ' + tap + ', V':34s}" + "".join(f"{result['corners'][name]['taps_v'][tap]:>12.4f}"
                                                           for name in names))
    spread = result["mismatch"]
    lines += ["", f"mismatch at tt, {spread['samples']} samples: dVREF sigma {spread['step_sigma_pct']:.3f} %, "
                  f"gain sigma with the capacitors {result['gain_sigma_pct']:.3f} %",
              "  buffer offsets, mean and sigma, mV: " + ", ".join(
                  f"{name} {spread['offset_mean_mv'][name]:+.2f} / {spread['offset_sigma_mv'][name]:.2f}"
                  for name in spread["offset_sigma_mv"])]
    past = misses(result)
    lines += ["", "Past a limit"] + ([f"  {row} {corner} {name} = {value:g} against {limit:g}"
                                      for row, corner, name, value, limit in past] or ["  none"])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- command


def main(kit, scratch, column_path, sizes_path, jobs=3):
    """Size the cell for the column's K at tt, run it at every corner, write reference.json and reference.txt."""
    from . import switches
    record = column_record(column_path)
    sizes = switches.read_sizes(Path(sizes_path))
    paths = design.netlist(sizes)
    switch = reset_switch(sizes_path)
    scratch = Path(scratch)
    found, runs, trials = solve(kit, scratch / "runs" / "bench", paths, record["corners"]["tt"][0],
                                design.VREF1, design.VREF1 - record["step"], record["preload"], jobs=jobs)
    spread = mismatch(kit, found, scratch / "runs" / "mismatch")
    bucket = sizes.units["bucket"] * design.mim_unit(kit)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(reset, kit, name, process, temperature, found, bucket, switch,
                                     scratch / "runs" / "reset" / name) for name, process, temperature in CORNERS}
        resets = {name: future.result() for name, future in futures.items()}
    boosts = {name: boost for name, (_, boost) in resets.items()}
    resets = {name: length for name, (length, _) in resets.items()}
    capacitor_sigma = design.capacitor_ratio_sigma(design.MIM_SIDE, design.mim_parameters(kit)[1],
                                                   design.mim_mismatch(kit), record["packet"], record["reference"])
    result = figures(record, found, runs, spread, resets, capacitor_sigma, boosts)
    result["passes"] = [{"middle_ohm": round(trial.segment("vref1_vref2").resistance(design.sheet(kit)), 1),
                         "step_fc": round(run.charge * 1e15, 4)} for trial, run in trials]
    text = table(result)
    (scratch / "reference.json").write_text(json.dumps(result, indent=1) + "\n")
    (scratch / "reference.txt").write_text(text)
    (scratch / "reference.spice").write_text(netlist(found))
    return text


def reset_switch(path):
    """The column's bucket reset switch from its sizes.toml."""
    try:
        with open(path, "rb") as handle:
            switch = tomllib.load(handle)["switches"]["reset"]
        return {"kind": str(switch["kind"]), "w": float(switch["w"]), "l": float(switch["l"]),
                "fingers": int(switch["fingers"])}
    except OSError as error:
        raise KakapoError(f"cannot read the column's sizes {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise KakapoError(f"the column's sizes {path} give no reset switch ({error})") from None
