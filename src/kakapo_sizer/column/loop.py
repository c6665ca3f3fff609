# =============================================================================
# loop.py  behavioural two-half loop fed by packet tables
# =============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import KakapoError
from .spec import RESET_LEVELS


# ---------------------------------------------------------------- conditions

POINTS_PER_CODE = 8                 # inputs a code of the sweep, at least
BLOCK           = 4096              # inputs a numpy pass
PRELOAD         = 0.25              # K / 4 of bucket difference, C_BUCKL at VCM + d
EXTRAPOLATION   = 0.03              # V, beyond the table's gates for a drawn threshold


# ---------------------------------------------------------------- one column


@dataclass(frozen=True)
class Paths:
    """What the loop takes from the packet tables of one corner."""
    gates:        np.ndarray        # V
    charge:       np.ndarray        # C, signal packet at each gate
    step:         float             # C, K of a decision of 1
    leak:         float             # a, of the bucket difference a cycle, transfer pfets
    bucket:       float             # F, each bucket
    first:        float = 0.0       # C, reference packet with VREF1 on M14
    second:       float = 0.0       # C, reference packet with VREF2 on M14
    sink_charge:  float = 0.0       # C, taken from each bucket by a firing
    sink_slope:   float = 0.0       # C/V, of the bucket difference a firing, positive where it decays

    def packet(self, gate):
        """Signal packet at a gate, linear between the table's gates and along its end steps beyond them."""
        gate = np.asarray(gate, dtype=float)
        low, high = self.gates[0] - EXTRAPOLATION, self.gates[-1] + EXTRAPOLATION
        if np.any(gate < low) or np.any(gate > high):
            raise KakapoError(f"a gate of {float(np.min(gate)):.3f} to {float(np.max(gate)):.3f} V lies outside "
                              f"the packet table's {self.gates[0]:.2f} to {self.gates[-1]:.2f} V and its margin")
        inside = np.interp(gate, self.gates, self.charge)
        below = self.charge[0] + (gate - self.gates[0]) * (self.charge[1] - self.charge[0]) / \
            (self.gates[1] - self.gates[0])
        above = self.charge[-1] + (gate - self.gates[-1]) * (self.charge[-1] - self.charge[-2]) / \
            (self.gates[-1] - self.gates[-2])
        return np.where(gate < self.gates[0], below, np.where(gate > self.gates[-1], above, inside))


@dataclass(frozen=True)
class Draw:
    """Mismatch of one column, each against its nominal."""
    input_offset:      float = 0.0  # V, threshold of M5 less M6, as a shift of the gate
    comparator_offset: float = 0.0  # V, on the bucket difference
    packet_ratio:      float = 0.0  # C_LEFT / C_RIGHT - 1
    step_ratio:        float = 0.0  # K / K nominal - 1, C_REF and the ladder
    sink_error:        float = 0.0  # C, sink A less sink B a firing
    common_offset:     float = 0.0  # V, of the common-mode comparator


@dataclass(frozen=True)
class Conversion:
    """How one column converts."""
    cycles:   int   = 1024
    mode:     str   = "gain-offset"
    pedestal: int   = 0             # counts a half
    reset:    float = RESET_LEVELS[0]
    noise:    float = 0.0           # V rms at the comparator, a decision
    seed:     int   = 11
    start:    float = PRELOAD       # state at the reset, in K
    common:   float = 0.0           # C a bucket above VCM at the reset


def pedestal_cycles(count, cycles):
    """Cycles of a half that carry a pedestal step, spread evenly: where floor(i count / cycles) rises."""
    if count < 0 or count > cycles:
        raise KakapoError(f"a pedestal of {count} steps does not fit {cycles} cycles")
    index = np.arange(cycles)
    return (index + 1) * count // cycles > index * count // cycles


