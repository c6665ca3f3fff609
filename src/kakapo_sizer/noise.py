# =============================================================================
# noise.py  noise of an integrating stage, weighted by sinc squared
# =============================================================================

import math

import numpy as np

from .errors import KakapoError


# ---------------------------------------------------------------- grid

# points in each period 1/T of the weighting, where it is followed exactly
POINTS_PER_PERIOD = 64

# periods followed exactly, above which sinc squared is taken at its mean
EXACT_PERIODS     = 200

# span of the spectrum around 1/T
LOWEST_PERIODS    = 0.01
HIGHEST_PERIODS   = 10


# ---------------------------------------------------------------- checks


def checked_spectrum(frequency, psd, t_int):
    """The spectrum as arrays; an empty, unsorted, non-finite or too narrow one is refused."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape:
        raise KakapoError(f"the spectrum has {frequency.size} frequencies and {psd.size} densities; they must pair up")
    if frequency.size < 2:
        raise KakapoError(f"the spectrum has {frequency.size} points; it needs at least two")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise KakapoError("the spectrum holds a nan or an infinity")
    if isinstance(t_int, bool) or not isinstance(t_int, (int, float)) or not math.isfinite(t_int) or t_int <= 0:
        raise KakapoError(f"integration time {t_int!r} is not a positive number of seconds")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise KakapoError("the spectrum's frequencies must be positive and rising")
    # interpolate on log scales, where no zero can go
    if np.any(psd <= 0):
        raise KakapoError(f"the spectrum has a density of {psd.min():g} at {frequency[psd.argmin()]:g} Hz; it must be positive")
    if frequency[0] > LOWEST_PERIODS / t_int or frequency[-1] < HIGHEST_PERIODS / t_int:
        raise KakapoError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz; with T = {t_int:g} s it must reach "
                          f"from {LOWEST_PERIODS / t_int:g} to {HIGHEST_PERIODS / t_int:g} Hz")
    return frequency, psd


# ---------------------------------------------------------------- integration


def weighted_rms(frequency, psd, t_int):
    """The rms of a one-sided noise density psd (unit^2/Hz) integrated over t_int seconds.

    The integration weights the density by sinc^2(f t_int), which for a white
    density S gives sqrt(S / (2 t_int)).  The spectrum counts from its first
    frequency, so what lies below is left to the offset.  Above its last
    frequency the density is taken as white at its last value.
    """
    frequency, psd = checked_spectrum(frequency, psd, t_int)
    period = 1 / t_int

    # follow the weighting exactly up to the edge, on the given points and a fine linear grid
    edge = min(frequency[-1], EXACT_PERIODS * period)
    fine = np.arange(1, math.ceil(edge / period * POINTS_PER_PERIOD)) * (period / POINTS_PER_PERIOD)
    low = np.union1d(frequency[frequency < edge], fine[(fine > frequency[0]) & (fine < edge)])
    low = np.append(low, edge)
    density = np.exp(np.interp(np.log(low), np.log(frequency), np.log(psd)))

    # integrate over log f, exact for a flicker density between points
    total = np.trapezoid(density * np.sinc(low * t_int) ** 2 * low, np.log(low))

    # mean of sinc^2 from the edge to the last point
    high = np.append(edge, frequency[frequency > edge])
    if high.size > 1:
        density = np.exp(np.interp(np.log(high), np.log(frequency), np.log(psd)))
        total += np.trapezoid(density / (2 * (math.pi * high * t_int) ** 2) * high, np.log(high))

    # white beyond the last point
    total += psd[-1] / (2 * math.pi ** 2 * t_int ** 2 * frequency[-1])
    return math.sqrt(total)


# ---------------------------------------------------------------- transient source


def trnoise(name, plus, minus, rms, period, strobe):
    """A trnoise voltage source whose value at each strobe has the comparator's rms noise.

    ngspice draws one gaussian sample every NT and interpolates linearly
    between samples.  With NT one strobe period, every strobe falls the same
    fraction a of the way between two independent samples, where the rms is
    NA sqrt((1 - a)^2 + a^2); NA is raised by that factor.  Successive
    decisions then see independent noise, as a comparator does.
    """
    for label, value in (("rms", rms), ("period", period)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KakapoError(f"trnoise {label} {value!r} is not a positive number")
    if isinstance(strobe, bool) or not isinstance(strobe, (int, float)) or not math.isfinite(strobe) or strobe < 0:
        raise KakapoError(f"trnoise strobe time {strobe!r} is not a time")
    fraction = (strobe % period) / period
    amplitude = rms / math.sqrt((1 - fraction) ** 2 + fraction ** 2)
    return f"{name} {plus} {minus} dc 0 trnoise({amplitude:.6g} {period:.6g} 0 0)"


def comparator_noise(values_csv, corner):
    """The comparator's input noise at one corner, in V rms, from signoff's values.csv."""
    from .predictions import read_values
    found = read_values(values_csv)
    if ("input_noise", corner) not in found:
        raise KakapoError(f"{values_csv} gives input_noise 0 times at {corner}, not once")
    value = found["input_noise", corner] * 1e-6
    if value <= 0:
        raise KakapoError(f"{values_csv} gives input_noise at {corner} as {value!r}")
    return value
