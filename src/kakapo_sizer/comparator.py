# =============================================================================
# comparator.py  StrongARM comparator sizes and netlist
# =============================================================================

import math
from importlib import resources

import jinja2

from .errors import KakapoError


# ---------------------------------------------------------------- starting sizes
# Starting values until the sizer exists; the netlist and the layout both read
# them from here.  Widths and lengths in um, w for each finger.  Each finger
# is its own instance, so the layout can interleave the input pair.

STARTING_SIZES = {
    #  group       w             l      fingers
    "clock_p":  {"w": 1.0, "l": 0.15, "fingers": 2},
    "clock_n":  {"w": 0.5, "l": 0.15, "fingers": 2},
    "tail":     {"w": 1.0, "l": 0.50, "fingers": 2},
    "input":    {"w": 8.0, "l": 1.00, "fingers": 4},
    "cross":    {"w": 2.0, "l": 0.15},
    "latch":    {"w": 1.0, "l": 0.15},
    "reset":    {"w": 0.5, "l": 0.15},
    "nor_p":    {"w": 2.0, "l": 0.15},
    "nor_n":    {"w": 0.5, "l": 0.15},
}

PORTS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")

# the column's own comparator, sized for the loop
MAIN_CELL = "comparator_main"

# common-mode form, outp high with the mean of left and right above vcm
COMMON_MODE_CELL  = "common_mode_comparator"
COMMON_MODE_PORTS = ("left", "right", "vcm", "clk", "outp", "outn", "vdd", "vss")

# kit minimum for the 1.8 V devices
MINIMUM_W = 0.42
MINIMUM_L = 0.15
MAXIMUM_SIZE = 100.0
MAXIMUM_FINGERS = 32

# source and drain length of a contacted finger
DIFFUSION = 0.29


# ---------------------------------------------------------------- checks


def checked_sizes(sizes):
    """The sizes as floats; a missing group or value, or one that is no usable size, is refused."""
    missing = sorted(set(STARTING_SIZES) - set(sizes))
    if missing:
        raise KakapoError(f"comparator sizes lack the groups {', '.join(missing)}")
    result = {}
    for group in STARTING_SIZES:
        entry = sizes[group]
        if not isinstance(entry, dict):
            raise KakapoError(f"comparator size {group} = {entry!r} is not a table of w and l")
        result[group] = {}
        unknown = sorted(set(entry) - {"w", "l", "fingers"})
        if unknown:
            raise KakapoError(f"comparator size {group} has unknown keys {', '.join(unknown)}")
        for key, least in (("w", MINIMUM_W), ("l", MINIMUM_L)):
            if key not in entry:
                raise KakapoError(f"comparator size {group}.{key} is missing")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KakapoError(f"comparator size {group}.{key} = {value!r} is not a number of um")
            if not least <= value <= MAXIMUM_SIZE:
                raise KakapoError(f"comparator size {group}.{key} = {value} um lies outside {least} to {MAXIMUM_SIZE} um")
            # the layout grid is 5 nm
            if abs(value * 200 - round(value * 200)) > 1e-6:
                raise KakapoError(f"comparator size {group}.{key} = {value} um is off the 5 nm grid")
            result[group][key] = float(value)
        fingers = entry.get("fingers", 1)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= MAXIMUM_FINGERS:
            raise KakapoError(f"comparator size {group}.fingers = {fingers!r} is not a whole number from 1 to {MAXIMUM_FINGERS}")
        result[group]["fingers"] = fingers
    extra = sorted(set(sizes) - set(STARTING_SIZES))
    if extra:
        raise KakapoError(f"comparator sizes name unknown groups {', '.join(extra)}")
    return result


# ---------------------------------------------------------------- netlist


def netlist(sizes=None, template=None, common_mode=False, cell="comparator"):
    """The comparator subcircuit named cell as SPICE text, or its common-mode form with the inp side split in halves."""
    sizes = checked_sizes(STARTING_SIZES if sizes is None else sizes)
    text = template if template is not None else \
        resources.files(__package__).joinpath("templates/comparator.spice.j2").read_text()
    if common_mode:
        cell, title, ports = COMMON_MODE_CELL, "StrongARM common-mode comparator, inputs split", COMMON_MODE_PORTS
        halves = split(sizes["input"])
    else:
        title, ports = "StrongARM latch with PMOS inputs and SR latch", PORTS
        halves = None
    try:
        template = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True).from_string(text)
        return template.render(sizes=sizes, ports=" ".join(ports), diffusion=DIFFUSION, cell=cell, title=title,
                               halves=halves)
    except jinja2.TemplateSyntaxError as error:
        raise KakapoError(f"comparator template is garbled at line {error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise KakapoError(f"comparator template needs a value it was not given: {error}") from None


def split(entry):
    """Half the input fingers for each bucket.  An odd count is refused, as a half-width finger would not match."""
    fingers = entry["fingers"]
    if fingers % 2:
        raise KakapoError(f"the common-mode form splits the input device in halves, so it needs an even finger "
                          f"count, not {fingers}")
    return dict(entry, fingers=fingers // 2)
