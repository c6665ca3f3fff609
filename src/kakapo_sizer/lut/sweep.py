# =============================================================================
# sweep.py  DC sweep deck of one device and corner
# =============================================================================

import numpy as np

from ..errors import KakapoError
from . import devices as grid


# ---------------------------------------------------------------- quantities
# BSIM4 operating-point values saved at every point, as ngspice names them

SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "capbd", "capbs")

SAVE_CHUNK = 40

# ngspice reads the kit in its HSPICE mode and on one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def gate_voltages():
    count = int(round(grid.VGS_TOP / grid.VGS_STEP)) + 1
    return np.round(np.arange(count) * grid.VGS_STEP, 6)


def diffusion(width):
    """Source and drain of one contacted finger, as the cell templates draw them."""
    area, perimeter = width * grid.DIFFUSION, 2 * (width + grid.DIFFUSION)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def instance(length_index, body_index):
    return f"x{length_index}_{body_index}"


def vector(device, name, quantity):
    return f"@m.{name}.{device.instance}[{quantity}]"


def output(drain_index):
    return f"vds{drain_index}.txt"


# ---------------------------------------------------------------- deck


def deck(kit, device, corner, temperature):
    """One process for the whole grid: every length and body bias in parallel, a gate sweep a drain voltage."""
    sign = device.sign
    lines = [
        f"* lut sweep of {device.name} at {corner}, {temperature:g} C",
        f".lib {kit.models} {corner}",
        f".temp {temperature:g}",
        "",
        "Vgate   g   0  0",
        "Vdrain  d   0  0",
    ]
    for body, vsb in enumerate(grid.VSB):
        # reverse bias: the body below an n source, above a p source
        lines.append(f"Vbody{body}  b{body}  0  {-sign * vsb:g}")
    names = []
    for index, length in enumerate(device.lengths):
        for body in range(len(grid.VSB)):
            name = instance(index, body)
            names.append(name)
            lines.append(f"{name}  d g 0 b{body}  {device.subcircuit}  w={device.width:g} l={length:g}  "
                         f"{diffusion(device.width)}")
    vectors = [vector(device, name, quantity) for name in names for quantity in SAVED]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
    ]
    # ngspice drops a save line past its line length, so save in short lines
    for start in range(0, len(vectors), SAVE_CHUNK):
        lines.append("save " + " ".join(vectors[start:start + SAVE_CHUNK]))
    for index, vds in enumerate(grid.VDS):
        lines += [
            f"alter Vdrain dc={sign * vds:g}",
            f"dc Vgate 0 {sign * grid.VGS_TOP:g} {sign * grid.VGS_STEP:g}",
            f"wrdata {output(index)} " + " ".join(vectors),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- results


def read(folder, device):
    """{quantity: array[length, vds, vsb, vgs]} of magnitudes from the sweep's files."""
    vgs = gate_voltages()
    lengths = device.lengths
    shape = (len(lengths), len(grid.VDS), len(grid.VSB), len(vgs))
    result = {quantity: np.empty(shape) for quantity in SAVED}
    for drain in range(len(grid.VDS)):
        path = folder / output(drain)
        try:
            with open(path) as handle:
                header = handle.readline().split()
                data = np.loadtxt(handle, ndmin=2)
        except OSError as error:
            raise KakapoError(f"the sweep left no {path}: {error.strerror}") from None
        except ValueError as error:
            raise KakapoError(f"{path} holds a line that is not numbers: {error}") from None
        expected = [vector(device, instance(index, body), quantity)
                    for index in range(len(lengths)) for body in range(len(grid.VSB)) for quantity in SAVED]
        if [name.lower() for name in header[1:]] != [name.lower() for name in expected]:
            raise KakapoError(f"{path} names other vectors than the deck saved")
        if data.shape != (len(vgs), len(expected) + 1):
            raise KakapoError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                              f"not {len(vgs)} of {len(expected) + 1}")
        if not np.all(np.isfinite(data)):
            raise KakapoError(f"{path} holds a value that is not a finite number")
        if not np.allclose(np.abs(data[:, 0]), vgs, atol=1e-6):
            raise KakapoError(f"{path} swept the gate over other voltages than the grid")
        column = 1
        for index in range(len(lengths)):
            for body in range(len(grid.VSB)):
                for quantity in SAVED:
                    result[quantity][index, drain, body, :] = np.abs(data[:, column])
                    column += 1
    # a vector that ngspice did not save reads as its operating point at every step
    current = result["id"]
    if np.any(current[..., -1] < 10 * current[..., 0]):
        raise KakapoError(f"the sweep's currents in {folder} do not follow the gate; ngspice saved no swept vectors")
    return result
