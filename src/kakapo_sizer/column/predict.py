# =============================================================================
# predict.py  loop model's rows from the sized column
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np

from ..errors import KakapoError
from . import loop


# ---------------------------------------------------------------- conditions

SAMPLES        = 30                 # mismatch columns a corner, as the rows
SEED           = 11

# the main comparator, architecture section 3.6 and the fourth review's U5
COMPARATOR_OFFSET = 4e-3            # V, sigma it is sized for
COMPARATOR_TIME   = 15e-9           # s, what the strobe leaves of PHI1 at ss_hot

# the sinks' record names its corners by process
SINK_CORNERS   = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}


# ---------------------------------------------------------------- inputs


def comparator_figures(path, corners):
    """Offset sigma and each corner's noise of the main comparator's predictions, in V.

    The comparator must be sized for the loop: its sizing's offset and
    decision time at most those of the column, and its predicted decision
    time within that limit at every corner.
    """
    try:
        found = json.loads(open(path).read())
        offset = float(found["offset_mv"]) * 1e-3
        noise = {name: float(found["corners"][name]["noise_uv"]) * 1e-6 for name in corners}
        times = {name: float(found["corners"][name]["t_decide_ns"]) * 1e-9 for name in corners}
        asked = (float(found["spec"]["sigma_os_mv"]) * 1e-3, float(found["spec"]["t_decide_ns"]) * 1e-9)
    except OSError as error:
        raise KakapoError(f"cannot read the main comparator's predictions {path}: {error.strerror}; "
                          f"size it first with kakapo-sizer comparator --name comparator_main") from None
    except (ValueError, KeyError, TypeError) as error:
        raise KakapoError(f"the main comparator's predictions {path} give no offset_mv, or no noise_uv or "
                          f"t_decide_ns of each corner, or no spec ({error})") from None
    values = [offset, *noise.values(), *times.values(), *asked]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise KakapoError(f"the main comparator's predictions {path} hold a figure that is not positive")

    # sized for the loop, not looser
    if asked[0] > COMPARATOR_OFFSET * (1 + 1e-9) or asked[1] > COMPARATOR_TIME * (1 + 1e-9):
        raise KakapoError(f"the main comparator of {path} was sized for {asked[0] * 1e3:g} mV and "
                          f"{asked[1] * 1e9:g} ns, looser than the column's {COMPARATOR_OFFSET * 1e3:g} mV and "
                          f"{COMPARATOR_TIME * 1e9:g} ns")
    slow = [f"{name} {value * 1e9:.3f} ns" for name, value in times.items() if value > COMPARATOR_TIME]
    if slow:
        raise KakapoError(f"the main comparator of {path} decides past the column's {COMPARATOR_TIME * 1e9:g} ns "
                          f"at {', '.join(slow)}")
    return offset, noise


def sink_figures(path, corners):
    """Charge a firing at VCM, slope and pair sigma of the sinks at each corner, in C, C/V and C."""
    try:
        found = json.loads(open(path).read())
        figures = {}
        for name in corners:
            corner = found["corners"][SINK_CORNERS[name]]
            figures[name] = (float(corner["charge_fc"]["0.22"]) * 1e-15, float(corner["slope_fc_per_v"]) * 1e-15,
                             float(corner["pair_sigma_booster_fc"]) * 1e-15)
    except OSError as error:
        raise KakapoError(f"cannot read the sinks' record {path}: {error.strerror}; "
                          f"characterise them first with kakapo-sizer sinks") from None
    except (ValueError, KeyError, TypeError) as error:
        raise KakapoError(f"the sinks' record {path} gives no charge at 0.22 V, slope or pair sigma of each "
                          f"corner ({error})") from None
    for name, (charge, slope, sigma) in figures.items():
        if not (math.isfinite(slope) and charge > 0 and sigma > 0):
            raise KakapoError(f"the sinks' record {path} holds a charge or pair sigma at {name} that is not positive")
    return figures


def common_offset(path):
    """Offset sigma of the common-mode comparator's predictions, in V."""
    try:
        offset = float(json.loads(open(path).read())["offset_mv"]) * 1e-3
    except OSError as error:
        raise KakapoError(f"cannot read the common-mode comparator's predictions {path}: {error.strerror}; "
                          f"size it first with kakapo-sizer comparator --name comparator_cm") from None
    except (ValueError, KeyError, TypeError) as error:
        raise KakapoError(f"the common-mode comparator's predictions {path} give no offset_mv ({error})") from None
    if not (math.isfinite(offset) and offset > 0):
        raise KakapoError(f"the common-mode comparator's predictions {path} hold an offset that is not positive")

    # the split form's check at three corners must stand beside them, every limit met
    check = Path(path).parent / "common_mode.json"
    try:
        limits = json.loads(check.read_text())["limits"]
        missed = [row["figure"] for row in limits if row["met"] is not True]
    except OSError as error:
        raise KakapoError(f"cannot read the common-mode comparator's check {check}: {error.strerror}; "
                          f"run kakapo-sizer comparator --name comparator_cm --common-mode") from None
    except (ValueError, KeyError, TypeError) as error:
        raise KakapoError(f"the common-mode comparator's check {check} gives no met of each limit ({error})") from None
    if not limits or missed:
        raise KakapoError(f"the common-mode comparator's check {check} does not meet "
                          f"{', '.join(missed) or 'any limit, since it holds none'}")
    return offset


def paths_of(result, corner, sinks=None):
    """The loop's view of one corner: signal packets at the middle bucket, K and the pair of the drawn ladder,
    the transfer leak and, where given, the sinks."""
    table = result.tables["signal"][corner]
    row = int(np.argmin(np.abs(np.asarray(table["buckets"]) - 0.25)))
    found = result.corners[corner]
    charge, slope = (sinks[corner][0], sinks[corner][1]) if sinks else (0.0, 0.0)
    return loop.Paths(gates=np.asarray(table["gates"]), charge=np.asarray(table["charge"])[row],
                      step=found.drawn_step, leak=found.leak, bucket=result.units["bucket"] * result.unit,
                      first=found.first, second=found.second, sink_charge=charge, sink_slope=slope)


def sigmas_of(result, comparator_offset, mim_sigma, sink_sigma=0.0, common=0.0):
    """Mismatch of a column: M5 against M6, comparator, C_LEFT against C_RIGHT, K, sinks, common-mode comparator."""
    return loop.Sigmas(input_offset=result.sigma_offset, comparator_offset=comparator_offset,
                       packet_ratio=mim_sigma, step_ratio=result.gain_sigma, sink_error=sink_sigma,
                       common_offset=common)


# ---------------------------------------------------------------- predictions


def predict(result, comparator_offset, noise, mim_sigma, sinks, common, samples=SAMPLES, seed=SEED):
    """Loop predictions at each corner of the sized column, with the sinks' figures of each corner."""
    spec = result.spec
    found = {}
    for name in result.corners:
        sigmas = sigmas_of(result, comparator_offset, mim_sigma, sinks[name][2], common)
        conversion = loop.Conversion(cycles=spec.cycles, mode=spec.mode, pedestal=result.pedestal,
                                     noise=noise[name], seed=seed)
        paths = paths_of(result, name, sinks)
        found[name] = loop.predict_corner(name, paths, spec, sigmas, conversion, samples, seed)
        found[name].offset_parts = loop.offset_parts(paths, spec, sigmas, conversion, samples, seed)
    return found
