# =============================================================================
# table.py  gm/ID tables, their files and lookups
# =============================================================================

import json
import math
import zipfile

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..errors import KakapoError


# ---------------------------------------------------------------- contents
# Per-width values are at the table's reference width; divide out W, not W/L.
# The junction capacitances are those of one contacted finger, 0.29 um of
# diffusion on each side of the gate.
# Positive quantities interpolate as logarithms across the grid, so an
# exponential subthreshold current is carried exactly between grid points.

UNITS = {
    #  quantity    unit      interpolate as
    "id_w":     ("A/um",     "log"),
    "gm_w":     ("S/um",     "log"),
    "gds_w":    ("S/um",     "log"),
    "gmb_w":    ("S/um",     "log"),
    "cgg_w":    ("F/um",     "log"),
    "cgs_w":    ("F/um",     "log"),
    "cgd_w":    ("F/um",     "log"),
    "cbd_w":    ("F/um",     "log"),
    "cbs_w":    ("F/um",     "log"),
    "vth":      ("V",        "linear"),
    "vdsat":    ("V",        "linear"),
}

DERIVED = {
    "gm_id":    "1/V",
    "gds_id":   "1/V",
    "gm_gds":   "",
    "ft":       "Hz",
}

FORMAT = 1
SMALLEST = 1e-30

# constant-current threshold, 100 nA times W/L
THRESHOLD_CURRENT = 100e-9


def derived(values):
    """gm/ID, gds/ID, gm/gds and fT from the base quantities."""
    gm, current, gds, cgg = values["gm_w"], values["id_w"], values["gds_w"], values["cgg_w"]
    return {
        "gm_id":  gm / current,
        "gds_id": gds / current,
        "gm_gds": gm / gds,
        "ft":     gm / (2 * math.pi * cgg),
    }


# ---------------------------------------------------------------- branches


def falling_branch(values):
    """Index range [start, end) of the strictly falling run that ends at the last value."""
    end = len(values)
    start = end - 1
    while start > 0 and values[start - 1] > values[start]:
        start -= 1
    return start, end


def rising_branch(values):
    """Index range [start, end) of the strictly rising run that ends at the last value."""
    end = len(values)
    start = end - 1
    while start > 0 and values[start - 1] < values[start]:
        start -= 1
    return start, end


def crossing(vgs, current, target, name):
    """VGS where a rising current crosses target, by interpolation of its logarithm."""
    logarithm = np.log(np.maximum(current, SMALLEST))
    start, end = rising_branch(logarithm)
    goal = math.log(target)
    if not logarithm[start] <= goal <= logarithm[end - 1]:
        raise KakapoError(f"the current of {name} never crosses {target:.3g} A between {vgs[0]:g} and {vgs[-1]:g} V")
    return float(np.interp(goal, logarithm[start:end], vgs[start:end]))


def threshold_voltages(lengths, vgs, current):
    """VGS at 100 nA x W/L for each length, drain and body bias; current is per um of width."""
    result = np.empty(current.shape[:-1])
    for index in np.ndindex(result.shape):
        length = lengths[index[0]]
        result[index] = crossing(vgs, current[index], THRESHOLD_CURRENT / length, f"L = {length:g} um")
    return result


# ---------------------------------------------------------------- table


