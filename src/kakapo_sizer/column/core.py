# =============================================================================
# core.py  transistor-level column core against the loop model
# =============================================================================

from importlib import resources

import jinja2
import numpy as np

from .. import comparator, spice
from ..errors import KakapoError
from . import design, loop, packets


# ---------------------------------------------------------------- conditions

LOGIC_N    = {"kind": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}
LOGIC_P    = {"kind": "pfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1}
CYCLES     = 12                     # of the transient, first half only
INPUT      = 0.5                    # V, differential input of the transient
HIGH       = 0.9                    # V, a logic 1 of the decision

# the transient against the loop, each a count
COUNT_LIMIT = 1                     # decisions of 1 over the cycles
STATE_LIMIT = 0.3                   # K, bucket difference after the last cycle


# ---------------------------------------------------------------- netlist


def netlist(units, comparator_sizes, template=None):
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column_core.spice.j2").read_text()
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        core = environment.from_string(text).render(units=units, logic_n=LOGIC_N, logic_p=LOGIC_P,
                                                    diffusion=design.DIFFUSION, mim_side=design.MIM_SIDE)
    except jinja2.TemplateError as error:
        raise KakapoError(f"the column core template failed: {error}") from None
    return core + "\n" + comparator.netlist(comparator_sizes)


# ---------------------------------------------------------------- transient


def deck(kit, corner, temperature, preload, vin=INPUT, cycles=CYCLES, master=packets.MASTER):
    """The core over a few cycles with PWL phases, the drawn ladder and buckets started at their preloads."""
    phi, period = packets.phases(master), 4 * master
    pulse, complement = packets.pulse, packets.complement
    reset = loop.RESET_LEVELS[0]
    lines = [f"* column core transient at {corner}",
             f".lib {kit.models} {corner}", f".temp {temperature:g}",
             ".include paths.spice", ".include core.spice", "",
             "Vdd vdd 0 1.8", "Vss vss 0 0",
             f"Vimage image_in 0 {reset - vin:g}", f"Vreset reset_in 0 {reset:g}",
             "Vslt slt 0 1.8", "Vsltb slt_b 0 0",
             complement("Vprecharge", "precharge_b", [phi[2]], cycles, period=period),
             pulse("Vtransfer", "transfer", [phi[3]], cycles, period=period),
             complement("Vtransferb", "transfer_b", [phi[3]], cycles, period=period),
             pulse("Vrefpre", "reference_precharge", [phi[1], phi[3]], cycles, period=period),
             complement("Vrefpreb", "reference_precharge_b", [phi[1], phi[3]], cycles, period=period),
             pulse("Vreftr", "reference_transfer", [phi[2], phi[4]], cycles, period=period),
             complement("Vreftrb", "reference_transfer_b", [phi[2], phi[4]], cycles, period=period),
             pulse("Vfirst", "first", [(phi[1][0], phi[2][1])], cycles, period=period),
             complement("Vfirstb", "first_b", [(phi[1][0], phi[2][1])], cycles, period=period),
             pulse("Vsecond", "second", [(phi[3][0], phi[4][1])], cycles, period=period),
             complement("Vsecondb", "second_b", [(phi[3][0], phi[4][1])], cycles, period=period),
             pulse("Vphi2", "phi2", [phi[2]], cycles, period=period),
             pulse("Vphi4", "phi4", [phi[4]], cycles, period=period),
             pulse("Vdrain", "drain_reset", [phi[1]], cycles, period=period),
             pulse("Vstrobe", "strobe", [phi[1]], cycles, period=period),
             "xladder vref1 vref2 vcm_high vcm vcm_low vdd vss ladder",
             "xcore image_in reset_in slt slt_b precharge_b transfer transfer_b reference_precharge "
             "reference_precharge_b reference_transfer reference_transfer_b first first_b second second_b "
             "phi2 phi4 drain_reset strobe vref1 vref2 vcm bucket_left bucket_right decision vdd vss column_core",
             f".ic v(bucket_left)={design.VCM + preload:.6g} v(bucket_right)={design.VCM - preload:.6g}",
             "", ".control", f"tran 0.2n {cycles * period * 1e9:g}n"]
    for cycle in range(cycles):
        base = cycle * period
        lines += [f"meas tran d{cycle} find v(decision) at={(base + (phi[2][0] + phi[2][1]) / 2) * 1e9:g}n",
                  f"meas tran l{cycle} find v(bucket_left) at={(base + period - 1e-9) * 1e9:g}n",
                  f"meas tran r{cycle} find v(bucket_right) at={(base + period - 1e-9) * 1e9:g}n",
                  f"let s{cycle} = l{cycle} - r{cycle}",
                  f"echo step {cycle} $&d{cycle} $&s{cycle}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def steps(log, count):
    """(decision, bucket difference in V) of each cycle; a missing or garbled line is refused."""
    found = packets.indexed(log, "step", count, 2, "core transient")
    return np.array([row[1] > HIGH for row in found]), np.array([row[2] for row in found])


# ---------------------------------------------------------------- comparison


def compare(decisions, differences, paths, vin, start, cycles=CYCLES):
    """Decisions and final state of the transient against the loop over the same cycles; refused past limits."""
    trace = []
    loop.convert(paths, [vin], conversion=loop.Conversion(cycles=cycles, mode="gain-only", start=start),
                 trace=trace)
    modelled = np.array([step[0][0] for step in trace])
    states = np.array([step[1][0] for step in trace])
    measured = differences * paths.bucket / paths.step
    count = int(np.sum(decisions)) - int(np.sum(modelled))
    state = float(measured[-1] - states[-1])
    if abs(count) > COUNT_LIMIT or abs(state) > STATE_LIMIT:
        raise KakapoError(f"the core transient gave {int(np.sum(decisions))} decisions of 1 and a last state of "
                          f"{measured[-1]:+.3f} K, against {int(np.sum(modelled))} and {states[-1]:+.3f} K of the "
                          f"loop model")
    return {"decisions": decisions.astype(int).tolist(), "model_decisions": modelled.astype(int).tolist(),
            "states": np.round(measured, 4).tolist(), "model_states": np.round(states, 4).tolist(),
            "count_difference": count, "state_difference": round(state, 4)}


def transient(kit, folder, result, comparator_sizes, corner="tt", process="tt", temperature=27.0, vin=INPUT):
    """Run the core at one corner and compare it with the loop model of that corner."""
    from .predict import paths_of
    paths = paths_of(result, corner)
    start = 2 * result.preload * paths.bucket / paths.step
    core = netlist(result.units, comparator_sizes)
    text = deck(kit, process, temperature, result.preload, vin, master=result.spec.master)
    log = spice.run(text, folder, "core", minutes=20,
                    files={".spiceinit": packets.SPICEINIT, "paths.spice": result.paths, "core.spice": core})
    decisions, differences = steps(log, CYCLES)
    return compare(decisions, differences, paths, vin, start)
