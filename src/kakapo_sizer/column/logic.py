# =============================================================================
# logic.py  local logic of the column, netlist and timing check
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
from ..lut.table import Table
from . import design, packets
from .packets import SPICEINIT, indexed
from .sinks import Fet


# ---------------------------------------------------------------- conditions

MASTER       = 50e-9                # s, one phase
PERIOD       = 4 * MASTER           # s, one cycle
VDD          = 1.8                  # V
SKEW         = 0.3e-9               # s, between the coinciding edges of two phases
DECIDED      = 10e-9                # s, raw and cm_raw change after phi1 rises
STEP         = 0.2e-9               # s, largest time step, fine enough for the chains
TRTOL        = 1                    # of the time step control, 7 by default
TAIL         = 25e-9                # s, run into PHI1 after the last cycle

# levels of the gaps and lengths
# A gate counts as on above the level and a _b gate below it.
LEVELS       = (0.3, 0.9, 1.5)      # V
GATE         = 0.9                  # V, the level that the limits judge
HIGH         = 1.5                  # V, least of a steady 1
LOW          = 0.3                  # V, most of a steady 0

# windows around each nominal phase edge
BEFORE       = 2e-9                 # s, steady until
AFTER        = 20e-9                # s, steady again from
SETTLE       = {"decision": 1e-9}   # s, after PHI1, where the counter does not look

# limits of the brief and architecture sections 3.2 and 4.4
GAP_LIMIT    = 1e-9                 # s, between switches that must not meet
LENGTH_LIMIT = 45e-9                # s, of every transfer phase
BUDGET       = 2.5e-6               # A at 5 MHz, the logic and the charge of its loads, section 4.4

# agreement of the run with its hand figures, at tt
# A make passes up to four gates more than its break, about 0.5 ns at tt,
# which the chain alone leaves out, so a gap may exceed it by half.
# The tables' cgg leaves out the overlap of gate on source and drain, which
# at L 0.15 adds about two thirds to an nfet's table figure and a sixth to a
# pfet's in the run of tests/cases/logic_column.spice at tt, so the run lies
# above the tables. A MiM load agrees exactly. The drains of raw's gates swing
# against it, which adds their overlap once more.
LOAD_AGREEMENT   = (0.95, 1.75)     # measured load charge over the gate charge of the device list
RAW_AGREEMENT    = (1.0, 1.8)       # measured raw capacitance over the gate charge of its devices, over VDD
DELAY_AGREEMENT  = (0.75, 1.5)      # each gap over the replica chain's delay
LENGTH_AGREEMENT = 1e-9             # s, each length against the phase less that delay

CORNERS = (("tt", "tt", 27.0), ("ss_hot", "ss", 85.0), ("ff_cold", "ff", -40.0))


# ---------------------------------------------------------------- ports

INPUTS  = ("phi1", "phi2", "phi3", "phi4", "slt", "reset", "pedestal", "raw", "cm_raw")
OUTPUTS = ("precharge_b", "transfer", "transfer_b", "reference_precharge", "reference_precharge_b",
           "reference_transfer", "reference_transfer_b", "first_coarse", "first_coarse_b", "first", "first_b",
           "second_coarse", "second_coarse_b", "second", "second_b",
           "drain_reset", "strobe", "to_left", "to_right", "to_dump", "straight", "cross",
           "fire", "fire_b", "select", "select_b", "decision")
PORTS   = INPUTS + OUTPUTS + ("vdd", "vss")

# outputs on pfet gates
# select_b drives nfets of the sinks, as select does.
PFET_GATES = {"precharge_b", "transfer_b", "reference_precharge_b", "reference_transfer_b",
              "first_coarse_b", "first_b", "second_coarse_b", "second_b", "fire_b"}

# lines whose every crossing counts as a change, not as on or off
EVENTS = {"select", "select_b", "decision"}

SWITCHES = {
    "precharge":           ("precharge_b",),
    "transfer":            ("transfer", "transfer_b"),
    "reference_precharge": ("reference_precharge", "reference_precharge_b"),
    "reference_transfer":  ("reference_transfer", "reference_transfer_b"),
    "first_coarse":        ("first_coarse", "first_coarse_b"),
    "first":               ("first", "first_b"),
    "second_coarse":       ("second_coarse", "second_coarse_b"),
    "second":              ("second", "second_b"),
    "drain_reset":         ("drain_reset",),
    "strobe":              ("strobe",),
    "to_left":             ("to_left",),
    "to_right":            ("to_right",),
    "to_dump":             ("to_dump",),
    "straight":            ("straight",),
    "cross":               ("cross",),
    "fire":                ("fire", "fire_b"),
}

# pairs that must never be on together
PAIRS = (("precharge", "transfer"), ("reference_precharge", "reference_transfer"),
         ("first_coarse", "first"), ("second_coarse", "second"),
         ("first", "second_coarse"), ("first_coarse", "second"),
         ("first_coarse", "second_coarse"), ("first", "second"),
         ("drain_reset", "to_left"), ("drain_reset", "to_right"), ("drain_reset", "to_dump"),
         ("straight", "cross"))

# pairs whose switches never hand over directly
# Judge them from the turn-off of one to the turn-on of the other a phase
# later, since a gap needs both edges and these have a whole phase between.
APART = {("first_coarse", "second_coarse"), ("first", "second")}


def apart(pair):
    return tuple(pair) in APART or tuple(pair[::-1]) in APART

# each transfer, and the fine tap that the gate of M14 holds through it
LENGTHS = ("transfer", "reference_transfer", "first", "second")


# ---------------------------------------------------------------- sizes


@dataclass(frozen=True)
class Sizes:
    logic_n:         Fet = Fet("nfet_01v8", 0.42, 0.15)
    logic_p:         Fet = Fet("pfet_01v8", 0.42, 0.15)
    driver_n:        Fet = Fet("nfet_01v8", 0.42, 0.15)
    driver_p:        Fet = Fet("pfet_01v8", 0.42, 0.15)
    fire_n:          Fet = Fet("nfet_01v8", 0.84, 0.15)
    fire_p:          Fet = Fet("pfet_01v8", 0.84, 0.15)
    delay_n:         Fet = Fet("nfet_01v8", 0.42, 2.0)
    delay_p:         Fet = Fet("pfet_01v8", 0.84, 2.0)
    phase_stages:    int = 2        # delay stages of the phase chain
    exchange_stages: int = 4        # before straight and cross make
    strobe_stages:   int = 2        # further, before the strobe


# pfet widths of the delay stages for the search, um
# A wider pfet shortens the delay after odd rises, which PHI1 and PHI3 wait
# for and which also loses the 0.3 ns of input skew. It lengthens the delay
# after odd falls a little, through the larger gate.
DELAY_WIDTHS = (0.64, 0.84, 1.0)

# least distance of a candidate's gaps and lengths from their limits
# Keep it beyond the edge error of the step control, because the wiring
# of the chains is not drawn yet.
MARGIN       = 0.5e-9               # s
STEP_ERROR   = 0.07e-9              # s, of an edge at TRTOL against 0.05 ns steps


# ---------------------------------------------------------------- netlist

DIFFUSION = 0.29                    # um, one contacted finger
DEVICES   = {"nfet_01v8", "pfet_01v8"}


