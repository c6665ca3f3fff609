# =============================================================================
# pelgrom.py  matched-pair Monte Carlo and Pelgrom coefficients
# =============================================================================

import json
import math
from dataclasses import dataclass

import numpy as np

from ..errors import KakapoError
from . import devices as grid
from .table import THRESHOLD_CURRENT, crossing, rising_branch


# ---------------------------------------------------------------- convention
# A_VT and A_beta give the sigma of the DIFFERENCE of a matched pair:
#     sigma(VT1 - VT2)               = A_VT   / sqrt(W L)
#     sigma((beta1 - beta2) / beta)  = A_beta / sqrt(W L)
# One device alone has 1/sqrt(2) of these.

CORNER = "tt_mm"
TEMPERATURE = 27.0
AREAS = (1.0, 2.25, 4.0, 16.0)                      # um2
VDS = 0.9                                           # V, both pair benches
OVERDRIVE = 0.5                                     # V above VT for beta
DRAWS = 200
SEED = 11

# second computation: diode-connected pair of one area at a fixed current
DIODE_AREA = 4.0                                    # um2
DIODE_CURRENT = 0.5e-6                              # A
CHECK_LIMIT = 0.20

FORMAT = 1


def geometry(device, area):
    """W and L of a pair device of that area: square where the kit's lengths allow."""
    length = min(max(math.sqrt(area), device.minimum_l), device.maximum_l)
    width = max(area / length, device.width)
    return round(width, 3), round(length, 3)


# ---------------------------------------------------------------- deck


def deck(kit, device, draws, seed):
    sign = device.sign
    lines = [f"* Pelgrom pairs of {device.name} at {CORNER}, seed {seed}",
             f".lib {kit.models} {CORNER}",
             f".temp {TEMPERATURE:g}", "",
             "Vgate  g  0  0"]
    vectors = []
    for index, area in enumerate(AREAS):
        width, length = geometry(device, area)
        for side in "ab":
            name = f"{index}{side}"
            lines += [f"Vdrain{name}  d{name}  0  {sign * VDS:g}",
                      f"x{name}  d{name} g 0 0  {device.subcircuit}  w={width:g} l={length:g}"]
            vectors.append(f"i(Vdrain{name})")
    width, length = geometry(device, DIODE_AREA)
    for side in "ab":
        # an n diode takes the current in, a p diode gives it out
        ends = f"0 diode{side}" if sign > 0 else f"diode{side} 0"
        lines += [f"Idiode{side}  {ends}  {DIODE_CURRENT:g}",
                  f"xdiode{side}  diode{side} diode{side} 0 0  {device.subcircuit}  w={width:g} l={length:g}"]
        vectors.append(f"v(diode{side})")
    lines += ["", ".control",
              "set wr_singlescale",
              "option numdgt=8",
              f"setseed {seed}",
              "let draw = 0",
              f"while draw < {draws}",
              "  reset",
              f"  dc Vgate 0 {sign * grid.VGS_TOP:g} {sign * grid.VGS_STEP:g}",
              "  wrdata draws.txt " + " ".join(vectors),
              "  set appendwrite",
              "  let draw = draw + 1",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read(path, draws):
    """(vgs, currents[draw, area, side, vgs], diode[draw, side]) from the draws file, in magnitudes."""
    rows = int(round(grid.VGS_TOP / grid.VGS_STEP)) + 1
    columns = 1 + 2 * len(AREAS) + 2
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise KakapoError(f"the Monte Carlo left no {path}: {error.strerror}") from None
    except ValueError as error:
        raise KakapoError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape != (draws * rows, columns) or not np.all(np.isfinite(data)):
        raise KakapoError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                          f"not {draws * rows} finite rows of {columns}")
    data = np.abs(data.reshape(draws, rows, columns))
    vgs = data[0, :, 0]
    currents = data[:, :, 1:1 + 2 * len(AREAS)].reshape(draws, rows, len(AREAS), 2).transpose(0, 2, 3, 1)
    diode = data[:, 0, 1 + 2 * len(AREAS):]
    return vgs, currents, diode


