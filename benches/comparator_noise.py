# =============================================================================
# comparator_noise.py  preamplifier noise over the comparator's integration time
# =============================================================================
# noise_uv is the input-referred rms noise of the tail and input pair, in uV.

import os
import re
import sys
from pathlib import Path

# the package of this tree, installed or not
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import numpy as np

from kakapo_sizer import noise, spice
from kakapo_sizer.errors import KakapoError


# ---------------------------------------------------------------- conditions

CELL       = "comparator"
COMMON     = 0.22       # V, input common mode unless signoff sets cm
OVERDRIVE  = 1e-3       # V, as in the delay bench
LOAD       = 15e-15     # F, on each output

# Start the spectrum at 1 kHz, since slower noise holds still over a
# conversion of 1024 cycles at 20 MHz and acts as offset.
LOWEST     = 1e3        # Hz
HIGHEST    = 1e12       # Hz
PER_DECADE = 20

NETS = ("inp", "inn", "vdd", "vss", "tail", "drain_inp", "drain_inn", "latch_inp", "latch_inn")


# ---------------------------------------------------------------- netlist


def elements(text):
    """(name, nodes, model, parameters) of each device and capacitor in the cell's subcircuit."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "xm" and len(words) >= 6:
            found.append((words[0], [plain(node) for node in words[1:5]], words[5], words[6:]))
        elif head[0] == "c" and len(words) >= 4:
            found.append((words[0], [plain(node) for node in words[1:3]], "", words[3:]))
    if not found:
        raise KakapoError(f"the netlist holds no devices of the subcircuit {CELL}")
    return found


def plain(node):
    """The net of a piece that an rc extraction split off, as NET__N."""
    return re.sub(r"__\w+$", "", node.lower())


def preamplifier(devices):
    """The input pair and tail devices, and the net at the tail's gate."""
    present = {node for _, nodes, _, _ in devices for node in nodes}
    if absent := [net for net in NETS if net not in present]:
        raise KakapoError(f"the netlist of {CELL} has no net {', '.join(absent)}, which the layout must label")
    pair = [device for device in devices if "pfet" in device[2].lower() and device[1][1] in ("inp", "inn")]
    for name, (drain, gate, source, _), _, _ in pair:
        if {drain, source} != {"tail", f"drain_{gate}"}:
            raise KakapoError(f"input device {name} joins {drain} and {source}, not tail and drain_{gate}")
    if {device[1][1] for device in pair} != {"inp", "inn"}:
        raise KakapoError(f"the netlist of {CELL} has no pfet gated by each of inp and inn")
    tail = [device for device in devices if device[2] and device not in pair and "tail" in (device[1][0], device[1][2])]
    gates = {device[1][1] for device in tail}
    if not tail or len(gates) != 1 or any({device[1][0], device[1][2]} != {"tail", "vdd"} for device in tail):
        raise KakapoError(f"the tail of {CELL} is not one pfet gate between vdd and tail")
    return pair + tail, gates.pop()


def copied(devices, parts, gate):
    """Lines of the preamplifier copy, its nets renamed so that the cell's stay apart."""
    names = {"vdd": "vdd", "vss": "vss", gate: "vss"}
    names |= {net: f"pre_{net}" for net in ("inp", "inn", "tail", "drain_inp", "drain_inn")}
    lines = []
    for name, nodes, model, parameters in parts:
        if unknown := [node for node in nodes if node not in names]:
            raise KakapoError(f"preamplifier device {name} reaches the net {unknown[0]}, outside the tail and input pair")
        lines.append(" ".join([f"{name[0]}pre_{name[1:]}", *(names[node] for node in nodes), model, *parameters]))
    # capacitors wholly among the preamplifier's nets
    for name, nodes, model, parameters in devices:
        if not model and all(node in names for node in nodes) and names[nodes[0]] != names[nodes[1]]:
            lines.append(" ".join([f"{name[0]}pre_{name[1:]}", *(names[node] for node in nodes), *parameters]))
    return lines


# ---------------------------------------------------------------- deck