def netlist(sizes=Sizes(), template=None):
    for name in ("phase_stages", "exchange_stages", "strobe_stages"):
        count = getattr(sizes, name)
        if count < 2 or count % 2:
            raise KakapoError(f"{name} is {count}; a chain needs an even count of 2 or more to keep its sense")
    kinds = {getattr(sizes, name).kind for name in ("logic_n", "logic_p", "driver_n", "driver_p", "fire_n", "fire_p",
                                                     "delay_n", "delay_p")}
    if not kinds <= DEVICES:
        raise KakapoError(f"the local logic is drawn from {sorted(DEVICES)} only, not {sorted(kinds - DEVICES)}")
    text = template if template is not None else \
        resources.files("kakapo_sizer").joinpath("templates/column_logic.spice.j2").read_text()
    try:
        environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        return environment.from_string(text).render(sizes=sizes, diffusion=DIFFUSION)
    except jinja2.TemplateError as error:
        raise KakapoError(f"the logic template failed: {error}") from None


# ---------------------------------------------------------------- loads
# the switch gates that each output drives in the column netlist

COLUMN   = "build/column/column.spice"
KIT      = "sky130_fd_pr__"
MOS      = re.compile(r"^(?:special_)?[np]fet_\w+$")
MIM      = re.compile(r"^cap_mim_m\d_\d$")