class Table:
    """One device at one corner over length, VDS, VSB and VGS, in magnitudes."""

    def __init__(self, header, grid, values, threshold):
        self.header = header
        self.lengths, self.vds, self.vsb, self.vgs = grid
        self.values = values
        self.threshold_cc = threshold

    # ------------------------------------------------------------ build

    @classmethod
    def from_sweep(cls, kit, device, corner, temperature, lengths, vds, vsb, vgs, raw):
        width = device.width
        values = {
            "id_w":  raw["id"] / width,
            "gm_w":  raw["gm"] / width,
            "gds_w": raw["gds"] / width,
            "gmb_w": raw["gmbs"] / width,
            "cgg_w": raw["cgg"] / width,
            "cgs_w": raw["cgs"] / width,
            "cgd_w": raw["cgd"] / width,
            "cbd_w": raw["capbd"] / width,
            "cbs_w": raw["capbs"] / width,
            "vth":   raw["vth"],
            "vdsat": raw["vdsat"],
        }
        header = {
            "format":      FORMAT,
            "kit":         kit.name,
            "device":      device.name,
            "corner":      corner,
            "temperature": float(temperature),
            "width_um":    float(width),
            "units":       {name: unit for name, (unit, _) in UNITS.items()} | DERIVED,
        }
        grid = tuple(np.asarray(axis, dtype=float) for axis in (lengths, vds, vsb, vgs))
        return cls(header, grid, values, threshold_voltages(grid[0], grid[3], values["id_w"]))

    # ------------------------------------------------------------ files

    def save(self, path):
        stored = {name: array for name, array in self.values.items()}
        stored |= {name: array for name, array in derived(self.values).items()}
        np.savez_compressed(path, header=np.array(json.dumps(self.header)), lengths_um=self.lengths,
                            vds=self.vds, vsb=self.vsb, vgs=self.vgs, vt_cc=self.threshold_cc, **stored)

    @classmethod
    def load(cls, path, kit, device, corner, temperature=None):
        """The table in path; one built for another kit, device, corner or temperature is refused."""
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
        except FileNotFoundError:
            raise KakapoError(f"no table {path}: build it with kakapo-sizer lut") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise KakapoError(f"the table {path} is garbled: {error}") from None
        try:
            header = json.loads(str(arrays.pop("header")))
            grid = tuple(arrays.pop(name) for name in ("lengths_um", "vds", "vsb", "vgs"))
            threshold = arrays.pop("vt_cc")
            values = {name: arrays[name] for name in UNITS}
        except (KeyError, json.JSONDecodeError) as error:
            raise KakapoError(f"the table {path} is garbled: it lacks {error}") from None
        if not isinstance(header, dict) or header.get("format") != FORMAT:
            raise KakapoError(f"the table {path} is garbled: its header is not format {FORMAT}")
        wanted = {"kit": kit, "device": device, "corner": corner}
        if temperature is not None:
            wanted["temperature"] = float(temperature)
        for key, value in wanted.items():
            if header.get(key) != value:
                raise KakapoError(f"the table {path} was built for {key} {header.get(key)!r}, not {value!r}")
        shape = tuple(len(axis) for axis in grid)
        for name, array in values.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise KakapoError(f"the table {path} is garbled: {name} does not fill the grid with finite numbers")
        if threshold.shape != shape[:3] or not np.all(np.isfinite(threshold)):
            raise KakapoError(f"the table {path} is garbled: vt_cc does not fill the grid")
        for axis in grid:
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise KakapoError(f"the table {path} is garbled: a grid axis does not rise")
        return cls(header, grid, values, threshold)

    # ------------------------------------------------------------ lookups

    def bounds(self):
        return {"l": (self.lengths[0], self.lengths[-1]), "vds": (self.vds[0], self.vds[-1]),
                "vsb": (self.vsb[0], self.vsb[-1]), "vgs": (self.vgs[0], self.vgs[-1])}

    def _weights(self, name, axis, value):
        low, high = axis[0], axis[-1]
        if name == "l":
            return self._length(value)
        if not (low - 1e-9 <= value <= high + 1e-9):
            raise KakapoError(f"{self.header['device']} {name} = {value:g} lies outside the table's "
                              f"{low:g} to {high:g}; the lookup does not extrapolate")
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        fraction = float(np.clip((value - axis[upper - 1]) / (axis[upper] - axis[upper - 1]), 0.0, 1.0))
        return ((upper - 1, 1.0 - fraction), (upper, fraction))

    def _length(self, value):
        """The kit bins its models by length, so lengths between grid points are refused, not interpolated."""
        matches = np.flatnonzero(np.abs(self.lengths - value) <= 1e-6)
        if len(matches) != 1:
            shown = ", ".join(f"{length:g}" for length in self.lengths)
            raise KakapoError(f"{self.header['device']} L = {value:g} um is not a length of the table ({shown} um); "
                              f"the kit's model bins make lengths between them unsafe to interpolate")
        return ((int(matches[0]), 1.0),)

    def curve(self, quantity, l, vds, vsb=0.0):
        """The quantity over the gate grid at one length, drain and body bias."""
        if quantity in DERIVED:
            return derived({name: self.curve(name, l, vds, vsb) for name in ("gm_w", "id_w", "gds_w", "cgg_w")})[quantity]
        if quantity not in UNITS:
            raise KakapoError(f"unknown quantity {quantity!r}: the tables hold {', '.join([*UNITS, *DERIVED])}")
        logarithm = UNITS[quantity][1] == "log"
        array = self.values[quantity]
        total = np.zeros(len(self.vgs))
        for (i, a) in self._weights("l", self.lengths, l):
            for (j, b) in self._weights("vds", self.vds, vds):
                for (k, c) in self._weights("vsb", self.vsb, vsb):
                    weight = a * b * c
                    if weight == 0:
                        continue
                    row = array[i, j, k]
                    total += weight * (np.log(np.maximum(row, SMALLEST)) if logarithm else row)
        return np.exp(total) if logarithm else total

    def look(self, quantity, l, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None):
        """A quantity, or vgs, at one of vgs, gm_id or id_w; inverse lookups take the monotone branch."""
        given = {name: value for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None}
        if len(given) != 1:
            raise KakapoError("give exactly one of vgs, gm_id and id_w to a lookup")
        (by, value), = given.items()
        value = np.asarray(value, dtype=float)
        if by != "vgs":
            value = self._gate_for(by, value, l, vds, vsb)
        elif np.any(value < self.vgs[0] - 1e-9) or np.any(value > self.vgs[-1] + 1e-9):
            raise KakapoError(f"{self.header['device']} vgs = {value} lies outside the table's "
                              f"{self.vgs[0]:g} to {self.vgs[-1]:g}; the lookup does not extrapolate")
        if quantity == "vgs":
            return value[()] if value.ndim == 0 else value
        curve = self.curve(quantity, l, vds, vsb)
        logarithm = quantity in DERIVED or UNITS[quantity][1] == "log"
        shaped = np.log(np.maximum(curve, SMALLEST)) if logarithm else curve
        result = PchipInterpolator(self.vgs, shaped)(value)
        result = np.exp(result) if logarithm else result
        return result[()] if np.ndim(result) == 0 else result

    def _gate_for(self, by, value, l, vds, vsb):
        curve = self.curve(by, l, vds, vsb)
        if by == "gm_id":
            start, end = falling_branch(curve)
            x, y = curve[start:end][::-1], self.vgs[start:end][::-1]
        else:
            curve = np.log(np.maximum(curve, SMALLEST))
            start, end = rising_branch(curve)
            x, y = curve[start:end], self.vgs[start:end]
            value = np.log(np.maximum(value, SMALLEST))
        if end - start < 2:
            raise KakapoError(f"{self.header['device']} {by} has no monotone branch at L = {l:g}, VDS = {vds:g}")
        low, high = x[0], x[-1]
        if np.any(value < low) or np.any(value > high):
            shown = (np.exp(low), np.exp(high)) if by == "id_w" else (low, high)
            raise KakapoError(f"{self.header['device']} {by} lies outside {shown[0]:.4g} to {shown[1]:.4g} "
                              f"at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V; the lookup does not extrapolate")
        return PchipInterpolator(x, y)(value)

    def threshold(self, l, vds, vsb=0.0):
        """Constant-current threshold, VGS at 100 nA x W/L, in V."""
        total = 0.0
        for (i, a) in self._weights("l", self.lengths, l):
            for (j, b) in self._weights("vds", self.vds, vds):
                for (k, c) in self._weights("vsb", self.vsb, vsb):
                    total += a * b * c * self.threshold_cc[i, j, k]
        return total