def deck(header, netlist, preamp):
    return f"""* comparator_noise: integration time and preamplifier noise
.include "{header}"
.include "{netlist}"

.param cm        = {common()}
.param overdrive = {OVERDRIVE}
.param cload     = {LOAD}

* ---------------------------------------------------------------- whole cell, timed
* clk rises at 10 and 30 ns, the second strobe flips the latch
Vsupply  vdd   0     {{vdd}}
Vground  vss   0     0
Vclock   clk   0     pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
Vcommon  cm    0     {{cm}}
Vdiff    diff  0     pwl(0 {{-overdrive}}  25n {{-overdrive}}  25.1n {{overdrive}})
Einp     inp   cm    diff  0   0.5
Einn     inn   cm    diff  0  -0.5
xdut     inp inn clk outp outn vdd vss {CELL}
Cloadp   outp  0     {{cload}}
Cloadn   outn  0     {{cload}}

* ---------------------------------------------------------------- preamplifier copy
* tail gate on vss as in evaluation, drains held at the integration's mean
{chr(10).join(preamp)}
Vnoise   noise_in 0   dc 0 ac 1
Epreinp  pre_inp  cm  noise_in 0   0.5
Epreinn  pre_inn  cm  noise_in 0  -0.5
Vdrainp  pre_drain_inp 0  dc 0
Vdrainn  pre_drain_inn 0  dc 0

* differential drain current as a voltage, 1 V per A
Hdrainp  pre_out  pre_half  Vdrainp  1
Hdrainn  pre_half 0         Vdrainn -1

.csparam half  = {{vdd/2}}
.csparam onset = {{vdd/4}}

.control
* integration from the strobe until the latch nodes reach vdd/4, where the
* latch nfets begin to conduct and regeneration takes over
tran 5p 40n 0 10p
let latch_cm = (v(xdut.latch_inp) + v(xdut.latch_inn)) / 2
let drain_cm = (v(xdut.drain_inp) + v(xdut.drain_inn)) / 2
meas tran strobe_s when v(clk)=$&half rise=1 td=25n
meas tran latched_s when latch_cm=$&onset rise=1 td=25n
meas tran drain_bias_v avg drain_cm from=$&strobe_s to=$&latched_s
let t_int_s = latched_s - strobe_s
print t_int_s

alter vdrainp dc = $&drain_bias_v
alter vdrainn dc = $&drain_bias_v
noise v(pre_out) vnoise dec {PER_DECADE} {LOWEST:g} {HIGHEST:g}
setplot noise1
wrdata spectrum.txt onoise_spectrum inoise_spectrum
.endc

.end
"""


# ---------------------------------------------------------------- main


def common():
    """The input common mode, from signoff's cm parameter where a run sets it."""
    text = os.environ.get("SIGNOFF_CM", "")
    if not text:
        return COMMON
    try:
        value = float(text)
    except ValueError:
        raise KakapoError(f"SIGNOFF_CM = {text!r} is not a voltage") from None
    supply = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    if not 0.0 <= value <= supply:
        raise KakapoError(f"SIGNOFF_CM = {value} V lies outside the supply of {supply} V")
    return value


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise KakapoError(f"{name} is not set; run this bench through signoff")
    return value


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    try:
        cell = Path(netlist).read_text()
    except OSError as error:
        raise KakapoError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    devices = elements(cell)
    parts, gate = preamplifier(devices)
    text = deck(header, netlist, copied(devices, parts, gate))

    log = spice.run(text, folder, "noise")
    found = spice.figures(log, ["t_int_s", "drain_bias_v"])
    if found["t_int_s"] <= 0:
        raise KakapoError(f"the integration time came out as {found['t_int_s']:g} s")

    spectrum = folder / "spectrum.txt"
    try:
        table = np.loadtxt(spectrum, ndmin=2)
    except (OSError, ValueError) as error:
        raise KakapoError(f"{spectrum} cannot be read: {error}") from None
    if table.shape[1] != 4:
        raise KakapoError(f"{spectrum} has {table.shape[1]} columns, not frequency with output and input noise twice")
    frequency, output, referred = table[:, 0], table[:, 1], table[:, 3]

    # Refer the drain current noise to the input through the gain at the
    # lowest frequency.  A held input reaches the integrated charge only
    # through the dc transconductance, and the gain that Cgd adds above a few
    # hundred MHz moves none of that charge.
    if not (np.isfinite(output[0]) and np.isfinite(referred[0]) and referred[0] > 0):
        raise KakapoError(f"{spectrum} gives no input noise at {frequency[0]:g} Hz")
    transconductance = output[0] / referred[0]
    rms = noise.weighted_rms(frequency, (output / transconductance) ** 2, found["t_int_s"])

    print(f"noise_uv = {rms * 1e6:.6g}")
    print(f"t_int_ns = {found['t_int_s'] * 1e9:.6g}")
    print(f"drain_bias_v = {found['drain_bias_v']:.6g}")
    print(f"gm_us = {transconductance * 1e6:.6g}")


def main():
    try:
        measure()
    except KakapoError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
