# =============================================================================
# half_interleave.py  two-half loop model under path mismatch
# =============================================================================

import sys
import time

import numpy as np


# ---------------------------------------------------------------- column
VDD          = 1.8
C_PACKET     = 106e-15          # C_LEFT, C_RIGHT
C_REFERENCE  = 212e-15
D_VREF       = 0.4255
VREF1        = 0.95
C_BUCKET     = 6e-12
CYCLES       = 1024
HALF         = CYCLES // 2
FULL_SCALE   = 0.8

STEP_CHARGE  = C_REFERENCE * D_VREF                 # K
GAIN         = CYCLES * C_PACKET / STEP_CHARGE      # equation 12, counts/V
LSB          = 1 / GAIN
PRELOAD      = 0.25                                 # K/4 in the first half's frame

# ---------------------------------------------------------------- study
POINTS_PER_CODE = 32
COLUMNS         = 200
SEEDS           = (11, 12)
PEDESTAL        = 5             # counts per half
LEAK            = 1e-3          # whole leak budget

# sink charge inputs, tt
V_RESET         = 1.0
VTH_TRANSFER    = 0.40
SINK_MISMATCH   = 0.03

# M5/M6 pair sigma, plan and kit
# kit constant 10.89 mV um a device, a pair sqrt(2 / area) of it
SIGMA_PLAN      = 2e-3
SIGMA_KIT       = 10.89e-3 * np.sqrt(2 / 4.0)
SIGMA_COMPARATOR = 3e-3

VARIANTS = {
    "plan":             dict(carry=False, pedestal=0),
    "carry":            dict(carry=True,  pedestal=0),
    "pedestal":         dict(carry=False, pedestal=PEDESTAL),
    "carry+pedestal":   dict(carry=True,  pedestal=PEDESTAL),
}

# pedestal at reset, not spread
PRELOAD_VARIANT = ("reset pedestal", dict(carry=False, pedestal=PEDESTAL, at_reset=True))


# ---------------------------------------------------------------- loop


def convert(vin, input_offset=0.0, comparator_offset=0.0, bucket_error=0.0,
            carry=False, pedestal=0, at_reset=False, leak=0.0, exchanged=False, track=True):
    """Codes of the two-half loop, with the lowest and highest state in K."""
    vin, input_offset, comparator_offset, bucket_error = np.broadcast_arrays(
        *(np.asarray(a, dtype=float) for a in (vin, input_offset, comparator_offset, bucket_error)))
    count = np.zeros(vin.shape, dtype=np.int64)
    state = np.zeros(vin.shape)
    lowest = np.full(vin.shape, np.inf)
    highest = np.full(vin.shape, -np.inf)

    for half, mirror in ((0, 1.0), (1, -1.0)):
        # input offsets follow the inputs, bucket offsets the mirror
        spread = 0.0 if at_reset else pedestal / HALF
        step_in = C_PACKET * (vin - mirror * input_offset) / STEP_CHARGE + spread
        error = mirror * bucket_error / STEP_CHARGE
        threshold = mirror * comparator_offset * C_BUCKET / STEP_CHARGE

        # same physical preload, mirrored frame
        if half == 0 or not carry:
            state[...] = mirror * PRELOAD + (pedestal if at_reset else 0.0)

        for cycle in range(HALF):
            decision = state > threshold
            count += decision
            # exchanged sinks alternate buckets
            if exchanged and cycle % 2:
                state += step_in - error - decision
            else:
                state += step_in + error - decision
            if leak:
                state *= 1 - leak
            if track:
                np.minimum(lowest, state, out=lowest)
                np.maximum(highest, state, out=highest)

    return count - 2 * pedestal, lowest, highest


# ---------------------------------------------------------------- linearity


def linearity(vin, codes):
    """Missing codes, DNL minimum and INL maximum of one column's sweep."""
    top = np.maximum.accumulate(codes)
    first, last = int(codes[0]), int(top[-1])
    levels = np.arange(first + 1, last + 1)
    index = np.searchsorted(top, levels)
    transition = 0.5 * (vin[index - 1] + vin[index])

    present = np.bincount(np.clip(codes - first, 0, None), minlength=last - first + 1)
    missing = int(np.count_nonzero(present[1:last - first] == 0))

    dnl = np.diff(transition) / LSB - 1
    slope = (transition[-1] - transition[0]) / (levels[-1] - levels[0])
    inl = (transition - transition[0] - (levels - levels[0]) * slope) / LSB
    return missing, float(dnl.min()), float(np.abs(inl).max()), first, int(codes[-1])


def sweep():
    """Inputs from 0 to 0.8 V, POINTS_PER_CODE to a code."""
    points = int(round(FULL_SCALE / LSB * POINTS_PER_CODE)) + 1
    return np.linspace(0.0, FULL_SCALE, points)


def sink_charge(vin):
    """Mean charge a sink removes from each bucket per cycle at this input."""
    duty = GAIN * vin / CYCLES
    image = C_PACKET * (VDD - (V_RESET - vin) - VTH_TRANSFER)
    reference = duty * C_REFERENCE * (VDD - VREF1 - VTH_TRANSFER)
    return image + reference


# ---------------------------------------------------------------- printing


def state_mv(state):
    """Loop state in K as differential bucket voltage in mV."""
    return state * STEP_CHARGE / C_BUCKET * 1e3


def table_header():
    print(f"  {'variant':<15} {'offset':<22} {'missing':>7} {'dnl_min':>8} {'inl_max':>8}"
          f" {'code_0v':>7} {'code_0v8':>8} {'low_mv':>7} {'high_mv':>7}")