def convert(paths, vin, draw=Draw(), conversion=Conversion(), halves_out=None, trace=None):
    """Codes of the loop for each input, pedestal subtracted.

    The state is the bucket difference in units of K, image bucket less reset
    bucket in the frame of the first half. At the half switch the inputs swap,
    the buckets exchange with their charge and the comparator follows, so
    every error that arises after the swap changes sign in the frame.

    A cycle runs as the column does: both comparators decide on the state of
    the last cycle, the reference pair goes to the buckets when the decision
    and the pedestal step differ (reversed for a pedestal), the signal packets
    and the sinks move, then the leak acts.
    """
    if conversion.mode not in ("gain-offset", "gain-only"):
        raise KakapoError(f"unknown mode {conversion.mode!r}")
    vin = np.asarray(vin, dtype=float)
    halves = ((1.0, conversion.cycles // 2), (-1.0, conversion.cycles // 2)) \
        if conversion.mode == "gain-offset" else ((1.0, conversion.cycles),)
    step = paths.step * (1 + draw.step_ratio)
    generator = np.random.default_rng(conversion.seed)

    count = np.zeros(vin.shape, dtype=np.int64)
    state = np.full(vin.shape, conversion.start)
    common = np.full(vin.shape, conversion.common)   # C a bucket above VCM
    select = np.ones(vin.shape, dtype=bool)          # sink A on bucket_left after the reset
    before = count.copy()
    image, reset = conversion.reset - vin, np.full(vin.shape, conversion.reset)
    for mirror, cycles in halves:

        # the path that carries the image level, its threshold and capacitor
        left = paths.packet(image + draw.input_offset / 2) * (1 + draw.packet_ratio / 2)
        right = paths.packet(reset - draw.input_offset / 2) * (1 - draw.packet_ratio / 2)
        if mirror < 0:
            left = paths.packet(image - draw.input_offset / 2) * (1 - draw.packet_ratio / 2)
            right = paths.packet(reset + draw.input_offset / 2) * (1 + draw.packet_ratio / 2)
        signal = (left - right) / step
        inflow = (left + right) / 2
        pair = (paths.first + paths.second) * (1 + draw.step_ratio) / 2
        threshold = mirror * draw.comparator_offset * paths.bucket / step
        common_threshold = draw.common_offset * paths.bucket
        pedestal = pedestal_cycles(conversion.pedestal, cycles)

        for cycle in range(cycles):
            noise = generator.normal(0.0, conversion.noise, vin.shape) * paths.bucket / step \
                if conversion.noise else 0.0
            decision = state > threshold + noise
            fire = common > common_threshold
            moved = decision != pedestal[cycle]
            count += decision
            state += signal - decision + pedestal[cycle]

            # sink A takes bucket_left while select is high, the image
            # bucket's node in the first half
            sign = np.where(select, 1.0, -1.0) * mirror
            state -= fire * sign * draw.sink_error / step
            state *= 1 - fire * paths.sink_slope / paths.bucket
            state *= 1 - paths.leak
            common += inflow + moved * pair - fire * paths.sink_charge
            select ^= fire
            if trace is not None:
                trace.append((decision.copy(), state.copy(), fire.copy()))
        if halves_out is not None:
            halves_out.append(count - before)
        before = count.copy()
    return count - conversion.pedestal * len(halves)


def spare(paths, vin, draw=Draw(), conversion=Conversion()):
    """Decisions of 0 left in the fuller half at each input; none left means that half clipped."""
    counts = []
    convert(paths, vin, draw, conversion, counts)
    cycles = conversion.cycles // len(counts)
    return np.min([cycles - count for count in counts], axis=0)


# ---------------------------------------------------------------- linearity


@dataclass
class Linearity:
    gain:          float            # counts/V, from the first and last transitions
    inl:           float            # LSB, largest absolute, end-point line
    dnl:           float            # LSB, least
    missing:       int              # codes between the lowest and highest not present
    lowest:        int              # code at the lowest input
    highest:       int              # code at the highest input
    levels:        np.ndarray       # codes whose lower transition was found
    transitions:   np.ndarray       # V, input where each of levels begins


def linearity(vin, codes):
    """Figures of one column's sweep, with the LSB of its own end-point line."""
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes)
    if vin.shape != codes.shape or vin.size < 3 or np.any(np.diff(vin) <= 0):
        raise KakapoError("a linearity sweep needs rising inputs and one code for each")
    top = np.maximum.accumulate(codes)
    first, last = int(codes[0]), int(top[-1])
    if last - first < 2:
        raise KakapoError(f"the sweep spans codes {first} to {last}, too few for linearity")
    levels = np.arange(first + 1, last + 1)
    index = np.searchsorted(top, levels)
    transitions = 0.5 * (vin[index - 1] + vin[index])

    lowest = int(codes.min())
    present = np.bincount(codes - lowest, minlength=last - lowest + 1)
    missing = int(np.count_nonzero(present[first - lowest + 1:last - lowest] == 0))

    slope = (transitions[-1] - transitions[0]) / (levels[-1] - levels[0])
    dnl = np.diff(transitions) / slope - 1
    inl = (transitions - transitions[0] - (levels - levels[0]) * slope) / slope
    return Linearity(gain=1 / slope, inl=float(np.max(np.abs(inl))), dnl=float(np.min(dnl)), missing=missing,
                     lowest=int(codes[0]), highest=int(codes[-1]), levels=levels, transitions=transitions)


def offset(found, ideal, gain):
    """Input shift of the first code both sweeps reach, against the ideal loop, in LSB of gain."""
    common = np.intersect1d(found.levels, ideal.levels)
    if common.size == 0:
        raise KakapoError("the sweep and the ideal loop share no transition")
    level = common[0]
    shift = found.transitions[found.levels == level][0] - ideal.transitions[ideal.levels == level][0]
    return float(-shift * gain)


def sweep(gain, full_scale, points_per_code=POINTS_PER_CODE):
    """Inputs from 0 V to full scale, with both ends."""
    points = int(math.ceil(full_scale * gain * points_per_code)) + 1
    return np.linspace(0.0, full_scale, points)


def run(paths, vin, draw=Draw(), conversion=Conversion()):
    """Codes of a long sweep, converted a block at a time."""
    return np.concatenate([convert(paths, vin[start:start + BLOCK], draw, conversion)
                           for start in range(0, vin.size, BLOCK)])


# ---------------------------------------------------------------- mismatch


@dataclass(frozen=True)
class Sigmas:
    input_offset:      float        # V
    comparator_offset: float        # V
    packet_ratio:      float        # relative
    step_ratio:        float        # relative
    sink_error:        float = 0.0  # C
    common_offset:     float = 0.0  # V


def draws(sigmas, count, seed):
    """Mismatch of count columns from a fixed seed."""
    generator = np.random.default_rng(seed)
    columns = [generator.normal(0.0, 1.0, 6) for _ in range(count)]
    return [Draw(input_offset=sigmas.input_offset * row[0], comparator_offset=sigmas.comparator_offset * row[1],
                 packet_ratio=sigmas.packet_ratio * row[2], step_ratio=sigmas.step_ratio * row[3],
                 sink_error=sigmas.sink_error * row[4], common_offset=sigmas.common_offset * row[5])
            for row in columns]


def worst(values, key):
    """The entry whose key is largest; ties keep the first."""
    if not values:
        raise KakapoError("nothing to pick a worst from")
    return max(values, key=key)


# ---------------------------------------------------------------- predictions


@dataclass
class CornerPrediction:
    corner:         str
    gain_error:     float           # %, nominal column against 1203.2 counts/V
    inl:            float           # LSB
    dnl:            float           # LSB
    missing:        int
    offset:         float           # LSB, against the ideal loop
    lowest:         int             # code at 0 V
    highest:        int             # code at full scale
    gain_spread:    float           # %, sigma over the mismatch samples
    offset_mean:    float           # LSB
    offset_sigma:   float           # LSB
    worst_inl:      float           # LSB, over the samples
    worst_dnl:      float           # LSB, over the samples
    worst_missing:  int             # over the samples
    spare:          int             # decisions of 0 left in the fuller half at full scale, least over the samples
    offset_parts:   dict = field(default_factory=dict)  # part: (mean, sigma) in LSB, offset_parts()


# ---------------------------------------------------------------- offset budget

# the start of the sweep, which holds the first transition of every sample
OFFSET_SPAN = 0.025                 # V

# each source of a column's offset, a field of Sigmas
OFFSET_SOURCES = ("input_offset", "comparator_offset", "packet_ratio", "step_ratio", "sink_error", "common_offset")


def offset_parts(paths, spec, sigmas, conversion, samples, seed):
    """{part: (mean, sigma)} of the offset in LSB, each mismatch source drawn alone and all together.

    The same seed draws the same columns as predict_corner over a shorter
    sweep, whose comparator noise falls on other inputs, so "all" lies near
    its offset_mean and offset_sigma.  "none" holds the nominal column's
    offset with the comparator noise alone.
    """
    vin = sweep(spec.gain, OFFSET_SPAN)
    ideal = linearity(vin, run(ideal_paths(paths.step, spec.gain, spec.cycles, paths.bucket), vin,
                               conversion=replace(conversion, noise=0.0)))
    nothing = Sigmas(**{name: 0.0 for name in OFFSET_SOURCES})
    cases = [("none", nothing)] + [(name, replace(nothing, **{name: getattr(sigmas, name)}))
                                   for name in OFFSET_SOURCES] + [("all", sigmas)]
    found = {}
    for name, chosen in cases:
        offsets = np.array([offset(linearity(vin, run(paths, vin, draw, conversion)), ideal, spec.gain)
                            for draw in draws(chosen, samples, seed)])
        found[name] = (float(np.mean(offsets)), float(np.std(offsets)))
    return found


def ideal_paths(step, gain, cycles, bucket):
    """Linear packets of the design gain, no leak."""
    slope = step * gain / cycles
    return Paths(gates=np.array([0.0, 2.0]), charge=np.array([2.0 * slope, 0.0]), step=step, leak=0.0, bucket=bucket)


def predict_corner(name, paths, spec, sigmas, conversion, samples, seed):
    """Nominal column and mismatch samples at one corner."""
    vin = sweep(spec.gain, spec.fs)
    ideal = linearity(vin, run(ideal_paths(paths.step, spec.gain, spec.cycles, paths.bucket), vin,
                               conversion=replace(conversion, noise=0.0)))
    nominal = linearity(vin, run(paths, vin, conversion=conversion))
    found = [linearity(vin, run(paths, vin, draw, conversion)) for draw in draws(sigmas, samples, seed)]
    gains = np.array([(item.gain / spec.gain - 1) * 100 for item in found])
    offsets = np.array([offset(item, ideal, spec.gain) for item in found])
    return CornerPrediction(
        corner=name, gain_error=(nominal.gain / spec.gain - 1) * 100, inl=nominal.inl, dnl=nominal.dnl,
        missing=nominal.missing, offset=offset(nominal, ideal, spec.gain), lowest=nominal.lowest,
        highest=nominal.highest, gain_spread=float(np.std(gains)), offset_mean=float(np.mean(offsets)),
        offset_sigma=float(np.std(offsets)), worst_inl=worst(found, lambda item: item.inl).inl,
        worst_dnl=worst(found, lambda item: -item.dnl).dnl,
        worst_missing=worst(found, lambda item: item.missing).missing,
        spare=int(min(spare(paths, vin[-1:], draw, conversion)[0] for draw in draws(sigmas, samples, seed))))
