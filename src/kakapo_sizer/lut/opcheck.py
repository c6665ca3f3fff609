# =============================================================================
# opcheck.py  one operating point against the table lookup
# =============================================================================

import math

import numpy as np

from ..errors import KakapoError
from .. import spice


# ---------------------------------------------------------------- bias
# Off the gate, drain and body grid, on a length of the grid, at the table's
# width.  A second instance of two fingers is reported beside it and not
# judged: at ss and ff the kit scales its corner shift of VT with the total
# width, so fingers do not add exactly there.

LENGTH = 1.0            # um
FINGERS = 2
VDS = 0.5               # V
VSB = 0.15              # V
# gate overdrive above the table's own threshold, in moderate inversion
OVERDRIVE = 0.0937      # V

LIMIT = 0.02
QUANTITIES = ("id", "gm", "cgg")


def bias(table):
    length = float(table.lengths[np.argmin(np.abs(table.lengths - LENGTH))])
    return {"l": length, "vds": VDS, "vsb": VSB, "vgs": round(table.threshold(length, VDS, VSB) + OVERDRIVE, 4)}


# ---------------------------------------------------------------- deck


def deck(kit, corner, temperature, points):
    """One .op of each device at its bias, each with its own sources."""
    lines = [f"* lut operating-point check at {corner}, {temperature:g} C",
             f".lib {kit.models} {corner}",
             f".temp {temperature:g}", ""]
    vectors = []
    for index, (device, where) in enumerate(points):
        sign = device.sign
        lines += [
            f"Vgate{index}  g{index}  0  {sign * where['vgs']:g}",
            f"Vdrain{index} d{index}  0  {sign * where['vds']:g}",
            f"Vbody{index}  b{index}  0  {-sign * where['vsb']:g}",
            f"xcheck{index} d{index} g{index} 0 b{index}  {device.subcircuit}  "
            f"w={device.width:g} l={where['l']:g}",
            f"xfingers{index} d{index} g{index} 0 b{index}  {device.subcircuit}  "
            f"w={device.width * FINGERS:g} l={where['l']:g} nf={FINGERS}",
        ]
        for quantity in QUANTITIES:
            vectors.append((f"{quantity}{index}", f"@m.xcheck{index}.{device.instance}[{quantity}]"))
            vectors.append((f"{quantity}{index}f", f"@m.xfingers{index}.{device.instance}[{quantity}]"))
    lines += ["", ".control", "op"]
    for name, vector in vectors:
        lines += [f"let {name} = abs({vector})", f"echo {name} = $&{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- comparison


def compare(measured, predicted, limit=LIMIT):
    """Rows of quantity, ngspice, lookup and relative error; a row past the limit fails."""
    rows = []
    for quantity in QUANTITIES:
        if quantity not in measured or quantity not in predicted:
            raise KakapoError(f"the operating-point check has no {quantity} to compare")
        value, guess = measured[quantity], predicted[quantity]
        if not (math.isfinite(value) and math.isfinite(guess)) or value <= 0:
            raise KakapoError(f"the operating-point check gives {quantity} no usable value ({value!r}, {guess!r})")
        error = guess / value - 1
        rows.append({"quantity": quantity, "ngspice": value, "lookup": guess, "error": error,
                     "passed": abs(error) <= limit})
    return rows


def predicted(table, where, fingers=1):
    scale = table.header["width_um"] * fingers
    at = dict(l=where["l"], vds=where["vds"], vsb=where["vsb"], vgs=where["vgs"])
    return {"id": float(table.look("id_w", **at)) * scale,
            "gm": float(table.look("gm_w", **at)) * scale,
            "cgg": float(table.look("cgg_w", **at)) * scale}


def run(kit, corner, temperature, tables, folder, spiceinit):
    """{device: rows} of one corner, from one ngspice process."""
    points = [(device, bias(table)) for device, table in tables]
    log = spice.run(deck(kit, corner, temperature, points), folder, "opcheck", files={".spiceinit": spiceinit})
    names = [f"{quantity}{index}{suffix}" for index in range(len(points)) for quantity in QUANTITIES
             for suffix in ("", "f")]
    found = spice.figures(log, names)
    result = {}
    for index, ((device, where), (_, table)) in enumerate(zip(points, tables)):
        measured = {quantity: found[f"{quantity}{index}"] for quantity in QUANTITIES}
        fingers = {quantity: found[f"{quantity}{index}f"] for quantity in QUANTITIES}
        apart = predicted(table, where, FINGERS)
        result[device.name] = {
            "bias": {name: float(value) for name, value in where.items()},
            "width_um": table.header["width_um"],
            "rows": compare(measured, predicted(table, where)),
            "fingers": FINGERS,
            "fingers_error": {quantity: apart[quantity] / fingers[quantity] - 1 for quantity in QUANTITIES},
        }
    return result
