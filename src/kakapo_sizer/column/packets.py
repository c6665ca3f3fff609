# =============================================================================
# packets.py  measured packet tables of the transfer paths
# =============================================================================

import math
import re

import numpy as np

from .. import spice
from ..errors import KakapoError


# ---------------------------------------------------------------- conditions
# a cycle of four master periods, each phase inside 2.5 ns of non-overlap
#   PHI1  reference precharge, VREF1 on M14, drain to VCM, bench bucket reset
#   PHI2  first reference packet, signal precharge
#   PHI3  reference precharge, VREF2 on M14, signal packet
#   PHI4  second reference packet

GATES        = tuple(np.round(np.arange(0.20, 1.0501, 0.05), 3))
BUCKETS      = (0.12, 0.185, 0.25, 0.315, 0.38)
FINE_BUCKETS = tuple(np.round(np.linspace(0.12, 0.38, 11), 4))
BENCH_BUCKET = 6e-12                # F, the bench's bucket capacitors
TAIL         = 5e-9                 # s, the end of a transfer against this much earlier
SPICEINIT    = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MASTER       = 50e-9                # s, master period of the specification
NON_OVERLAP  = 2.5e-9               # s

# drawn capacitance that layout adds on the nodes of M14, before extraction
# (third review, T1 and T3)
SOURCE_WIRING = 3.5e-15
DRAIN_WIRING  = 1.0e-15

# decisions of the whole-cycle reference run: runs of ones and of zeros
PATTERN = (1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0)
SETTLE  = 2                         # cycles before the pattern, all ones

# bench buckets of the reference runs, image and reset: both at the middle
# of the window, and a state of 0.1 V either way for the leak of the pair
MIDDLE      = (0.25, 0.25)
STATE       = 0.1                   # V, image less reset
DIFFERENTIAL = ((0.25 + STATE / 2, 0.25 - STATE / 2), (0.25 - STATE / 2, 0.25 + STATE / 2))


# the specification's corners pair the slow devices with high resistors and
# capacitors and the fast with low, as signoff/column.limits.toml does;
# sky130.lib.spice's .lib ss and ff keep the passives nominal
PASSIVES   = {"tt": "nom", "ss": "high", "ff": "low"}
CONTINUOUS = ("models_global", "models_fet", "models_resistors", "models_capacitors")


def models(kit, process, temperature):
    """Deck lines of a corner: its fet, resistor and capacitor parameters, the continuous models, the temperature."""
    if process not in PASSIVES:
        raise KakapoError(f"unknown process corner {process!r}; the column runs at {', '.join(PASSIVES)}")
    folder = kit.root / "libs.tech" / "combined" / "continuous"
    passive = PASSIVES[process]
    files = [folder / f"parameters_fet_{process}.spice", folder / f"parameters_res_{passive}.spice",
             folder / f"parameters_cap_{passive}.spice", *(folder / f"{name}.spice" for name in CONTINUOUS)]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise KakapoError(f"the kit lacks {', '.join(missing)}")

    # the continuous models alone, since the legacy ones of sky130.lib.spice
    # cost seconds a run and hold no device of the column
    return [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            *(f".include {path}" for path in files), f".temp {temperature:g}"]


def window(start, end):
    """A phase from start to end, inside its non-overlap."""
    return start + NON_OVERLAP, end - NON_OVERLAP


def phases(master=MASTER):
    return {index: window(master * (index - 1), master * index) for index in (1, 2, 3, 4)}


def pulse(name, node, spans, cycles, high=1.8, low=0.0, period=4 * MASTER, edge=0.1e-9):
    """A PWL source high in the given spans of every cycle."""
    points = [(0.0, low)]
    for cycle in range(cycles):
        for start, end in spans:
            first, last = cycle * period + start, cycle * period + end
            points += [(first, low), (first + edge, high), (last, high), (last + edge, low)]
    text = " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def complement(name, node, spans, cycles, **keywords):
    return pulse(name, node, spans, cycles, high=0.0, low=1.8, **keywords)


# the gate of M14 on its coarse line in each load phase, on its fine tap in
# the transfer after it
GATE_DRIVE = (("first_coarse", 1), ("first", 2), ("second_coarse", 3), ("second", 4))


def gate_drive(phi, cycles, period, drive=GATE_DRIVE):
    """PWL sources of the four gate switches of M14 and their complements."""
    lines = []
    for node, phase in drive:
        label = node.replace("_", "").capitalize()
        lines += [pulse(f"V{label}", node, [phi[phase]], cycles, period=period),
                  complement(f"V{label}b", f"{node}_b", [phi[phase]], cycles, period=period)]
    return lines