# ---------------------------------------------------------------- extraction


def pair_sigmas(device, vgs, currents):
    """Per area: sigma of the VT difference in V and of the beta difference as a fraction."""
    draws = currents.shape[0]
    result = []
    for index, area in enumerate(AREAS):
        width, length = geometry(device, area)
        target = THRESHOLD_CURRENT * width / length
        vt = np.array([[crossing(vgs, currents[draw, index, side], target, f"{device.name} {width:g}/{length:g}")
                        for side in range(2)]
                       for draw in range(draws)])
        # beta from the current at a fixed gate, with the VT part taken out
        gate = float(np.mean(vt)) + OVERDRIVE
        if gate > vgs[-1]:
            raise KakapoError(f"{device.name} needs a gate of {gate:.2f} V for its beta bench, above the sweep")
        logarithm = np.log(np.maximum(currents[:, index], 1e-30))
        at_gate = np.array([[np.interp(gate, vgs, logarithm[draw, side]) for side in range(2)]
                            for draw in range(draws)])
        # slopes of ln ID at the threshold current and at the beta gate
        mean_curve = np.mean(logarithm, axis=(0, 1))
        slope = np.gradient(mean_curve, vgs)
        gm_id_low = float(np.interp(np.mean(vt), vgs, slope))
        gm_id = float(np.interp(gate, vgs, slope))
        if not gm_id_low > gm_id > 0:
            raise KakapoError(f"{device.name} {width:g}/{length:g} has no usable gm/ID for the beta bench")
        # solve both benches for VT and beta:
        #     dVT_cc   = dVT - dbeta / gm_id_low
        #     dln ID   = dbeta - gm_id dVT
        delta_cc = vt[:, 0] - vt[:, 1]
        delta_log = at_gate[:, 0] - at_gate[:, 1]
        delta_beta = (delta_log + gm_id * delta_cc) / (1 - gm_id / gm_id_low)
        delta_vt = delta_cc + delta_beta / gm_id_low
        result.append({"w_um": width, "l_um": length, "area_um2": width * length,
                       "sigma_vt_v": float(np.std(delta_vt, ddof=1)),
                       "sigma_beta": float(np.std(delta_beta, ddof=1)),
                       "sigma_vt_cc_v": float(np.std(delta_cc, ddof=1)),
                       "correlation": float(np.corrcoef(delta_vt, delta_beta)[0, 1]),
                       "mean_vt_v": float(np.mean(vt)), "beta_gate_v": gate,
                       "gm_id_threshold": gm_id_low, "gm_id_beta": gm_id})
    return result


def fit(areas, sigmas):
    """Least-squares A of sigma = A / sqrt(area), through the origin."""
    x = 1 / np.sqrt(np.asarray(areas, dtype=float))
    y = np.asarray(sigmas, dtype=float)
    if len(x) < 3 or not np.all(np.isfinite(y)) or np.any(y < 0):
        raise KakapoError("the Pelgrom fit needs three or more finite sigmas")
    return float(np.sum(x * y) / np.sum(x * x))


def diode_gm_id(device, vgs, currents):
    """gm/ID of the diode pair's device at its current, from the mean curve of the pair of that area."""
    index = AREAS.index(DIODE_AREA)
    curve = np.mean(np.log(np.maximum(currents[:, index], 1e-30)), axis=(0, 1))
    start, end = rising_branch(curve)
    goal = math.log(DIODE_CURRENT)
    if not curve[start] <= goal <= curve[end - 1]:
        raise KakapoError(f"the {device.name} pair never carries the diode current of {DIODE_CURRENT:g} A")
    gate = float(np.interp(goal, curve[start:end], vgs[start:end]))
    return float(np.interp(gate, vgs, np.gradient(curve, vgs)))