# the decision leaves the column for the counter, whose input is not drawn
# Take it as one inverter of the logic's own devices.
OUTSIDE  = {"decision": (("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 0.42, 0.15))}


@dataclass(frozen=True)
class Load:
    model: str                      # kit device without its prefix
    w: float                        # um
    l: float                        # um
    where: str                      # instance path in the netlist

    @property
    def pfet(self):
        return "pfet" in self.model

    @property
    def mim(self):
        return bool(MIM.match(self.model))


def cells(text, source):
    """{name: (ports, [(instance, nets, model, parameters)])} of every subcircuit in a SPICE text."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KakapoError(f"{source} opens with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KakapoError(f"{source} opens .subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2 or words[1] in found:
                raise KakapoError(f"{source} holds a .subckt without a name or twice: {line.strip()!r}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise KakapoError(f"{source} closes a subcircuit it never opened")
            current = None
        elif keyword[0] == "x" and current is not None:
            plain = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    name, _, value = word.partition("=")
                    parameters[name.lower()] = value
            if len(plain) < 2 or words.index(plain[-1]) != len(plain):
                raise KakapoError(f"{source} holds a garbled instance: {line.strip()!r}")
            found[current][1].append((words[0], plain[:-1], plain[-1], parameters))
    if current is not None:
        raise KakapoError(f"{source} never closes .subckt {current}")
    return found


def size(parameters, word, line, source):
    try:
        value = float(parameters[word])
    except KeyError:
        raise KakapoError(f"{source} gives no {word}= to {line}") from None
    except ValueError:
        raise KakapoError(f"{source} gives {word}={parameters[word]} to {line}, not a number in um") from None
    if not (math.isfinite(value) and value > 0):
        raise KakapoError(f"{source} gives {word}={parameters[word]} to {line}, not a size")
    return value


def gates(found, top, nets, source, skip=()):
    """{net: [Load]} of every kit MOS gate and MiM plate on each net of top, through its subcircuits.

    MiM plates count as loads too, since the kicks of the sinks hang on
    fire and fire_b and draw more than any switch gate.
    """
    result = {net: [] for net in nets}

    def walk(cell, wires, path, depth):
        if depth > 20:
            raise KakapoError(f"{source} nests its subcircuits more than 20 deep under {top}")
        for instance, connected, model, parameters in found[cell][1]:
            where = f"{path}.{instance}" if path else instance
            if model in skip or not set(connected) & set(wires):
                continue
            if model.startswith(KIT):
                kind = model[len(KIT):]
                if "m" in parameters or "mult" in parameters:
                    raise KakapoError(f"{source} gives a multiplier to {where}; every finger is its own instance")
                if MOS.match(kind):
                    if len(connected) != 4:
                        raise KakapoError(f"{source} gives {where} {len(connected)} nets, not drain, gate, source, body")
                    for position, net in enumerate(connected):
                        if net in wires and position != 1:
                            raise KakapoError(f"the output {wires[net]} reaches the drain, source or body of "
                                              f"{where} in {source}; the bench loads gates only")
                    if connected[1] in wires:
                        result[wires[connected[1]]].append(
                            Load(kind, size(parameters, "w", where, source), size(parameters, "l", where, source), where))
                elif MIM.match(kind):
                    for net in connected[:2]:
                        if net in wires:
                            result[wires[net]].append(Load(kind, size(parameters, "w", where, source),
                                                           size(parameters, "l", where, source), where))
                else:
                    names = sorted({wires[net] for net in connected if net in wires})
                    raise KakapoError(f"the output {', '.join(names)} reaches {model} at {where} in {source}, "
                                      f"which is neither a MOS gate nor a MiM plate")
                continue
            if model not in found:
                raise KakapoError(f"{source} uses the subcircuit {model!r} at {where} and does not define it")
            ports = found[model][0]
            if len(ports) != len(connected):
                raise KakapoError(f"{source} gives {where} {len(connected)} nets for the {len(ports)} ports of {model}")
            inner = {port: wires[net] for port, net in zip(ports, connected) if net in wires}
            walk(model, inner, where, depth + 1)

    if top not in found:
        raise KakapoError(f"{source} holds no subcircuit {top}")
    walk(top, {net: net for net in nets}, "", 0)
    return result


def column_loads(text, source="the column netlist"):
    """{output: [Load]} on each output of column_logic in the whole column netlist."""
    found = cells(text, source)
    if "column" not in found:
        raise KakapoError(f"{source} holds no subcircuit column")
    logic_instances = [row for row in found["column"][1] if row[2] == "column_logic"]
    if len(logic_instances) != 1:
        raise KakapoError(f"{source} holds {len(logic_instances)} instances of column_logic in column, not one")
    instance, connected, _, _ = logic_instances[0]
    if len(connected) != len(PORTS):
        raise KakapoError(f"{source} gives {instance} {len(connected)} nets for the {len(PORTS)} ports of column_logic")
    wires = dict(zip(PORTS, connected))
    nets = {wires[line]: line for line in OUTPUTS}
    if len(nets) != len(OUTPUTS):
        raise KakapoError(f"{source} joins two outputs of column_logic on one net")
    on_nets = gates(found, "column", list(nets), source, skip=("column_logic",))
    loads = {nets[net]: found_loads for net, found_loads in on_nets.items()}

    # the decision leaves the column
    ports = found["column"][0]
    for line, devices in OUTSIDE.items():
        if wires[line] in ports:
            loads[line] += [Load(model, w, l, f"outside {wires[line]}") for model, w, l in devices]
    empty = [line for line in OUTPUTS if not loads[line]]
    if empty:
        raise KakapoError(f"no load found in {source} on the output {', '.join(empty)} of column_logic")
    return loads


def read_loads(path=COLUMN):
    """The loads of every output from a column netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KakapoError(f"no column netlist {path}: build it with kakapo-sizer column") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KakapoError(f"cannot read the column netlist {path}: {error}") from None
    return column_loads(text, str(path))


def input_gates(sizes=Sizes(), line="raw"):
    """[Load] on one input of column_logic, through its cells."""
    text = netlist(sizes)
    return gates(cells(text, "the logic netlist"), "column_logic", [line], "the logic netlist")[line]


# ---------------------------------------------------------------- gate charge
# hand figures from the lut's tables

def gate_charge(tables, load):
    """Charge into the gate of one load over a whole swing, its channel and body held on a rail, C."""
    if load.mim:
        density, edge = tables["mim"]
        return density * (load.w + edge) * (load.l + edge) * VDD
    if load.model not in tables:
        raise KakapoError(f"no table of {load.model} for the gate charge of {load.where}")
    table = tables[load.model]
    curve = table.curve("cgg_w", load.l, table.vds[0], 0.0)
    inside = table.vgs <= VDD + 1e-9
    return float(np.trapezoid(curve[inside], table.vgs[inside])) * load.w


def load_tables(lut, kit, loads, process="tt", temperature=27.0):
    """Tables of every MOS kind in loads, and the MiM density and edge."""
    tables = {"mim": design.mim_parameters(kit)}
    for kind in sorted({load.model for load in loads if not load.mim}):
        tables[kind] = Table.load(Path(lut) / f"{kind}_{process}.npz", kit.name, kind, process, temperature)
    return tables


# ---------------------------------------------------------------- stimulus


@dataclass(frozen=True)
class Cycle:
    slt: int
    pedestal: int
    raw: int
    cm_raw: int
    reset: int = 0
    running: bool = True            # phases run, or are held low
    skew: str = "overlap"           # every phase 0.3 ns over the next, or short2, short3, short4
    edge: float = 0.5e-9            # s, of every input edge in the cycle


# each slt, decision and pedestal once after the reset, five firings, and a
# reset that forces select high right after the firing that set it low
STIMULUS = (
    Cycle(0, 0, 0, 1, reset=1, running=False),                      # end of a conversion, phases low
    Cycle(1, 0, 1, 1, reset=1, skew="overlap", edge=0.5e-9),        # slt rises, no firing in reset
    Cycle(1, 0, 1, 1, skew="short3", edge=0.5e-9),                  # decision 1
    Cycle(1, 0, 0, 1, skew="overlap", edge=0.1e-9),                 # decision 0
    Cycle(1, 1, 0, 0, skew="short2", edge=0.1e-9),                  # pedestal with 0
    Cycle(1, 1, 1, 1, skew="short4", edge=0.5e-9),                  # pedestal with 1
    Cycle(0, 0, 0, 0, skew="overlap", edge=0.5e-9),                 # half switch, decision 1
    Cycle(0, 1, 1, 1, skew="short3", edge=0.1e-9),                  # pedestal with 0
    Cycle(0, 0, 1, 0, skew="overlap", edge=0.1e-9),                 # decision 0
    Cycle(0, 1, 0, 1, skew="short2", edge=0.5e-9),                  # pedestal with 1, select falls
    Cycle(0, 0, 0, 1, reset=1, skew="overlap", edge=0.5e-9),        # reset forces select high
)

# cycles of the supply figure, after the reset
COUNTED = (2, 10)


def extended(cycles):
    """The cycles and PHI1 of one more, which ends PHI4 of the last."""
    return tuple(cycles) + (replace(cycles[-1], reset=0, running=True, skew="overlap"),)


def stop_time(cycles):
    return len(cycles) * PERIOD + TAIL


def start(index):
    """Nominal start of flat phase index, cycle * 4 + phase - 1."""
    return index * MASTER


def spans(cycles):
    """{(cycle, phase): (rise, fall, edge)} of each running phase, times at the 50 % point."""
    if cycles[0].running:
        raise KakapoError("the first cycle must hold the phases low, or its first edge falls before time zero")
    found = {}
    for number, cycle in enumerate(extended(cycles)):
        if not cycle.running:
            continue
        if cycle.skew not in ("overlap", "short2", "short3", "short4"):
            raise KakapoError(f"cycle {number} has the skew {cycle.skew!r}, not overlap or short2 to short4")
        for phase in (1, 2, 3, 4):
            rise = number * PERIOD + (phase - 1) * MASTER
            fall = rise + MASTER
            if cycle.skew == "overlap":
                rise, fall = rise - SKEW / 2, fall + SKEW / 2
            elif cycle.skew == f"short{phase}":
                rise, fall = rise + SKEW, fall - SKEW
            found[(number, phase)] = (rise, fall, cycle.edge)
    return found


def changes(cycles, name):
    """[(time, value, edge)] of a level input, first entry at time 0."""
    phases = spans(cycles)
    points = []
    for number, cycle in enumerate(extended(cycles)):
        value = getattr(cycle, name)
        base = number * PERIOD
        if name == "slt" and (number, 1) in phases:
            when = phases[(number, 1)][0] + SKEW            # late, so the strobe race is worst
        elif name == "pedestal" and (number, 1) in phases:
            when = phases[(number, 1)][0] - SKEW            # early, before PHI4 has ended
        elif name in ("raw", "cm_raw"):
            when = base + DECIDED
        else:
            when = base
        if not points:
            points.append((0.0, value, cycle.edge))
        elif value != points[-1][1]:
            points.append((when, value, cycle.edge))
    return points


def pwl(name, node, points):
    """A PWL source through (time, volts) points."""
    text = " ".join(f"{time * 1e9:.4f}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def phase_source(cycles, phase):
    points = [(0.0, 0.0)]
    for (number, which), (rise, fall, edge) in sorted(spans(cycles).items()):
        if which == phase:
            points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    return pwl(f"Vphi{phase}", f"phi{phase}", points)


def level_source(cycles, name):
    found = changes(cycles, name)
    points = [(0.0, found[0][1] * VDD)]
    for when, value, edge in found[1:]:
        points += [(when - edge / 2, (1 - value) * VDD), (when + edge / 2, value * VDD)]
    return pwl(f"V{name}", name, points)


# ---------------------------------------------------------------- expected lines


def expected(cycles):
    """{output: [value in each flat phase]}, 1 high, 0 low, None where a line is not judged.

    The phases of the extra PHI1 are included, so each list has 4 more
    entries than there are phases in the cycles.
    """
    values = {line: [] for line in OUTPUTS}
    select = None
    for cycle in extended(cycles):
        decision = cycle.raw if cycle.slt else 1 - cycle.raw
        excess = decision ^ cycle.pedestal
        for phase in (1, 2, 3, 4):
            run = cycle.running
            on = lambda *phases: int(run and phase in phases)
            left = right = dump = 0
            if on(2, 4):
                if not excess:
                    dump = 1
                else:
                    image_first = decision == cycle.slt
                    left = int(image_first if phase == 2 else not image_first)
                    right = 1 - left
            fire = int(on(3) and cycle.cm_raw and not cycle.reset)
            if cycle.reset:
                select = 1
            elif phase == 4 and run and cycle.cm_raw and select is not None:
                select = 1 - select
            row = {"precharge_b":          1 - on(2),
                   "transfer":             on(3),
                   "transfer_b":           1 - on(3),
                   "reference_precharge":  on(1, 3),
                   "reference_precharge_b": 1 - on(1, 3),
                   "reference_transfer":   on(2, 4),
                   "reference_transfer_b": 1 - on(2, 4),
                   "first_coarse":         on(1),
                   "first_coarse_b":       1 - on(1),
                   "first":                on(2),
                   "first_b":              1 - on(2),
                   "second_coarse":        on(3),
                   "second_coarse_b":      1 - on(3),
                   "second":               on(4),
                   "second_b":             1 - on(4),
                   "drain_reset":          on(1),
                   "strobe":               on(1),
                   "to_left":              left,
                   "to_right":             right,
                   "to_dump":              dump,
                   "straight":             cycle.slt,
                   "cross":                1 - cycle.slt,
                   "fire":                 fire,
                   "fire_b":               1 - fire,
                   "select":               select,
                   "select_b":             None if select is None else 1 - select,
                   "decision":             None if phase == 1 else decision}
            for line in OUTPUTS:
                values[line].append(row[line])
    return values


def switch_state(values, switch):
    """On (1) or off (0) in each flat phase, from the switch's first line."""
    line = SWITCHES[switch][0]
    return [None if value is None else (1 - value if line in PFET_GATES else value) for value in values[line]]


# ---------------------------------------------------------------- measures


@dataclass(frozen=True)
class Edge:
    line: str
    index: int                      # flat phase that the new value starts
    rising: bool

    @property
    def turns_on(self):
        return self.rising != (self.line in PFET_GATES)


@dataclass(frozen=True)
class Steady:
    line: str
    first: int                      # flat phases of the segment
    last: int
    value: int
    begin: float                    # s, window
    end: float


def plan(cycles):
    """The edges and steady windows that the deck measures."""
    values, stop = expected(cycles), stop_time(cycles)
    edges, steadies = [], []
    for line in OUTPUTS:
        track = values[line]
        for index in range(1, len(track)):
            if start(index) + AFTER > stop:
                break
            if None not in (track[index - 1], track[index]) and track[index] != track[index - 1]:
                edges.append(Edge(line, index, track[index] == 1))
        index = 0
        while index < len(track) and start(index) < stop:
            if track[index] is None:
                index += 1
                continue
            last = index
            while last + 1 < len(track) and track[last + 1] == track[index] and start(last + 1) < stop:
                last += 1
            begin = start(index) + (0.0 if index == 0 else AFTER if track[index - 1] is not None
                                    else SETTLE.get(line, AFTER))
            end = min(start(last + 1) - BEFORE, stop)
            if end - begin >= 1e-9:
                steadies.append(Steady(line, index, last, track[index], begin, end))
            index = last + 1
    return edges, steadies


# ---------------------------------------------------------------- replica chains
# the chains again, alone and stepped, for the hand figures

RAW_WINDOW   = (1e-9, 8e-9)         # s, before and after the raw edge of the input charge
REPLICA_STEP = (20e-9, 70e-9)       # s, rise and fall of the replica input
REPLICAS = ("phase", "exchange", "strobe")


def replica_lines(sizes):
    lines = [pwl("Vstep", "step", [(0.0, 0.0), (REPLICA_STEP[0], 0.0), (REPLICA_STEP[0] + 0.1e-9, VDD),
                                    (REPLICA_STEP[1], VDD), (REPLICA_STEP[1] + 0.1e-9, 0.0)])]
    for name in REPLICAS:
        stages = getattr(sizes, f"{name}_stages")
        node = "step"
        for stage in range(stages):
            lines.append(f"Xcopy_{name}_{stage + 1} {node} copy_{name}_{stage + 1} vdd vss logic_delay")
            node = f"copy_{name}_{stage + 1}"
        lines += [f"Xcopy_{name}_late {node} copy_{name} vdd vss logic_inverter",
                  f"Xcopy_{name}_load1 copy_{name} vdd copy_{name}_n1 vdd vss logic_nand2",
                  f"Xcopy_{name}_load2 copy_{name} vdd copy_{name}_n2 vdd vss logic_nand2"]
    return lines


# ---------------------------------------------------------------- deck


def load_lines(loads):
    """The kit devices of each output's loads, on their own return rails."""
    lines = []
    for number, line in enumerate(OUTPUTS):
        if not loads.get(line):
            raise KakapoError(f"the bench has no load for the output {line}")

        # Hold the channel of an nfet load at vss and of a pfet load at vdd,
        # where each gate swings the most. Each output returns through its own
        # rails, so the bench counts the charge of its rising gates alone.
        rails = {"n": f"return_n{number}", "p": f"return_p{number}"}
        used = sorted({"p" if load.pfet else "n" for load in loads[line]})
        lines += [f"Vreturn_n{number} {rails['n']} 0 0" if rail == "n" else f"Vreturn_p{number} {rails['p']} 0 {VDD:g}"
                  for rail in used]
        for index, load in enumerate(loads[line]):
            rail = rails["p" if load.pfet else "n"]
            nets = f"{line} {rail}" if load.mim else f"{rail} {line} {rail} {rail}"
            lines.append(f"Xload{number}_{index + 1} {nets} {KIT}{load.model} w={load.w:g} l={load.l:g}")
    return lines


def load_window(cycles, line):
    """(begin, end) around the first rise of an output, steady low before and steady high after, s.

    The decision is not judged in PHI1, so its window spans the whole PHI1
    of its first rise from PHI4 to PHI2.
    """
    track = expected(cycles)[line]
    stop = stop_time(cycles)
    for index in range(1, len(track)):
        if start(index) + AFTER > stop:
            break
        if line in SETTLE and index % 4 == 0 and index + 1 < len(track):
            if track[index - 1] == 0 and track[index + 1] == 1:
                return start(index) - BEFORE, start(index + 1)
        elif track[index - 1] == 0 and track[index] == 1:
            return start(index) - BEFORE, start(index) + AFTER
    raise KakapoError(f"the stimulus never raises {line}, so the charge of its loads cannot be measured")


def raw_rise(cycles, counted=COUNTED):
    """Time of the first rise of raw inside the counted cycles, s."""
    for when, value, edge in changes(cycles, "raw"):
        if value and counted[0] * PERIOD <= when < counted[1] * PERIOD:
            return when, edge
    raise KakapoError("raw never rises inside the counted cycles, so its input capacitance cannot be measured")


def deck(kit, corner, temperature, loads, sizes=Sizes(), cycles=STIMULUS, counted=COUNTED):
    edges, steadies = plan(cycles)
    stop = stop_time(cycles)
    lines = [f"* column logic check at {corner}", *packets.models(kit, corner, temperature),
             ".include logic.spice", "",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0"]
    lines += [phase_source(cycles, phase) for phase in (1, 2, 3, 4)]
    lines += [level_source(cycles, name) for name in ("slt", "reset", "pedestal", "raw", "cm_raw")]
    lines += ["Xlogic " + " ".join(PORTS) + " column_logic"]
    lines += load_lines(loads)
    lines += replica_lines(sizes)

    # Hold trtol at 1, since the default step control moved output edges by up
    # to 0.5 ns against a run of 0.05 ns steps. At 1 they stay within 0.07 ns.
    lines += ["", f".options trtol={TRTOL:g}", ".control", f"tran {STEP * 1e9:g}n {stop * 1e9:.3f}n 0 {STEP * 1e9:g}n"]

    # first and last crossing at each level, in the window of each edge
    for number, edge in enumerate(edges):
        begin, end = start(edge.index) - BEFORE, start(edge.index) + AFTER
        direction = "rise" if edge.rising else "fall"
        names = []
        for which in ("1", "last"):
            for level_index, level in enumerate(LEVELS):
                name = f"t{number}x{level_index}{'f' if which == '1' else 'l'}"
                lines.append(f"meas tran {name} when v({edge.line})={level:g} {direction}={which} "
                             f"from={begin * 1e9:.3f}n to={end * 1e9:.3f}n")
                names.append(name)
        lines.append(f"echo edge {number} " + " ".join(f"$&{name}" for name in names))

    # extremes of each steady window
    for number, steady in enumerate(steadies):
        extreme = "min" if steady.value else "max"
        lines += [f"meas tran v{number} {extreme} v({steady.line}) from={steady.begin * 1e9:.3f}n "
                  f"to={steady.end * 1e9:.3f}n", f"echo steady {number} $&v{number}"]

    # supply charge of the counted cycles
    lines += ["let drawn = -integ(i(vdd))",
              f"meas tran drawn0 find drawn at={counted[0] * PERIOD * 1e9:.3f}n",
              f"meas tran drawn1 find drawn at={counted[1] * PERIOD * 1e9:.3f}n",
              "echo supply 0 $&drawn0 $&drawn1"]

    # charge into each output's loads over its first rise, steady to steady
    # A rising gate pushes charge out of the load into its rail, and so
    # through the rail's source from its plus node. Take the net charge of
    # a whole edge, since the current alone rings with the trapezoidal steps.
    for number, line in enumerate(OUTPUTS):
        used = sorted({"p" if load.pfet else "n" for load in loads[line]})
        current = " + ".join(f"i(vreturn_{rail}{number})" for rail in used)
        begin, end = load_window(cycles, line)
        lines += [f"let returned{number} = integ({current})",
                  f"meas tran returned{number}a find returned{number} at={begin * 1e9:.3f}n",
                  f"meas tran returned{number}b find returned{number} at={end * 1e9:.3f}n",
                  f"echo load_charge {number} $&returned{number}a $&returned{number}b"]

    # charge from the raw source over one of its rising edges
    when, edge = raw_rise(cycles, counted)
    lines += ["let taken = -integ(i(vraw))",
              f"meas tran taken0 find taken at={(when - edge / 2 - RAW_WINDOW[0]) * 1e9:.3f}n",
              f"meas tran taken1 find taken at={(when + edge / 2 + RAW_WINDOW[1]) * 1e9:.3f}n",
              "echo raw_charge 0 $&taken0 $&taken1"]

    # replica delays, 50 % to 50 %
    # Each replica ends in one inverter, so it falls after its step rises.
    for number, name in enumerate(REPLICAS):
        lines += [f"meas tran f{number} when v(copy_{name})={VDD / 2:g} fall=1",
                  f"meas tran r{number} when v(copy_{name})={VDD / 2:g} rise=1",
                  f"let up{number} = f{number} - {(REPLICA_STEP[0] + 0.05e-9) * 1e9:.3f}n",
                  f"let down{number} = r{number} - {(REPLICA_STEP[1] + 0.05e-9) * 1e9:.3f}n",
                  f"echo delay {number} $&up{number} $&down{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- printed lines


def crossings(log, edges):
    """{(line, index): (first crossing at each level, then last crossing at each level)} of every edge."""
    rows = indexed(log, "edge", len(edges), 2 * len(LEVELS), "logic check")
    found = {(edge.line, edge.index): tuple(row[1:]) for edge, row in zip(edges, rows)}
    for (line, index), times in found.items():
        if any(last < first for first, last in zip(times[:len(LEVELS)], times[len(LEVELS):])):
            raise KakapoError(f"the logic check printed a last crossing before the first on {line} at phase {index}")
    return found


def crossing(found, line, index, level, last=False):
    """First or last crossing of one edge at one level, s."""
    return found[(line, index)][level + (len(LEVELS) if last else 0)]


def extremes(log, steadies):
    return [row[1] for row in indexed(log, "steady", len(steadies), 1, "logic check")]


def supply(log):
    """Supply charge of the counted cycles, C."""
    row = indexed(log, "supply", 1, 2, "logic check")[0]
    return row[2] - row[1]


def load_charges(log):
    """{output: charge into its loads over one rise}, C."""
    rows = indexed(log, "load_charge", len(OUTPUTS), 2, "logic check")
    found = {line: row[2] - row[1] for line, row in zip(OUTPUTS, rows)}
    for line, charge in found.items():
        if not charge > 0:
            raise KakapoError(f"the logic check printed a load charge of {charge:.4g} C on {line}, not a positive charge")
    return found


def raw_capacitance(log):
    """Charge from the raw source over its rising edge, over VDD, F."""
    row = indexed(log, "raw_charge", 1, 2, "logic check")[0]
    value = (row[2] - row[1]) / VDD
    if not value > 0:
        raise KakapoError(f"the logic check printed a raw input charge of {row[2] - row[1]:.4g} C, not a positive charge")
    return value


def replicas(log):
    """{chain: (delay after its input rises, delay after it falls)}, s."""
    rows = indexed(log, "delay", len(REPLICAS), 2, "logic check")
    found = {name: tuple(row[1:]) for name, row in zip(REPLICAS, rows)}
    for name, delays in found.items():
        if not all(0 < delay < MASTER for delay in delays):
            raise KakapoError(f"the {name} replica chain printed delays {delays}, not inside one phase")
    return found


# ---------------------------------------------------------------- figures


def switch_edges(values, switch, found):
    """{index: True where the switch turns on, False where it turns off}, for the measured edges."""
    state = switch_state(values, switch)
    edges = {}
    for index in range(1, len(state)):
        if None in (state[index - 1], state[index]) or state[index] == state[index - 1]:
            continue
        if all((line, index) in found for line in SWITCHES[switch]):
            edges[index] = bool(state[index])
    return edges


def moment(found, switch, index, level, on, every=False):
    """When the switch turns on (its first line, first crossing) or off (its last line, last crossing), s.

    With every, when all its lines are on for good (last crossing), or the
    first of them starts to turn off (first crossing).
    """
    last = on == every
    times = [crossing(found, line, index, level, last) for line in SWITCHES[switch]]
    return max(times) if on == every else min(times)


def least(candidates, what="gap"):
    """The (value, index) with the least value."""
    if not candidates:
        raise KakapoError(f"the logic check found no {what} to judge")
    return min(candidates, key=lambda candidate: candidate[0])


def pair_gaps(found, values, pair, level):
    """[(gap, index)] at every edge where one of the pair turns on after the other turned off.

    The other turns off at the same edge, or for a pair of APART at the
    edge a phase before. The index is that of the turn-on.
    """
    later = 1 if apart(pair) else 0
    gaps = []
    for off, on in (pair, pair[::-1]):
        going, coming = switch_edges(values, off, found), switch_edges(values, on, found)
        for index in sorted(set(going) & {edge - later for edge in coming}):
            if not going[index] and coming[index + later]:
                gaps.append((moment(found, on, index + later, level, True) - moment(found, off, index, level, False),
                             index + later))
    return gaps


def select_gaps(found, values, level):
    """[(gap, index)] from fire off to the first select line moving, and from the last to fire on.

    A select change without a fire edge at its phase, as reset forces it,
    counts from the fire edge before it and to the one after.
    """
    fire = switch_edges(values, "fire", found)
    gaps = []
    for index in sorted(index for line, index in found if line == "select"):
        first = min(crossing(found, line, index, level) for line in ("select", "select_b"))
        last = max(crossing(found, line, index, level, last=True) for line in ("select", "select_b"))
        before = [edge for edge, on in fire.items() if not on and edge <= index]
        after = [edge for edge, on in fire.items() if on and edge >= index]
        if before and (fire.get(index) is False or index not in fire):
            gaps.append((first - moment(found, "fire", max(before), level, False), index))
        if after and (fire.get(index) is True or index not in fire):
            gaps.append((moment(found, "fire", min(after), level, True) - last, index))
    return gaps


def strobe_margins(found, values, level):
    """[(margin, index)] from straight or cross making to the strobe rising in the same PHI1."""
    strobe = switch_edges(values, "strobe", found)
    margins = []
    for make in ("straight", "cross"):
        made = switch_edges(values, make, found)
        for index in sorted(set(strobe) & set(made)):
            if strobe[index] and made[index]:
                margins.append((moment(found, "strobe", index, level, True) -
                                moment(found, make, index, level, True, every=True), index))
    return margins


def lengths(found, values, switch, level):
    """[(length, index)] of each whole on period, while every line of the switch is on."""
    edges = switch_edges(values, switch, found)
    periods = []
    for index in sorted(index for index, on in edges.items() if on):
        ends = [end for end, on in edges.items() if not on and end > index]
        if ends:
            end = min(ends)
            periods.append((moment(found, switch, end, level, False, every=True) -
                            moment(found, switch, index, level, True, every=True), index))
    return periods


def held(steady, extreme):
    return extreme >= HIGH if steady.value else extreme <= LOW


def truth(cycles, steadies, found_extremes):
    """A row a cycle: steering on in PHI2 and PHI4, decision, fire, select at the end, and whether all held."""
    values = expected(cycles)
    failed = [steady for steady, extreme in zip(steadies, found_extremes) if not held(steady, extreme)]
    rows = []
    for number in range(len(cycles)):
        phases = range(4 * number, 4 * number + 4)
        steering = []
        for index in (4 * number + 1, 4 * number + 3):
            names = [line for line in ("to_left", "to_right", "to_dump") if values[line][index]]
            steering.append(names[0] if names else "none")
        lines = ("to_left", "to_right", "to_dump", "decision", "fire", "select", "select_b")
        wrong = sorted({steady.line for steady in failed if steady.line in lines and
                        steady.first <= phases[-1] and steady.last >= phases[0]})
        rows.append({"cycle": number, "phi2": steering[0], "phi4": steering[1],
                     "decision": values["decision"][4 * number + 1], "fire": values["fire"][4 * number + 2],
                     "select": values["select"][4 * number + 3], "wrong": wrong})
    return rows


def rises(cycles, counted=COUNTED):
    """{output: rising edges in the counted cycles}, the decision's PHI1 steps included."""
    values = expected(cycles)
    first, last = 4 * counted[0], 4 * counted[1]
    found = {}
    for line in OUTPUTS:
        track = values[line]
        found[line] = sum(1 for index in range(max(first, 1), last)
                          if track[index - 1] == 0 and track[index] == 1)

    # slt changes first in PHI1, then raw
    previous = cycles[counted[0] - 1]
    level = previous.raw if previous.slt else 1 - previous.raw
    found["decision"] = 0
    for cycle in cycles[counted[0]:counted[1]]:
        for raw in (previous.raw, cycle.raw):
            new = raw if cycle.slt else 1 - raw
            found["decision"] += int(new > level)
            level = new
        previous = cycle
    return found


def load_rises(cycles, counted=COUNTED):
    """Rising edges of all outputs in the counted cycles."""
    return sum(rises(cycles, counted).values())


def hand_loads(tables, loads, cycles=STIMULUS, counted=COUNTED):
    """Gate charge of each output's loads at each of its rises, a cycle, C."""
    charges = {line: sum(gate_charge(tables, load) for load in loads[line]) for line in OUTPUTS}
    return sum(count * charges[line] for line, count in rises(cycles, counted).items()) / (counted[1] - counted[0])


def hand_raw(tables, sizes=Sizes()):
    """Gate charge of the devices on raw over VDD, F."""
    return sum(gate_charge(tables, load) for load in input_gates(sizes)) / VDD


# ---------------------------------------------------------------- hand figures


def hand_delay(cycles, replica, switch, index):
    """Gap or margin at the edge from the replica chains and the stimulus, s.

    PHI1 and PHI3 wait for the chain after odd rises (its input falls),
    counted from their own rise; PHI2 and PHI4 after odd falls, counted
    from the fall of the phase before.
    """
    phases = spans(cycles)
    number, phase = divmod(index, 4)
    phase += 1
    rise = phases[(number, phase)][0]
    before = phases.get((number, phase - 1) if phase > 1 else (number - 1, 4))
    if switch in ("straight", "cross"):
        return replica["exchange"][0 if switch == "straight" else 1]
    if switch == "strobe":
        return replica["strobe"][0 if cycles[number].slt else 1]
    if phase in (1, 3):
        return replica["phase"][1] + (rise - before[1] if before else 0.0)
    return max(replica["phase"][0], rise - before[1] if before else 0.0)


def hand_gap(cycles, replica, pair, switch, index):
    """Gap of a pair at the edge where switch turns on, from the replica chains and the stimulus, s.

    The other of a pair of APART turned off as the phase before the last
    one ended, so its gap holds that whole phase as well.
    """
    gap = hand_delay(cycles, replica, switch, index)
    if apart(pair):
        phases = spans(cycles)

        # fall of the phase that ends where an edge starts the next
        def end(edge):
            number, phase = divmod(edge - 1, 4)
            return phases[(number, phase + 1)][1]

        gap += end(index) - end(index - 1)
    return gap


def hand_length(cycles, replica, index):
    """Length of the phase starting at index, less the chain delay, s."""
    phases = spans(cycles)
    number, phase = divmod(index, 4)
    phase += 1
    rise, fall, _ = phases[(number, phase)]
    if phase in (1, 3):
        return fall - rise - replica["phase"][1]
    before = phases.get((number, phase - 1) if phase > 1 else (number - 1, 4))
    return fall - max(rise, before[1] + replica["phase"][0] if before else rise)


# ---------------------------------------------------------------- corner


@dataclass
class Corner:
    corner: str
    temperature: float
    gaps: dict = field(default_factory=dict)        # by pair, [(gap, index)] at each level
    lengths: dict = field(default_factory=dict)     # by switch, [(length, index)] at each level
    select: list = field(default_factory=list)      # [(gap, index)] at each level
    strobe: list = field(default_factory=list)      # [(margin, index)] at each level
    wrong: list = field(default_factory=list)       # steady windows that did not hold
    truth: list = field(default_factory=list)
    charge: float = math.nan                        # C a cycle from the supply
    loads: float = math.nan                         # C a cycle, one rise of each load at each of its rises
    outputs: dict = field(default_factory=dict)     # by output, C a cycle into its loads
    raw: float = math.nan                           # F, input capacitance of raw
    replica: dict = field(default_factory=dict)     # by chain, delays after its input rises and falls, s

    @property
    def current(self):
        return self.charge / PERIOD

    @property
    def own(self):
        return self.charge - self.loads


@dataclass(frozen=True)
class Hand:
    loads: float                    # C a cycle, gate charge of the device lists at each rise
    raw: float                      # F, gate charge of raw's devices over VDD


def pair_name(pair):
    return f"{pair[0]}/{pair[1]}"


def corner_figures(name, temperature, cycles, log):
    edges, steadies = plan(cycles)
    found = crossings(log, edges)
    found_extremes = extremes(log, steadies)
    values = expected(cycles)
    result = Corner(name, temperature)
    for pair in PAIRS:
        result.gaps[pair_name(pair)] = [least(pair_gaps(found, values, pair, level)) for level in range(len(LEVELS))]
    for switch in LENGTHS:
        result.lengths[switch] = [least(lengths(found, values, switch, level), "length")
                                  for level in range(len(LEVELS))]
    result.select = [least(select_gaps(found, values, level)) for level in range(len(LEVELS))]
    result.strobe = [least(strobe_margins(found, values, level), "strobe margin") for level in range(len(LEVELS))]
    result.wrong = [(steady.line, steady.first, steady.last, steady.value, extreme)
                    for steady, extreme in zip(steadies, found_extremes) if not held(steady, extreme)]
    result.truth = truth(cycles, steadies, found_extremes)
    count = COUNTED[1] - COUNTED[0]
    result.charge = supply(log) / count
    counts = rises(cycles)
    result.outputs = {line: charge * counts[line] / count for line, charge in load_charges(log).items()}
    result.loads = sum(result.outputs.values())
    result.raw = raw_capacitance(log)
    result.replica = replicas(log)
    return result


# ---------------------------------------------------------------- limits


GAUGE = LEVELS.index(GATE)

# the current row is shown and recorded, and the column's current step reads it
CURRENT = "current at 5 MHz, A"


def limits(corners):
    """(figure, worst value, limit, met) of each limit, the worst corner deciding."""
    if not corners:
        raise KakapoError("no corner to judge")
    checks = []

    def judge(name, figure, limit, kind=">="):
        values = [figure(corner) for corner in corners]
        value = min(values) if kind == ">=" else max(values)
        checks.append((name, value, limit, value >= limit if kind == ">=" else value <= limit))

    for pair in PAIRS:
        judge(f"gap {pair_name(pair)}, s", lambda corner: corner.gaps[pair_name(pair)][GAUGE][0], GAP_LIMIT)
    judge("gap fire/select change, s", lambda corner: corner.select[GAUGE][0], GAP_LIMIT)
    judge("strobe after straight or cross, s", lambda corner: corner.strobe[GAUGE][0], GAP_LIMIT)
    for switch in LENGTHS:
        judge(f"length {switch}, s", lambda corner: corner.lengths[switch][GAUGE][0], LENGTH_LIMIT)
    judge("steady windows off their value", lambda corner: len(corner.wrong), 0, "<=")
    judge(CURRENT, lambda corner: corner.current, BUDGET, "<=")
    return checks


def agreement(corner, hand, cycles=STIMULUS):
    """(figure, measured, hand, met) of the run against its hand figures."""
    rows = []
    low, high = LOAD_AGREEMENT
    rows.append(("load charge a cycle against the gate charge of the device lists, C", corner.loads, hand.loads,
                 low <= corner.loads / hand.loads <= high))
    rows.append(("supply charge a cycle above the load charge, C", corner.charge, corner.loads,
                 corner.charge > corner.loads))
    low, high = RAW_AGREEMENT
    rows.append(("raw input capacitance against the gate charge of its devices, F", corner.raw, hand.raw,
                 low <= corner.raw / hand.raw <= high))
    low, high = DELAY_AGREEMENT
    values = expected(cycles)
    for pair in PAIRS:
        gap, index = corner.gaps[pair_name(pair)][GAUGE]
        on = [switch for switch in pair if switch_state(values, switch)[index]]
        if len(on) != 1:
            raise KakapoError(f"the least gap of {pair_name(pair)} sits at phase {index}, where the pair does not hand over")
        hand = hand_gap(cycles, corner.replica, pair, on[0], index)
        rows.append((f"gap {pair_name(pair)} against the chain, s", gap, hand, low <= gap / hand <= high))
    gap, index = corner.select[GAUGE]
    hand = hand_delay(cycles, corner.replica, "select", index)
    rows.append(("gap fire/select change against the chain, s", gap, hand, low <= gap / hand <= high))
    gap, index = corner.strobe[GAUGE]
    hand = hand_delay(cycles, corner.replica, "strobe", index)
    rows.append(("strobe margin against the chain, s", gap, hand, low <= gap / hand <= high))
    for switch in LENGTHS:
        length, index = corner.lengths[switch][GAUGE]
        hand = hand_length(cycles, corner.replica, index)
        rows.append((f"length {switch} against the phase less the chain, s", length, hand,
                     abs(length - hand) <= LENGTH_AGREEMENT))
    return rows


# ---------------------------------------------------------------- runs


def measure(kit, name, corner, temperature, folder, loads, sizes=Sizes(), cycles=STIMULUS):
    """Figures of one corner from one ngspice run."""
    log = spice.run(deck(kit, corner, temperature, loads, sizes, cycles), folder, f"logic_{name}",
                    files={".spiceinit": SPICEINIT, "logic.spice": netlist(sizes)})
    return corner_figures(name, temperature, cycles, log)


def characterise(kit, folder, loads, sizes=Sizes(), corners=CORNERS, workers=3):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure, kit, name, corner, temperature, Path(folder), loads, sizes)
                for name, corner, temperature in corners]
        return [job.result() for job in jobs]


def binding(rows):
    """The missed rows that end the command: every limit but the current."""
    return [row for row in rows if not row[-1] and row[0] != CURRENT]


def check(kit, folder, loads, hand, corners=CORNERS, sizes=Sizes(), workers=3):
    """Figures of every corner; a gap, length or window missed at any corner, or a hand figure missed at tt, raises."""
    found = characterise(kit, folder, loads, sizes, corners, workers)
    missed = [f"{name} {value:.4g} against {limit:g}" for name, value, limit, met in binding(limits(found))]
    for corner in found:
        if corner.corner == "tt":
            missed += [f"{name} {value:.4g} against hand {figure:.4g}"
                       for name, value, figure, met in agreement(corner, hand) if not met]
    if missed:
        raise KakapoError("the column logic missed: " + "; ".join(missed))
    return found


# ---------------------------------------------------------------- choices


def margin(corner):
    """Least distance of a gap or length from its limit at the judged level, s."""
    distances = [gaps[GAUGE][0] - GAP_LIMIT for gaps in corner.gaps.values()]
    distances += [corner.select[GAUGE][0] - GAP_LIMIT, corner.strobe[GAUGE][0] - GAP_LIMIT]
    distances += [periods[GAUGE][0] - LENGTH_LIMIT for periods in corner.lengths.values()]
    return min(distances)


def worst(corners, figure=margin):
    """The corner with the least figure."""
    if not corners:
        raise KakapoError("no corner to judge")
    return min(corners, key=figure)


def best(candidates):
    """The (sizes, corners) of least tt supply charge among those with MARGIN at every corner."""
    if not candidates:
        raise KakapoError("no candidate sizes to choose from")
    held = [candidate for candidate in candidates
            if margin(worst(candidate[1])) >= MARGIN + STEP_ERROR and not any(corner.wrong for corner in candidate[1])]
    if not held:
        raise KakapoError(f"no candidate keeps {MARGIN * 1e9:g} ns from every limit at every corner")
    typical = lambda corners: next(corner.charge for corner in corners if corner.corner == "tt")
    return min(held, key=lambda candidate: typical(candidate[1]))


def search(kit, folder, loads, widths=DELAY_WIDTHS, corners=CORNERS, workers=3):
    """Each pfet width of the delay stages at every corner; the best and every candidate."""
    candidates = [replace(Sizes(), delay_p=replace(Sizes().delay_p, w=width)) for width in widths]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [[pool.submit(measure, kit, name, corner, temperature,
                             Path(folder) / f"delay_{sizes.delay_p.w:g}", loads, sizes)
                 for name, corner, temperature in corners] for sizes in candidates]
        found = [(sizes, [job.result() for job in row]) for sizes, row in zip(candidates, jobs)]
    return best(found), found


# ---------------------------------------------------------------- record


def nanoseconds(pairs):
    return [[round(value * 1e9, 3), index] for value, index in pairs]


def record(sizes, corners, loads, hand, column=COLUMN, cycles=STIMULUS):
    result = {"sizes": asdict(sizes), "devices": devices(netlist(sizes)), "column": str(column),
              "loads": {line: [[load.model, load.w, load.l, load.where] for load in loads[line]] for line in OUTPUTS},
              "levels_v": list(LEVELS), "corners": {}, "limits": [], "agreement": []}
    for corner in corners:
        result["corners"][corner.corner] = {
            "temperature_c":     corner.temperature,
            "gaps_ns":           {name: nanoseconds(gaps) for name, gaps in corner.gaps.items()},
            "select_gap_ns":     nanoseconds(corner.select),
            "strobe_margin_ns":  nanoseconds(corner.strobe),
            "lengths_ns":        {name: nanoseconds(periods) for name, periods in corner.lengths.items()},
            "margin_ns":         round(margin(corner) * 1e9, 3),
            "wrong":             [list(row) for row in corner.wrong],
            "charge_pc":         round(corner.charge * 1e12, 4),
            "load_charge_pc":    round(corner.loads * 1e12, 4),
            "internal_pc":       round(corner.own * 1e12, 4),
            "current_ua":        round(corner.current * 1e6, 3),
            "raw_ff":            round(corner.raw * 1e15, 3),
            "output_charge_fc":  {line: round(charge * 1e15, 3) for line, charge in corner.outputs.items()},
            "chains_ns":         {name: [round(delay * 1e9, 3) for delay in delays]
                                  for name, delays in corner.replica.items()},
            "truth":             corner.truth}
    for name, value, limit, met in limits(corners):
        row = {"figure": name, "worst": float(f"{value:.4g}"), "limit": limit, "met": met}
        if name == CURRENT:
            row["corners"] = {corner.corner: float(f"{corner.current:.4g}") for corner in corners}
            row["binding"] = False
        result["limits"].append(row)
    for corner in corners:
        if corner.corner == "tt":
            for name, value, figure, met in agreement(corner, hand, cycles):
                result["agreement"].append({"figure": name, "measured": float(f"{value:.4g}"),
                                            "hand": float(f"{figure:.4g}"), "met": met})
    return result


def devices(text):
    """Kit devices of one column_logic, counted through its cells."""
    found = cells(text, "the logic netlist")

    def count(cell, depth=0):
        if cell not in found:
            raise KakapoError(f"the logic netlist uses the cell {cell!r}, which it does not define")
        if depth > 20:
            raise KakapoError("the logic netlist nests its cells more than 20 deep")
        return sum(1 if model.startswith(KIT) else count(model, depth + 1) for _, _, model, _ in found[cell][1])

    return count("column_logic")


def table(result):
    """The record as aligned text, a corner a column."""
    names = list(result["corners"])
    lines = [f"{'figure at 0.3 / 0.9 / 1.5 V, ns':44s}" + "".join(f"{name:>22s}" for name in names)]
    rows = [(f"gap {pair}", lambda corner, pair=pair: corner["gaps_ns"][pair])
            for pair in result["corners"][names[0]]["gaps_ns"]]
    rows += [("gap fire/select change", lambda corner: corner["select_gap_ns"]),
             ("strobe after straight or cross", lambda corner: corner["strobe_margin_ns"])]
    rows += [(f"length {switch}", lambda corner, switch=switch: corner["lengths_ns"][switch])
             for switch in result["corners"][names[0]]["lengths_ns"]]
    for label, pick in rows:
        cells = ["/".join(f"{value:.2f}" for value, _ in pick(result["corners"][name])) for name in names]
        lines.append(f"{label:44s}" + "".join(f"{cell:>22s}" for cell in cells))
    for key in ("margin_ns", "charge_pc", "load_charge_pc", "internal_pc", "current_ua", "raw_ff"):
        lines.append(f"{key:44s}" + "".join(f"{result['corners'][name][key]:>22g}" for name in names))
    lines.append(f"{'devices':44s}{result['devices']:>22d}")

    # truth table, expected values and the corners at which each cycle held them
    lines.append(f"{'cycle':>5s} {'phi2':>9s} {'phi4':>9s} {'decision':>9s} {'fire':>5s} {'select':>7s}   held at")
    for number, row in enumerate(result["corners"][names[0]]["truth"]):
        held = [name for name in names if not result["corners"][name]["truth"][number]["wrong"]]
        lines.append(f"{row['cycle']:5d} {row['phi2']:>9s} {row['phi4']:>9s} {row['decision']!s:>9s} "
                     f"{row['fire']:5d} {row['select']!s:>7s}   {' '.join(held)}")
    for row in result["limits"]:
        lines.append(f"{row['figure']:52s} worst {row['worst']:<11.4g} limit {row['limit']:<8.3g} "
                     f"{'met' if row['met'] else 'MISSED'}")
    for row in result["agreement"]:
        lines.append(f"{row['figure']:64s} {row['measured']:<11.4g} hand {row['hand']:<11.4g} "
                     f"{'met' if row['met'] else 'MISSED'}")
    return "\n".join(lines)


def main(out="build/logic", kit_name="sky130A", choose=False, column=COLUMN, lut="build/lut"):
    kit = kits.resolve(kit_name)
    loads = read_loads(column)
    sizes = Sizes()
    tables = load_tables(lut, kit, [load for line in OUTPUTS for load in loads[line]] + input_gates(sizes))
    hand = Hand(hand_loads(tables, loads), hand_raw(tables, sizes))
    out = Path(out)
    if choose:
        (sizes, _), found = search(kit, out / "search", loads)
        for candidate, corners in found:
            print(f"delay pfet {candidate.delay_p.w:g} um: " + "  ".join(
                f"{corner.corner} margin {margin(corner) * 1e9:5.2f} ns charge {corner.charge * 1e15:6.1f} fC"
                for corner in corners))
        print(f"chosen delay pfet {sizes.delay_p.w:g} um")
        hand = Hand(hand.loads, hand_raw(tables, sizes))
    corners = characterise(kit, out, loads, sizes)
    result = record(sizes, corners, loads, hand, column)
    out.mkdir(parents=True, exist_ok=True)
    (out / "logic.spice").write_text(netlist(sizes))
    (out / "logic.json").write_text(json.dumps(result, indent=1) + "\n")
    print(table(result))
    missed = [row["figure"] for row in result["limits"] if not row["met"] and row.get("binding", True)]
    missed += [row["figure"] for row in result["agreement"] if not row["met"]]
    if missed:
        raise KakapoError("the column logic missed: " + "; ".join(missed))
    return result


if __name__ == "__main__":
    import sys
    main(choose="--choose" in sys.argv[1:])
