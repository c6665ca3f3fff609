# =============================================================================
# units.py  numbers with SPICE suffixes
# =============================================================================

import math
import re

from .errors import KakapoError


# ---------------------------------------------------------------- suffixes
# As SPICE reads them: m is milli and meg is mega, whatever the case

SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def parse(text, name="value"):
    """A number written as SPICE writes it: 3m, 10n, 15f, 20e6, 1meg."""
    match = NUMBER.match(text.strip()) if isinstance(text, str) else None
    if not match:
        raise KakapoError(f"{name} {text!r} is not a number with a SPICE suffix (as 3m, 10n, 15f or 20e6)")
    value = float(match[1]) * SUFFIXES[match[2].lower()] if match[2] else float(match[1])
    if not math.isfinite(value):
        raise KakapoError(f"{name} {text!r} is not a finite number")
    return value