def diode_check(device, diode, coefficients, gm_id, limit=CHECK_LIMIT):
    """Sigma of the VGS difference of a diode pair against the offset that the coefficients predict."""
    width, length = geometry(device, DIODE_AREA)
    measured = float(np.std(diode[:, 0] - diode[:, 1], ddof=1))
    predicted = coefficients.sigma_offset(width, length, gm_id)
    if not (measured > 0 and predicted > 0):
        raise KakapoError(f"the diode-pair check of {device.name} has no spread to compare ({measured!r}, {predicted!r})")
    ratio = measured / predicted
    return {"w_um": width, "l_um": length, "current_a": DIODE_CURRENT, "gm_id": gm_id,
            "sigma_dvgs_v": measured, "predicted_v": predicted, "ratio": ratio,
            "limit": limit, "passed": abs(ratio - 1) <= limit}


def result(kit, device, vgs, currents, diode, seed):
    rows = pair_sigmas(device, vgs, currents)
    areas = [row["area_um2"] for row in rows]
    a_vt = fit(areas, [row["sigma_vt_v"] for row in rows])
    a_beta = fit(areas, [row["sigma_beta"] for row in rows])
    a_vt_cc = fit(areas, [row["sigma_vt_cc_v"] for row in rows])
    correlation = float(np.mean([row["correlation"] for row in rows]))
    for row in rows:
        row["fit_sigma_vt_v"] = a_vt / math.sqrt(row["area_um2"])
        row["fit_sigma_beta"] = a_beta / math.sqrt(row["area_um2"])
    coefficients = Coefficients(device.name, a_vt, a_beta, correlation)
    return {"format": FORMAT, "kit": kit.name, "device": device.name, "corner": CORNER,
            "temperature": TEMPERATURE, "seed": seed, "draws": int(currents.shape[0]), "vds_v": VDS,
            "convention": "sigma of the difference of a matched pair, sigma(dVT) = A_VT / sqrt(W L)",
            "a_vt_v_um": a_vt, "a_beta_um": a_beta, "correlation": correlation, "a_vt_cc_v_um": a_vt_cc,
            "areas": rows,
            "check": diode_check(device, diode, coefficients, diode_gm_id(device, vgs, currents))}


# ---------------------------------------------------------------- coefficients


@dataclass(frozen=True)
class Coefficients:
    device: str
    a_vt: float                # V um, pair difference
    a_beta: float              # um, pair difference, as a fraction
    correlation: float         # of dVT and dbeta/beta

    def sigma_offset(self, w, l, gm_id):
        """Sigma of the gate-voltage difference of a pair carrying equal currents at gm/ID, in V."""
        vt, beta = self.sigma_vt(w, l), self.sigma_beta(w, l) / gm_id
        return math.sqrt(max(vt * vt + beta * beta - 2 * self.correlation * vt * beta, 0.0))

    def sigma_vt(self, w, l):
        """Sigma of the VT difference of a pair of W/L devices, in V."""
        return self.a_vt / math.sqrt(w * l)

    def sigma_beta(self, w, l):
        return self.a_beta / math.sqrt(w * l)


def path(folder, device):
    return folder / f"pelgrom_{device}.json"


def load(folder, kit, device):
    """The coefficients of one device from the lut build; a missing or garbled file is refused."""
    where = path(folder, device)
    try:
        data = json.loads(where.read_text())
    except FileNotFoundError:
        raise KakapoError(f"no Pelgrom coefficients {where}: build them with kakapo-sizer lut") from None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KakapoError(f"the Pelgrom file {where} is garbled: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise KakapoError(f"the Pelgrom file {where} is garbled: it is not format {FORMAT}")
    for key, value in (("kit", kit), ("device", device)):
        if data.get(key) != value:
            raise KakapoError(f"the Pelgrom file {where} was built for {key} {data.get(key)!r}, not {value!r}")
    values = [data.get("a_vt_v_um"), data.get("a_beta_um"), data.get("correlation")]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values) \
            or values[0] < 0 or values[1] < 0 or abs(values[2]) > 1:
        raise KakapoError(f"the Pelgrom file {where} is garbled: its coefficients are not finite numbers in range")
    return Coefficients(device, *values)