def table_row(variant, label, vin, codes, lowest, highest):
    missing, dnl_min, inl_max, code_zero, code_top = linearity(vin, codes)
    print(f"  {variant:<15} {label:<22} {missing:>7d} {dnl_min:>8.2f} {inl_max:>8.2f}"
          f" {code_zero:>7d} {code_top:>8d} {state_mv(lowest.min()):>7.1f} {state_mv(highest.max()):>7.1f}")


# ---------------------------------------------------------------- studies


def single_columns(vin):
    print("=" * 100)
    print("single columns, leak 0")
    print(f"  gain {GAIN:.1f} counts/V, LSB {LSB * 1e3:.4f} mV, K {STEP_CHARGE * 1e15:.2f} fC,"
          f" K/C_BUCKET {STEP_CHARGE / C_BUCKET * 1e3:.2f} mV, {vin.size} inputs")
    cases = [
        ("none",                 0.0,      0.0),
        ("M5/M6 +0.42 mV",       0.42e-3,  0.0),
        ("M5/M6 -0.42 mV",      -0.42e-3,  0.0),
        ("comparator +3.75 mV",  0.0,      3.75e-3),
        ("comparator -3.75 mV",  0.0,     -3.75e-3),
        ("M5/M6 +6 mV",          6e-3,     0.0),
        ("M5/M6 -6 mV",         -6e-3,     0.0),
    ]
    input_offset = np.array([c[1] for c in cases])[:, None]
    comparator_offset = np.array([c[2] for c in cases])[:, None]
    table_header()
    for variant, options in list(VARIANTS.items()) + [PRELOAD_VARIANT]:
        codes, lowest, highest = convert(vin[None, :], input_offset, comparator_offset, **options)
        for row, case in enumerate(cases):
            table_row(variant, case[0], vin, codes[row], lowest[row], highest[row])
        print()


def with_leak(vin):
    print("=" * 100)
    print(f"single columns, leak {LEAK:g} per cycle")
    cases = [("none", 0.0), ("M5/M6 +6 mV", 6e-3), ("M5/M6 -6 mV", -6e-3)]
    input_offset = np.array([c[1] for c in cases])[:, None]
    table_header()
    for variant in ("plan", "carry", "carry+pedestal"):
        codes, lowest, highest = convert(vin[None, :], input_offset, leak=LEAK, **VARIANTS[variant])
        for row, case in enumerate(cases):
            table_row(variant, case[0], vin, codes[row], lowest[row], highest[row])
        print()


def sink_mismatch(vin):
    print("=" * 100)
    print(f"sink mismatch {SINK_MISMATCH * 100:.1f} % as a bucket-side error, leak 0")
    print(f"  sink charge per cycle {sink_charge(0.0) * 1e15:.1f} fC at 0 V,"
          f" {sink_charge(FULL_SCALE) * 1e15:.1f} fC at 0.8 V")
    error = SINK_MISMATCH * sink_charge(vin)
    cases = [("sink +3 %", 1.0), ("sink -3 %", -1.0)]
    sign = np.array([c[1] for c in cases])[:, None]
    table_header()
    for variant, options in (("plan", dict()), ("carry", dict(carry=True)),
                             ("plan, exchanged", dict(exchanged=True))):
        codes, lowest, highest = convert(vin[None, :], bucket_error=sign * error[None, :], **options)
        for row, case in enumerate(cases):
            table_row(variant, case[0], vin, codes[row], lowest[row], highest[row])
        print()


def columns(vin, seed, sigma_input, sigma_comparator, label):
    print("=" * 100)
    print(f"{COLUMNS} columns, seed {seed}, {label}")
    generator = np.random.default_rng(seed)
    input_offset = generator.normal(0.0, sigma_input, COLUMNS)
    comparator_offset = generator.normal(0.0, sigma_comparator, COLUMNS)
    print(f"  drawn M5/M6 sigma {input_offset.std() * 1e3:.2f} mV, largest {np.abs(input_offset).max() * 1e3:.2f} mV;"
          f" comparator sigma {comparator_offset.std() * 1e3:.2f} mV")
    print(f"  {'variant':<15} {'dnl<-0.9':>9} {'missing>0':>10} {'|inl|>2':>8} {'worst_dnl':>10}"
          f" {'worst_inl':>10} {'code_0v_max':>12}")
    for variant, options in VARIANTS.items():
        figures = []
        for start in range(0, COLUMNS, 50):
            part = slice(start, start + 50)
            codes, _, _ = convert(vin[None, :], input_offset[part, None], comparator_offset[part, None],
                                  track=False, **options)
            figures += [linearity(vin, row) for row in codes]
        missing = np.array([f[0] for f in figures])
        dnl = np.array([f[1] for f in figures])
        inl = np.array([f[2] for f in figures])
        zero = np.array([f[3] for f in figures])
        print(f"  {variant:<15} {np.mean(dnl < -0.9):>9.3f} {np.mean(missing > 0):>10.3f} {np.mean(inl > 2):>8.3f}"
              f" {dnl.min():>10.2f} {inl.max():>10.2f} {zero.max():>12d}")
    print()


# ---------------------------------------------------------------- run

if __name__ == "__main__":
    start = time.process_time()
    vin = sweep()
    single_columns(vin)
    with_leak(vin)
    sink_mismatch(vin)
    columns(vin, SEEDS[0], SIGMA_PLAN, 0.0, "M5/M6 at the plan's 2 mV sigma, comparator 0")
    columns(vin, SEEDS[1], SIGMA_KIT, SIGMA_COMPARATOR,
            f"M5/M6 at the kit's {SIGMA_KIT * 1e3:.1f} mV sigma, comparator {SIGMA_COMPARATOR * 1e3:.0f} mV sigma")
    print(f"cpu {time.process_time() - start:.0f} s", file=sys.stderr)