# ---------------------------------------------------------------- signal table


def signal_deck(kit, corner, temperature, paths, gates=GATES, buckets=BUCKETS, name="signal", master=MASTER):
    """Two cycles a point; the second cycle's packet is the table's."""
    phi, period = phases(master), 4 * master
    lines = [f"* {name} packet table at {corner}",
             *models(kit, corner, temperature), ".include paths.spice", "",
             "Vdd vdd 0 1.8", "Vss vss 0 0",
             complement("Vprecharge", "precharge_b", [phi[2]], 2, period=period),
             pulse("Vtransfer", "transfer", [phi[3]], 2, period=period),
             complement("Vtransferb", "transfer_b", [phi[3]], 2, period=period),
             pulse("Vreset", "reset", [phi[1]], 2, high=1.0, period=period),
             "Vinput input 0 0.6", "Vlevel level 0 0.22",
             f"Cbucket bucket 0 {BENCH_BUCKET:g}",
             "Sreset bucket level reset 0 bench_switch",
             ".model bench_switch sw vt=0.5 vh=0 ron=10 roff=1e15",
             "xdut precharge_b transfer transfer_b input bucket vdd vss signal_packet",
             "", ".control"]
    start, end = period + phi[3][0] - 1e-9, period + phi[3][1] + 1e-9
    for bucket in buckets:
        for gate in gates:
            lines += [f"alter Vlevel dc = {bucket:g}", f"alter Vinput dc = {gate:g}",
                      f"tran 0.2n {2 * period * 1e9:g}n",
                      f"meas tran before find v(bucket) at={start * 1e9:g}n",
                      f"meas tran after find v(bucket) at={end * 1e9:g}n",
                      f"meas tran ending find v(xdut.source) at={(end - 1.5e-9) * 1e9:g}n",
                      f"meas tran earlier find v(xdut.source) at={(end - 1.5e-9 - TAIL) * 1e9:g}n",
                      "let cumulative = -integ(i(Vdd))",
                      f"meas tran start find cumulative at={period * 1e9:g}n",
                      f"meas tran finish find cumulative at={2 * period * 1e9:g}n",
                      f"let packet = {BENCH_BUCKET:g} * (after - before)",
                      "let drawn = finish - start",
                      f"echo row {bucket:g} {gate:g} $&ending $&packet $&earlier $&drawn"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ROW = re.compile(r"^row\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def rows(log, expected):
    """(bucket, gate, end voltage, packet charge, end voltage TAIL earlier, supply charge) rows.

    A missing or garbled row is refused.
    """
    found = []
    for line in log.splitlines():
        if line.startswith("row"):
            match = ROW.match(line)
            if not match:
                raise KakapoError(f"the packet table printed a garbled row: {line.strip()!r}")
            try:
                found.append(tuple(float(value) for value in match.groups()))
            except ValueError:
                raise KakapoError(f"the packet table printed a row without numbers: {line.strip()!r}") from None
    if len(found) != expected:
        raise KakapoError(f"the packet table printed {len(found)} rows, not {expected}")
    if not np.all(np.isfinite(np.array(found))):
        raise KakapoError("the packet table printed a value that is not a finite number")
    return np.array(found)


def signal_table(kit, corner, temperature, paths, folder, gates=GATES, buckets=BUCKETS, name="signal",
                 master=MASTER):
    """Gates, buckets, and end voltage, packet charge, tail and supply charge over [bucket, gate]."""
    deck = signal_deck(kit, corner, temperature, paths, gates, buckets, name, master)
    log = spice.run(deck, folder, name, files={".spiceinit": SPICEINIT, "paths.spice": paths})
    data = rows(log, len(gates) * len(buckets)).reshape(len(buckets), len(gates), 6)
    return {"gates": np.array(gates), "buckets": np.array(buckets), "end": data[:, :, 2], "charge": data[:, :, 3],
            "tail": data[:, :, 4] - data[:, :, 2], "supply": data[:, :, 5]}


# ---------------------------------------------------------------- reference cycles


def steered(name, node, phi, period, phases, chosen):
    """High in the given phases of the chosen cycles only."""
    low, high = 0.0, 1.8
    points = [(0.0, low)]
    for cycle in chosen:
        for phase in phases:
            start, end = cycle * period + phi[phase][0], cycle * period + phi[phase][1]
            points += [(start, low), (start + 0.1e-9, high), (end, high), (end + 0.1e-9, low)]
    text = " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def reference_drive(phi, period, decisions, drive=GATE_DRIVE):
    """PWL sources of a reference path over the cycles of the decisions, as the local logic drives it."""
    cycles = len(decisions)
    ones = [index for index, value in enumerate(decisions) if value]
    zeros = [index for index, value in enumerate(decisions) if not value]
    return [pulse("Vprecharge", "precharge", [phi[1], phi[3]], cycles, period=period),
            complement("Vprechargeb", "precharge_b", [phi[1], phi[3]], cycles, period=period),
            pulse("Vtransfer", "transfer", [phi[2], phi[4]], cycles, period=period),
            complement("Vtransferb", "transfer_b", [phi[2], phi[4]], cycles, period=period),

            # the gate is driven for the load phase and the transfer after it
            *gate_drive(phi, cycles, period, drive),
            steered("Vimage", "to_image", phi, period, [2], ones),
            steered("Vreset", "to_reset", phi, period, [4], ones),

            # after a 0 both packets go to vss
            steered("Vdump", "to_dump", phi, period, [2, 4], zeros),
            pulse("Vdrain", "drain_reset", [phi[1]], cycles, period=period),
            pulse("Vbench", "bench_reset", [phi[1]], cycles, high=1.0, period=period)]


def packet_measures(phi, cycle, base, image, reset):
    """Deck lines of the charge that a cycle's two reference packets bring each bench bucket."""
    lines = []
    for label, node, phase in (("first", image, 2), ("second", reset, 4)):
        start, end = base + phi[phase][0] - 1e-9, base + phi[phase][1] + 1e-9
        lines += [f"meas tran b{cycle}{label} find v({node}) at={start * 1e9:g}n",
                  f"meas tran a{cycle}{label} find v({node}) at={end * 1e9:g}n",
                  f"let q{cycle}{label} = {BENCH_BUCKET:g} * (a{cycle}{label} - b{cycle}{label})"]
    return lines


def reference_deck(kit, corner, temperature, paths, vref1, vref2, vcm, bucket, pattern=PATTERN,
                   source_wiring=SOURCE_WIRING, drain_wiring=DRAIN_WIRING, ladder=False, master=MASTER):
    """Whole cycles with the gate of M14 switching as in operation, packets steered by the pattern.

    bucket is one level for both bench buckets, or the image and reset levels.
    """
    phi, period = phases(master), 4 * master
    levels = tuple(bucket) if isinstance(bucket, (tuple, list)) else (bucket, bucket)
    decisions = (1,) * SETTLE + tuple(pattern)
    cycles = len(decisions)
    lines = [f"* reference packet cycles at {corner}",
             *models(kit, corner, temperature), ".include paths.spice", "",
             "Vdd vdd 0 1.8", "Vss vss 0 0",
             *(["xladder vref1 vref2 vcm_high vcm vcm_low vdd vss ladder"] if ladder else
               [f"Vvref1 vref1 0 {vref1:.6g}", f"Vvref2 vref2 0 {vref2:.6g}", f"Vvcm vcm 0 {vcm:g}"]),
             *reference_drive(phi, period, decisions),
             f"Vimagelevel image_level 0 {levels[0]:g}", f"Vresetlevel reset_level 0 {levels[1]:g}",
             f"Cimage image 0 {BENCH_BUCKET:g}", f"Creset reset 0 {BENCH_BUCKET:g}",
             "Simage image image_level bench_reset 0 bench_switch",
             "Sreset reset reset_level bench_reset 0 bench_switch",
             ".model bench_switch sw vt=0.5 vh=0 ron=10 roff=1e15",
             f"Csource xdut.source 0 {source_wiring:g}", f"Cdrain xdut.drain 0 {drain_wiring:g}",
             # the coarse lines on the fine taps, as the column's own ladder gives them
             "xdut precharge precharge_b transfer transfer_b first_coarse first_coarse_b first first_b "
             "second_coarse second_coarse_b second second_b to_image to_reset to_dump drain_reset vref1 vref2 "
             "vref1 vref2 vcm image reset vdd vss reference_packet", "",
             ".control", f"tran 0.2n {cycles * period * 1e9:g}n",
             # meas integ over a window is unreliable here, so integrate once and difference
             "let drawn = -integ(i(Vdd))"]
    for cycle in range(cycles):
        base = cycle * period
        lines += packet_measures(phi, cycle, base, "image", "reset")
        lines += [f"meas tran s{cycle} find drawn at={base * 1e9:g}n",
                  f"meas tran e{cycle} find drawn at={(base + period) * 1e9:g}n",
                  f"let d{cycle} = e{cycle} - s{cycle}",
                  f"echo cycle {cycle} {decisions[cycle]} $&q{cycle}first $&q{cycle}second $&d{cycle}"]
    if ladder:
        # the step where it counts, VREF1 as the first transfer ends less VREF2
        # as the second ends, averaged over the pattern after the settling cycles
        for cycle in range(SETTLE, cycles):
            base = cycle * period
            lines += [f"meas tran upper{cycle} find v(vref1) at={(base + phi[2][1]) * 1e9:g}n",
                      f"meas tran lower{cycle} find v(vref2) at={(base + phi[4][1]) * 1e9:g}n"]
        terms = " + ".join(f"upper{cycle} - lower{cycle}" for cycle in range(SETTLE, cycles))
        lines += [f"let step = ({terms}) / {cycles - SETTLE}",
                  f"meas tran top avg v(vref1) from={SETTLE * period * 1e9:g}n to={cycles * period * 1e9:g}n",
                  f"meas tran middle avg v(vcm) from={SETTLE * period * 1e9:g}n to={cycles * period * 1e9:g}n",
                  "echo ladder $&step $&top $&middle"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def number(word, line, bench):
    """A finite number printed by a bench; a garbled or infinite one is refused."""
    try:
        value = float(word)
    except ValueError:
        raise KakapoError(f"the {bench} printed a row without numbers: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise KakapoError(f"the {bench} printed a value that is not a finite number: {line.strip()!r}")
    return value


def indexed(log, word, count, fields, run):
    """Lines 'word index value ...' numbered 0 to count - 1, each with fields finite numbers."""
    pattern = re.compile(rf"^{word}\s+(\d+)" + r"\s+(\S+)" * fields + r"\s*$")
    found = []
    for line in log.splitlines():
        if line.startswith(word):
            match = pattern.match(line)
            if not match:
                raise KakapoError(f"the {run} printed a garbled {word}: {line.strip()!r}")
            try:
                found.append((int(match[1]), *(float(value) for value in match.groups()[1:])))
            except ValueError:
                raise KakapoError(f"the {run} printed a {word} without numbers: {line.strip()!r}") from None
    if [row[0] for row in found] != list(range(count)):
        raise KakapoError(f"the {run} printed {word}s {[row[0] for row in found]}, not 0 to {count - 1}")
    if not all(np.isfinite(row[1:]).all() for row in found):
        raise KakapoError(f"the {run} printed a value that is not a finite number")
    return found


def cycles(log, count):
    """(cycle, decision, first packet, second packet, supply charge) of a reference run."""
    found = indexed(log, "cycle", count, 4, "reference run")
    if any(row[1] not in (0.0, 1.0) for row in found):
        raise KakapoError("the reference run printed a decision that is neither 0 nor 1")
    return [(row[0], int(row[1]), *row[2:]) for row in found]


def reference_cycles(kit, corner, temperature, paths, folder, vref1, vref2, vcm, bucket, name="reference",
                     master=MASTER):
    """Per cycle: decision, charge into the image bucket in PHI2 and the reset bucket in PHI4, supply charge."""
    deck = reference_deck(kit, corner, temperature, paths, vref1, vref2, vcm, bucket, master=master)
    log = spice.run(deck, folder, name, files={".spiceinit": SPICEINIT, "paths.spice": paths})
    return cycles(log, SETTLE + len(PATTERN))


LADDER = re.compile(r"^ladder\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def ladder_taps(log):
    """Mean VREF1 - VREF2, VREF1 and VCM printed by a ladder run, in V."""
    match = LADDER.search(log)
    if not match:
        raise KakapoError("the ladder run printed no step")
    try:
        found = tuple(float(value) for value in match.groups())
    except ValueError:
        raise KakapoError(f"the ladder run printed a step that is not a number: {match[0]!r}") from None
    if not all(np.isfinite(found)) or not found[1] > found[2] > 0 or found[0] <= 0:
        raise KakapoError(f"the ladder run printed taps that do not fall from VREF1 to VCM: {match[0]!r}")
    return found


def ladder_step(kit, corner, temperature, paths, folder, name="ladder", master=MASTER):
    """Step, VREF1 and VCM of the drawn ladder while M14 switches, in V, and the cycles of that run."""
    deck = reference_deck(kit, corner, temperature, paths, 0, 0, 0, 0.22, ladder=True, master=master)
    log = spice.run(deck, folder, name, files={".spiceinit": SPICEINIT, "paths.spice": paths})
    return (*ladder_taps(log), cycles(log, SETTLE + len(PATTERN)))
