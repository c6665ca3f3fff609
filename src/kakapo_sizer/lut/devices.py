# =============================================================================
# devices.py  kit MOS devices, corners and the sweep grid
# =============================================================================

import math
import re
from dataclasses import dataclass

from ..errors import KakapoError


# ---------------------------------------------------------------- grid
# Every table shares these voltages.  Lengths start at the device's own
# minimum at the reference width, read from the kit's model bins.

REFERENCE_W = 1.0                                    # um

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS_STEP = 0.01
VGS_TOP = 1.8
VDS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2, 1.5, 1.8)
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)

# source and drain length of a contacted finger
DIFFUSION = 0.29                                     # um

# shortest gate of the 1.8 V devices, for a model without bins
FAMILY_MINIMUM_L = 0.15

# the specification's corner of each process
CORNER_TEMPERATURE = {
    "tt": 27.0,
    "ss": 85.0,
    "ff": -40.0,
    "sf": 27.0,
    "fs": 27.0,
}

PREFIX = "sky130_fd_pr__"
MOS_NAME = re.compile(r"^[np]fet_01v8(?:_[a-z0-9]+)?$")


# ---------------------------------------------------------------- devices


@dataclass(frozen=True)
class Device:
    name: str                  # nfet_01v8, without the kit prefix
    polarity: str              # n or p
    model: str                 # binned model of the subcircuit
    minimum_l: float           # um, at the reference width
    maximum_l: float           # um, at the reference width
    width: float               # um, the reference width of its tables

    @property
    def subcircuit(self):
        return PREFIX + self.name

    @property
    def instance(self):
        """The model instance inside the subcircuit, as ngspice names it."""
        return "m" + self.subcircuit

    @property
    def sign(self):
        """Terminal voltages of a p device are negative with the source at 0."""
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def lengths(self):
        inside = [length for length in LENGTHS if self.minimum_l - 1e-9 <= length <= self.maximum_l + 1e-9]
        return tuple(sorted({self.minimum_l, *inside}))


def reference(entries):
    """Reference width and the range of lengths that the model bins cover there, in um.

    The width is REFERENCE_W where a bin covers it, else the least width
    that the kit models.  A model without bins takes REFERENCE_W and the
    family's lengths.
    """
    if not entries:
        return REFERENCE_W, FAMILY_MINIMUM_L, LENGTHS[-1]
    covers = [entry for entry in entries if entry["wmin"] <= REFERENCE_W * (1 + 1e-9) and REFERENCE_W < entry["wmax"]]
    width = REFERENCE_W
    if not covers:
        width = math.ceil(min(entry["wmin"] for entry in entries) * 100 - 1e-6) / 100
        covers = [entry for entry in entries if entry["wmin"] <= width * (1 + 1e-9) and width < entry["wmax"]]
    minimum = max(FAMILY_MINIMUM_L, math.ceil(min(entry["lmin"] for entry in covers) * 1000 - 1e-6) / 1000)
    maximum = min(LENGTHS[-1], max(entry["lmax"] for entry in covers))
    return width, minimum, maximum


def mos_devices(kit):
    """{name: Device} of every 1.8 V MOS subcircuit in the kit's combined models."""
    path = kit.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KakapoError(f"cannot read the kit's MOS models {path}: {error.strerror}") from None

    bins = {}
    for match in re.finditer(r"^\.model\s+(\S+?)(?:\.\d+)?\s+[np]mos\b(.*?)(?=^\.model|^\.ends|\Z)", text, re.M | re.S):
        found = {key: re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", match[2]) for key in ("lmin", "lmax", "wmin", "wmax")}
        if all(found.values()):
            bins.setdefault(match[1], []).append({key: float(value[1]) * 1e6 for key, value in found.items()})
        else:
            bins.setdefault(match[1], [])

    devices = {}
    for match in re.finditer(rf"^\.subckt\s+{PREFIX}(\S+)\s.*?^M{PREFIX}\1\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.S):
        name, model = match[1], match[2]
        if not MOS_NAME.match(name):
            continue
        if model not in bins:
            raise KakapoError(f"the kit's {PREFIX}{name} names model {model}, which {path.name} does not define")
        width, minimum, maximum = reference(bins[model])
        devices[name] = Device(name, "n" if name.startswith("n") else "p", model, minimum, maximum, width)
    if not devices:
        raise KakapoError(f"{path} holds no 1.8 V MOS subcircuit")
    return devices


# ---------------------------------------------------------------- option lists


def names(text, what):
    """A comma-separated option as a list; an empty, doubled or spaced entry is refused."""
    entries = text.split(",")
    for entry in entries:
        if not entry or entry != entry.strip() or not re.fullmatch(r"[A-Za-z0-9_]+", entry):
            raise KakapoError(f"the {what} list {text!r} is malformed: give names joined by commas, as nfet_01v8,pfet_01v8")
    doubled = sorted({entry for entry in entries if entries.count(entry) > 1})
    if doubled:
        raise KakapoError(f"the {what} list {text!r} names {', '.join(doubled)} twice")
    return entries


def chosen_devices(kit, text):
    known = mos_devices(kit)
    result = []
    for entry in names(text, "device"):
        name = entry[len(PREFIX):] if entry.startswith(PREFIX) else entry
        if name not in known:
            raise KakapoError(f"unknown device {entry!r}: the kit's 1.8 V MOS devices are {', '.join(sorted(known))}")
        result.append(known[name])
    return result


def chosen_corners(text):
    result = names(text, "corner")
    for corner in result:
        if corner not in CORNER_TEMPERATURE:
            raise KakapoError(f"unknown corner {corner!r}: the MOS corners of the kit are {', '.join(CORNER_TEMPERATURE)}")
    return result
