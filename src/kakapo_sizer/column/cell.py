# =============================================================================
# cell.py  whole column netlist and its transient against the loop
# =============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from importlib import resources

import jinja2
import numpy as np

from .. import comparator, spice
from ..errors import KakapoError
from . import design, logic, loop, packets, sinks, switches


# ---------------------------------------------------------------- conditions

SELECT_N    = {"kind": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}
SELECT_P    = {"kind": "pfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}
RESET       = 2                     # cycles of the bench's reset, phases held low
HALF        = 6                     # cycles of each half of the bench
PEDESTAL    = 2                     # steps a half of the bench
INPUT       = 0.5                   # V, differential input of the transient
HIGH        = 0.9                   # V, a logic 1
STEP        = 0.2e-9                # s, largest time step

# the transient against the loop, each a count; a decision that differs
# from the model's in its cycle is counted and printed, not judged
COUNT_LIMIT  = 1                    # decisions of 1 in each half and over the conversion
FIRING_LIMIT = 1                    # firings of the sinks
STATE_LIMIT  = 0.3                  # K, bucket difference after the last cycle

PORTS = ("image_in", "reset_in", "phi1", "phi2", "phi3", "phi4", "slt", "reset", "pedestal", "decision",
         "vdd", "vss")


# ---------------------------------------------------------------- netlist


def top(template=None):
    """The column subcircuit alone."""
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column.spice.j2").read_text()
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(text).render(select_n=SELECT_N, select_p=SELECT_P,
                                                    diffusion=design.DIFFUSION)
    except jinja2.TemplateError as error:
        raise KakapoError(f"the column template failed: {error}") from None


def netlist(result, comparator_sizes, common_sizes, sink_sizes=sinks.Sizes()):
    """The column and every subcircuit under it, as one SPICE file."""
    parts = [top(), result.paths, switches.buckets_netlist(result.units["bucket"], result.switches),
             logic.netlist(), comparator.netlist(comparator_sizes, cell=comparator.MAIN_CELL),
             comparator.netlist(common_sizes, common_mode=True), sinks.netlist(sink_sizes)]
    return "\n".join(parts)


# ---------------------------------------------------------------- transient


def schedule(half=HALF, pedestal=PEDESTAL):
    """(slt, pedestal) of each conversion cycle of the bench, first half then second."""
    steps = loop.pedestal_cycles(pedestal, half)
    return [(True, bool(step)) for step in steps] + [(False, bool(step)) for step in steps]


def deck(kit, corner, temperature, preload, vin=INPUT, half=HALF, pedestal=PEDESTAL, master=packets.MASTER):
    """The column over a short conversion with Verilog-like phases: reset, one half, the swap, the other half."""
    period = 4 * master
    cycles = schedule(half, pedestal)
    begin = RESET * period
    spans = lambda phase, which: [(begin + index * period + (phase - 1) * master,
                                   begin + index * period + phase * master)
                                  for index, row in enumerate(cycles) if which(row)]
    reset_level = loop.RESET_LEVELS[0]
    lines = [f"* whole column transient at {corner}",
             *packets.models(kit, corner, temperature),
             ".include column.spice", "",
             "Vdd vdd 0 1.8", "Vss vss 0 0",
             f"Vimage image_in 0 {reset_level - vin:g}", f"Vresetlevel reset_in 0 {reset_level:g}"]
    lines += [sinks.pwl(f"Vphi{phase}", f"phi{phase}", spans(phase, lambda row: True)) for phase in (1, 2, 3, 4)]
    lines += [sinks.pwl("Vslt", "slt", [(0.0, begin + half * period)]),
              sinks.pwl("Vreset", "reset", [(0.0, begin)]),
              sinks.pwl("Vpedestal", "pedestal", [(begin + index * period, begin + (index + 1) * period)
                                                  for index, row in enumerate(cycles) if row[1]])]
    lines += ["xcolumn " + " ".join(PORTS) + " column",
              f".ic v(xcolumn.xbuckets.plate_left)={design.VCM + preload:.6g} "
              f"v(xcolumn.xbuckets.plate_right)={design.VCM - preload:.6g}",
              "", ".control", f"tran {STEP * 1e9:g}n {(begin + len(cycles) * period) * 1e9:g}n",
              "rusage trantime"]
    lines += [f"meas tran l_start find v(xcolumn.xbuckets.plate_left) at={(begin - 1e-9) * 1e9:g}n",
              f"meas tran r_start find v(xcolumn.xbuckets.plate_right) at={(begin - 1e-9) * 1e9:g}n",
              f"meas tran c_start find v(xcolumn.vcm) at={(begin - 1e-9) * 1e9:g}n",
              "echo start $&l_start $&r_start $&c_start",
              f"meas tran supply avg i(Vdd) from={begin * 1e9:g}n to={(begin + len(cycles) * period) * 1e9:g}n",
              "echo column_supply $&supply"]
    for index in range(len(cycles)):
        base = begin + index * period
        lines += [f"meas tran d{index} find v(decision) at={(base + 1.5 * master) * 1e9:g}n",
                  f"meas tran f{index} find v(xcolumn.fire) at={(base + 2.5 * master) * 1e9:g}n",
                  f"meas tran l{index} find v(xcolumn.xbuckets.plate_left) at={(base + period - 1e-9) * 1e9:g}n",
                  f"meas tran r{index} find v(xcolumn.xbuckets.plate_right) at={(base + period - 1e-9) * 1e9:g}n",
                  f"echo step {index} $&d{index} $&f{index} $&l{index} $&r{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


START = "start"


def start(log):
    """Plates and VCM at the end of the reset, in V."""
    found = [line for line in log.splitlines() if line.startswith(START + " ")]
    if len(found) != 1:
        raise KakapoError(f"the column transient printed {len(found)} start lines, not one")
    try:
        values = [float(word) for word in found[0].split()[1:]]
    except ValueError:
        raise KakapoError(f"the column transient printed a garbled start line: {found[0]!r}") from None
    if len(values) != 3 or not np.all(np.isfinite(values)):
        raise KakapoError(f"the column transient printed a garbled start line: {found[0]!r}")
    return tuple(values)


def supply(log):
    """Mean current drawn from vdd over the conversion cycles, in A."""
    found = [line for line in log.splitlines() if line.startswith("column_supply ")]
    try:
        if len(found) != 1:
            raise ValueError
        current = -float(found[0].split()[1])
    except (ValueError, IndexError):
        raise KakapoError(f"the column transient printed no single supply line: {found!r}") from None
    if not np.isfinite(current) or current <= 0:
        raise KakapoError(f"the column transient printed a supply current of {current!r} A, not a drawn one")
    return current


TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$")


def analysis_time(log):
    """CPU seconds of the transient analysis, as ngspice's rusage prints it."""
    found = [match[1] for match in map(TIME.match, log.splitlines()) if match]
    try:
        if len(found) != 1:
            raise ValueError
        seconds = float(found[0])
    except ValueError:
        raise KakapoError(f"the column transient printed no single transient analysis time: {found!r}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise KakapoError(f"the column transient printed an analysis time of {found[0]!r} s")
    return seconds


def steps(log, count):
    """(decision, firing, left plate, right plate) of each cycle; a missing or garbled line is refused."""
    found = packets.indexed(log, "step", count, 4, "column transient")
    return (np.array([row[1] > HIGH for row in found]), np.array([row[2] > HIGH for row in found]),
            np.array([row[3] for row in found]), np.array([row[4] for row in found]))


# ---------------------------------------------------------------- comparison


def compare(measured, paths, vin, begin, half=HALF, pedestal=PEDESTAL):
    """Decisions, firings and last state of the transient against the loop over the same cycles."""
    decisions, fires, left, right = measured
    left_start, right_start, vcm = begin
    trace = []
    conversion = loop.Conversion(cycles=2 * half, mode="gain-offset", pedestal=pedestal,
                                 start=(left_start - right_start) * paths.bucket / paths.step,
                                 common=((left_start + right_start) / 2 - vcm) * paths.bucket)
    loop.convert(paths, [vin], conversion=conversion, trace=trace)
    modelled = np.array([step[0][0] for step in trace])
    model_fires = np.array([step[2][0] for step in trace])
    states = np.array([step[1][0] for step in trace])

    # the plates keep their capacitors, so the frame is the first half's
    state = (left - right) * paths.bucket / paths.step
    count = int(np.sum(decisions)) - int(np.sum(modelled))
    halves = [int(np.sum(decisions[part])) - int(np.sum(modelled[part])) for part in (slice(0, half),
                                                                                      slice(half, None))]
    disorder = np.flatnonzero(decisions != modelled)
    firing = int(np.sum(fires)) - int(np.sum(model_fires))
    last = float(state[-1] - states[-1])
    if abs(count) > COUNT_LIMIT or max(abs(value) for value in halves) > COUNT_LIMIT or \
            abs(firing) > FIRING_LIMIT or abs(last) > STATE_LIMIT:
        raise KakapoError(f"the column transient gave {int(np.sum(decisions))} decisions of 1, "
                          f"{halves[0]:+d} and {halves[1]:+d} in its halves, {int(np.sum(fires))} firings and "
                          f"a last state of {state[-1]:+.3f} K, against {int(np.sum(modelled))}, "
                          f"{int(np.sum(model_fires))} and {states[-1]:+.3f} K of the loop model")
    return {"decisions": decisions.astype(int).tolist(), "model_decisions": modelled.astype(int).tolist(),
            "firings": fires.astype(int).tolist(), "model_firings": model_fires.astype(int).tolist(),
            "states": np.round(state, 4).tolist(), "model_states": np.round(states, 4).tolist(),
            "count_difference": count, "half_differences": halves, "out_of_order": len(disorder),
            "out_of_order_cycles": [int(index) + 1 for index in disorder],
            "firing_difference": firing, "state_difference": round(last, 4)}


def transient(kit, folder, result, text, sink_figures, corner="tt", process="tt", temperature=27.0, vin=INPUT):
    """Run the whole column at one corner and compare it with the loop model of that corner."""
    from .predict import paths_of
    paths = paths_of(result, corner, sink_figures)
    log = spice.run(deck(kit, process, temperature, result.preload, vin, master=result.spec.master), folder,
                    f"column_{corner}", minutes=40, files={".spiceinit": packets.SPICEINIT, "column.spice": text})
    found = compare(steps(log, 2 * HALF), paths, vin, start(log))
    found["supply_ua"] = round(supply(log) * 1e6, 4)

    # reset cycles included, model loading not
    seconds = analysis_time(log)
    found["cpu_s"] = round(seconds, 2)
    found["cpu_per_cycle_s"] = round(seconds / (RESET + 2 * HALF), 2)
    return found


def transients(kit, folder, result, text, sink_figures, corners, jobs=1):
    """{corner: transient} at each (name, process, temperature), up to jobs runs at once."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        runs = {name: pool.submit(transient, kit, folder, result, text, sink_figures, name, process, temperature)
                for name, process, temperature in corners}
        return {name: run.result() for name, run in runs.items()}
