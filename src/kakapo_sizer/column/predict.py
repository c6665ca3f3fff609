# =============================================================================
# predict.py  loop model's rows from the sized column
# =============================================================================

import json
import math

import numpy as np

from ..errors import KakapoError
from . import loop


# ---------------------------------------------------------------- conditions

SAMPLES        = 30                 # mismatch columns a corner, as the rows
SEED           = 11
SINK_CHARGE    = 300e-15            # C a firing, until part 2 sizes the sinks
SINK_MISMATCH  = 0.03               # of a firing, the case of the second review (S2)


# ---------------------------------------------------------------- inputs


def comparator_figures(path, corners):
    """Offset sigma and each corner's noise of the comparator sizer's predictions, in V."""
    try:
        found = json.loads(open(path).read())
        offset = float(found["offset_mv"]) * 1e-3
        noise = {name: float(found["corners"][name]["noise_uv"]) * 1e-6 for name in corners}
    except OSError as error:
        raise KakapoError(f"cannot read the comparator's predictions {path}: {error.strerror}; "
                          f"size it first with kakapo-sizer comparator") from None
    except (ValueError, KeyError, TypeError) as error:
        raise KakapoError(f"the comparator's predictions {path} give no offset_mv or noise_uv of each corner "
                          f"({error})") from None
    values = [offset, *noise.values()]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise KakapoError(f"the comparator's predictions {path} hold an offset or noise that is not positive")
    return offset, noise


def paths_of(result, corner):
    """The loop's view of one corner: signal packets at the middle bucket, K of the drawn ladder, the leak."""
    table = result.tables["signal"][corner]
    row = int(np.argmin(np.abs(np.asarray(table["buckets"]) - 0.25)))
    found = result.corners[corner]
    return loop.Paths(gates=np.asarray(table["gates"]), charge=np.asarray(table["charge"])[row],
                      step=found.drawn_step, leak=found.leak, bucket=result.units["bucket"] * result.unit)


def sigmas_of(result, comparator_offset, mim_sigma):
    """Mismatch of a column: M5 against M6, comparator, C_LEFT against C_RIGHT, K, sinks."""
    return loop.Sigmas(input_offset=result.sigma_offset, comparator_offset=comparator_offset,
                       packet_ratio=mim_sigma, step_ratio=result.gain_sigma,
                       sink_error=SINK_MISMATCH * SINK_CHARGE)


# ---------------------------------------------------------------- predictions


def predict(result, comparator_offset, noise, mim_sigma, samples=SAMPLES, seed=SEED):
    """Loop predictions at each corner of the sized column."""
    spec = result.spec
    sigmas = sigmas_of(result, comparator_offset, mim_sigma)
    found = {}
    for name in result.corners:
        conversion = loop.Conversion(cycles=spec.cycles, mode=spec.mode, pedestal=result.pedestal,
                                     noise=noise[name], seed=seed)
        found[name] = loop.predict_corner(name, paths_of(result, name), spec, sigmas, conversion, samples, seed)
    return found
