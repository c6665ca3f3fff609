# =============================================================================
# spec.py  column specification and its checks
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

from ..errors import KakapoError


# ---------------------------------------------------------------- conditions
# architecture section 2

VDD            = 1.8
CYCLE_PHASES   = 4                  # master periods a modulator cycle
FULL_CODE      = 0.94               # code at full scale, of N
MINIMUM_PHASE  = 45e-9              # s, a transfer ends on its tail
NON_OVERLAP    = 2.5e-9             # s, each side of a phase
MODES          = ("gain-offset", "gain-only")
BITS           = (6, 10)            # N up to 1/a of the leak budget
FULL_SCALES    = (0.2, 0.8)         # V, the input window of section 4.1
RESET_LEVELS   = (1.0, 1.05)        # V, V_RESET
GATE_STEP      = 0.05               # V, between the gates of a packet table


@dataclass(frozen=True)
class ColumnSpec:
    bits:  int   = 10
    fs:    float = 0.8              # V, full-scale input
    fclk:  float = 20e6             # Hz, master clock
    mode:  str   = "gain-offset"
    pdk:   str   = "sky130A"
    lut:   str   = "build/lut"

    @property
    def cycles(self):
        return 2 ** self.bits

    @property
    def phase(self):
        """Length of one transfer phase, inside its non-overlap."""
        return 1 / self.fclk - 2 * NON_OVERLAP

    @property
    def master(self):
        return 1 / self.fclk

    @property
    def cycle(self):
        return CYCLE_PHASES / self.fclk

    @property
    def gate_window(self):
        """V_IMAGE from the lowest reset level less full scale to the highest reset level."""
        return RESET_LEVELS[0] - self.fs, RESET_LEVELS[1]

    @property
    def gates(self):
        low, high = self.gate_window
        count = round((high - low) / GATE_STEP) + 1
        return tuple(float(value) for value in np.round(np.linspace(low, high, count), 4))

    @property
    def gain(self):
        """Counts a volt that the specification asks for: full scale at 0.94 N."""
        return FULL_CODE * self.cycles / self.fs

    def checked(self):
        if self.mode not in MODES:
            raise KakapoError(f"unknown mode {self.mode!r}: the column runs {' or '.join(MODES)}")
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not BITS[0] <= self.bits <= BITS[1]:
            raise KakapoError(f"--bits {self.bits!r} lies outside the {BITS[0]} to {BITS[1]} bits that the column "
                              f"can carry; a leak of 1e-3 a cycle forgets the bucket state within about 1000 "
                              f"cycles, so N = 2^bits may not exceed 1024")
        for name in ("fs", "fclk"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KakapoError(f"--{name} {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise KakapoError(f"--{name} {value:g} is not a positive number")
        if not FULL_SCALES[0] <= self.fs <= FULL_SCALES[1]:
            raise KakapoError(f"--fs {self.fs:g} V lies outside the {FULL_SCALES[0]:g} to {FULL_SCALES[1]:g} V "
                              f"of the input window (architecture section 4.1)")
        if self.phase < MINIMUM_PHASE:
            raise KakapoError(f"--fclk {self.fclk:g} Hz leaves a transfer phase of {self.phase * 1e9:.1f} ns, "
                              f"under the {MINIMUM_PHASE * 1e9:g} ns a packet needs to end on its tail")
        return self
