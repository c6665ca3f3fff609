# =============================================================================
# test_column_loop.py  two-half loop model against hand calculations
# =============================================================================

import numpy as np
import pytest

from kakapo_sizer.column import loop
from kakapo_sizer.column.spec import ColumnSpec
from kakapo_sizer.errors import KakapoError


SPEC   = ColumnSpec().checked()
STEP   = 90e-15
BUCKET = 22e-12


def unit_paths(leak=0.0):
    """Q(gate) = (2 - gate) K, so the signal of a cycle is the input in units of K a volt."""
    return loop.Paths(gates=np.array([0.0, 2.0]), charge=np.array([2.0, 0.0]) * STEP, step=STEP, leak=leak,
                      bucket=BUCKET)


# ---------------------------------------------------------------- hand calculations


def test_a_short_conversion_by_hand():
    # signal 0.3 K a cycle from a state of 0.25:
    #   0.25 > 0 -> 1, -0.45; no, -0.15; no, 0.15; 0.15 > 0 -> 1, -0.55
    codes = loop.convert(unit_paths(), [0.3], conversion=loop.Conversion(cycles=4, mode="gain-only"))
    assert list(codes) == [2]

    # the same in two halves: the state carries across with its sign
    codes = loop.convert(unit_paths(), [0.3], conversion=loop.Conversion(cycles=4))
    assert list(codes) == [2]


def test_a_short_conversion_with_leak_by_hand():
    # half the state lost each cycle, signal 0.6:
    #   0.25 -> 1, (0.25 + 0.6 - 1) x 0.5 = -0.075; no, 0.2625; 1, -0.06875; no, 0.265625
    counts = []
    codes = loop.convert(unit_paths(leak=0.5), [0.6], conversion=loop.Conversion(cycles=4, mode="gain-only"),
                         halves_out=counts)
    assert list(codes) == [2] and list(counts[0]) == [2]
    assert list(loop.spare(unit_paths(leak=0.5), np.array([0.6]),
                           conversion=loop.Conversion(cycles=4, mode="gain-only"))) == [2]


def test_the_pedestal_is_counted_and_subtracted():
    # 5 counts a half added in signal sense and taken off again, within a count
    plain = loop.convert(unit_paths(), [0.3], conversion=loop.Conversion(cycles=64))
    lifted = loop.convert(unit_paths(), [0.3], conversion=loop.Conversion(cycles=64, pedestal=5))
    assert abs(int(lifted[0]) - int(plain[0])) <= 1


def test_pedestal_steps_are_spread_where_the_floor_rises():
    # 3 steps in 8 cycles: floor(3 (i + 1) / 8) rises after cycles 2, 5 and 7
    assert list(np.flatnonzero(loop.pedestal_cycles(3, 8))) == [2, 5, 7]
    assert loop.pedestal_cycles(0, 8).sum() == 0 and loop.pedestal_cycles(8, 8).all()


@pytest.mark.parametrize("count", [-1, 9])
def test_a_pedestal_that_does_not_fit_is_refused(count):
    with pytest.raises(KakapoError, match="does not fit"):
        loop.pedestal_cycles(count, 8)


def test_a_pedestal_cycle_adds_a_step_after_a_0_and_nothing_after_a_1():
    # signal 0, one pedestal step in each of 2 cycles, from 0.25:
    #   0.25 -> 1, 1 and pedestal cancel, 0.25; 0.25 -> 1, 0.25
    # and from -0.25: 0 and pedestal add a step, 0.75; 1, pedestal, 0.75
    trace = []
    loop.convert(unit_paths(), [0.0], conversion=loop.Conversion(cycles=2, mode="gain-only", pedestal=2),
                 trace=trace)
    assert [float(step[1][0]) for step in trace] == pytest.approx([0.25, 0.25])
    trace = []
    codes = loop.convert(unit_paths(), [0.0], conversion=loop.Conversion(cycles=2, mode="gain-only", pedestal=2,
                                                                         start=-0.25), trace=trace)
    assert [float(step[1][0]) for step in trace] == pytest.approx([0.75, 0.75])
    assert list(codes) == [1 - 2]


# ---------------------------------------------------------------- sinks


def flat_paths(sink_charge, sink_slope=0.0):
    """Both packets equal, so the difference holds only the loop and the sinks."""
    return loop.Paths(gates=np.array([0.0, 2.0]), charge=np.array([1.0, 1.0]) * STEP, step=STEP, leak=0.0,
                      bucket=BUCKET, sink_charge=sink_charge, sink_slope=sink_slope)


def test_the_sinks_fire_on_the_common_mode_and_swap_buckets_at_each_firing():
    # inflow K a bucket a cycle, a firing takes 2 K: no, fire, no, fire
    # sink A takes 0.1 K more; the first firing has A on the image bucket:
    #   0.25 -> 1, -0.75; 0, fire, -0.85; 0, -0.85; 0, fire with A on reset, -0.75
    trace = []
    draw = loop.Draw(sink_error=0.1 * STEP)
    loop.convert(flat_paths(2 * STEP), [0.0], draw, loop.Conversion(cycles=4, mode="gain-only"), trace=trace)
    assert [bool(step[2][0]) for step in trace] == [False, True, False, True]
    assert [float(step[1][0]) for step in trace] == pytest.approx([-0.75, -0.85, -0.85, -0.75])


def test_a_sink_that_takes_more_from_the_higher_bucket_decays_the_state():
    # a slope of 1 % of the bucket a firing: -0.75, then x 0.99 at each firing
    trace = []
    loop.convert(flat_paths(2 * STEP, 0.01 * BUCKET), [0.0], conversion=loop.Conversion(cycles=2, mode="gain-only"),
                 trace=trace)
    assert [float(step[1][0]) for step in trace] == pytest.approx([-0.75, -0.75 * 0.99])


@pytest.mark.parametrize("sign", [1, -1])
def test_the_exchange_at_each_firing_holds_a_sink_mismatch_within_a_count(sign):
    paths = loop.Paths(gates=np.array([0.0, 2.0]), charge=np.array([2.0, 0.0]) * STEP, step=STEP, leak=0.0,
                       bucket=BUCKET, first=0.5 * STEP, second=1.5 * STEP, sink_charge=2.5 * STEP)
    vin = np.linspace(0.1, 0.7, 25)
    draw = loop.Draw(sink_error=sign * 0.05 * STEP)
    clean = loop.convert(paths, vin, conversion=loop.Conversion(cycles=256))
    moved = loop.convert(paths, vin, draw, loop.Conversion(cycles=256))
    kept = loop.convert(paths, vin, draw, loop.Conversion(cycles=256, mode="gain-only"))
    clean_only = loop.convert(paths, vin, conversion=loop.Conversion(cycles=256, mode="gain-only"))
    assert np.max(np.abs(moved - clean)) <= 1
    assert np.max(np.abs(kept - clean_only)) <= 1


# ---------------------------------------------------------------- the half switch


@pytest.mark.parametrize("sign", [1, -1])
def test_the_half_switch_cancels_an_input_offset_that_gain_only_keeps(sign):
    paths = loop.ideal_paths(STEP, SPEC.gain, SPEC.cycles, BUCKET)
    draw = loop.Draw(input_offset=sign * 5e-3)
    vin = np.array([0.4])

    # 5 mV between the paths is 6 counts at 1203 a volt
    both = loop.convert(paths, vin, draw) - loop.convert(paths, vin)
    alone = loop.convert(paths, vin, draw, loop.Conversion(mode="gain-only")) - \
        loop.convert(paths, vin, conversion=loop.Conversion(mode="gain-only"))
    assert abs(int(both[0])) <= 1
    assert int(alone[0]) == pytest.approx(-sign * 5e-3 * SPEC.gain, abs=1)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_comparator_offset_moves_the_code_by_its_share_of_a_step(sign):
    # with the state carried, the last half ends at the mirrored threshold,
    # so 20 mV moves the code by 20 mV x 22 pF / 90 fC = 4.9 counts, not by
    # its share of the input; gain-only mode moves it the other way
    paths = loop.ideal_paths(STEP, SPEC.gain, SPEC.cycles, BUCKET)
    draw = loop.Draw(comparator_offset=sign * 20e-3)
    vin = np.array([0.3])
    share = 20e-3 * BUCKET / STEP
    assert int((loop.convert(paths, vin, draw) - loop.convert(paths, vin))[0]) == pytest.approx(sign * share, abs=1)
    only = loop.Conversion(mode="gain-only")
    moved = loop.convert(paths, vin, draw, only) - loop.convert(paths, vin, conversion=only)
    assert int(moved[0]) == pytest.approx(-sign * share, abs=1)


def test_an_unknown_mode_is_refused():
    with pytest.raises(KakapoError, match="unknown mode"):
        loop.convert(unit_paths(), [0.1], conversion=loop.Conversion(mode="offset-only"))


# ---------------------------------------------------------------- packets


def test_packets_extend_along_the_end_steps_and_no_further():
    paths = loop.Paths(gates=np.array([0.2, 0.3, 1.0]), charge=np.array([3.0, 2.0, 1.0]), step=1.0, leak=0.0,
                       bucket=1.0)
    assert paths.packet(0.19) == pytest.approx(3.1) and paths.packet(1.02) == pytest.approx(1.0 - 0.02 / 0.7)
    with pytest.raises(KakapoError, match="outside"):
        paths.packet(0.2 - loop.EXTRAPOLATION - 0.001)
    with pytest.raises(KakapoError, match="outside"):
        paths.packet(1.0 + loop.EXTRAPOLATION + 0.001)


# ---------------------------------------------------------------- linearity


VIN = np.linspace(0, 1, 101)


def test_a_perfect_staircase():
    found = loop.linearity(VIN, np.floor(VIN * 10 + 0.5).astype(int))
    assert found.missing == 0 and found.inl == pytest.approx(0, abs=1e-9) and found.dnl == pytest.approx(0, abs=1e-9)
    assert found.gain == pytest.approx(10)


def test_a_missing_code_is_counted_with_its_dnl():
    codes = np.floor(VIN * 10 + 0.5).astype(int)
    codes[codes == 5] = 4
    found = loop.linearity(VIN, codes)
    assert found.missing == 1 and found.dnl == pytest.approx(-1, abs=0.05)


@pytest.mark.parametrize("vin, codes", [(VIN[::-1], np.arange(101)), (VIN, np.arange(100)),
                                        (VIN, np.zeros(101, dtype=int))])
def test_a_garbled_sweep_is_refused(vin, codes):
    with pytest.raises(KakapoError):
        loop.linearity(vin, codes)


@pytest.mark.parametrize("shift", [1, -1])
def test_offset_of_a_shifted_staircase(shift):
    ideal = loop.linearity(VIN, np.floor(VIN * 10 + 0.5).astype(int))
    moved = loop.linearity(VIN, np.floor(VIN * 10 + 0.5).astype(int) + shift)
    assert loop.offset(moved, ideal, 10) == pytest.approx(shift, abs=0.06)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_in_either_order(order):
    items = [3.0, 7.0, 5.0][::order]
    assert loop.worst(items, lambda item: item) == 7.0
    with pytest.raises(KakapoError):
        loop.worst([], lambda item: item)


def test_the_sweep_holds_both_ends_and_eight_points_a_code():
    vin = loop.sweep(SPEC.gain, SPEC.fs)
    assert vin[0] == 0 and vin[-1] == pytest.approx(0.8)
    assert (vin.size - 1) / (0.8 * SPEC.gain) >= 8


def test_draws_repeat_from_a_seed():
    sigmas = loop.Sigmas(input_offset=1e-3, comparator_offset=2e-3, packet_ratio=1e-3, step_ratio=1e-3)
    assert loop.draws(sigmas, 3, 11) == loop.draws(sigmas, 3, 11)
    assert loop.draws(sigmas, 3, 11) != loop.draws(sigmas, 3, 12)


# ---------------------------------------------------------------- predictions


def test_the_ideal_loop_predicts_equation_12():
    paths = loop.ideal_paths(STEP, SPEC.gain, SPEC.cycles, BUCKET)
    sigmas = loop.Sigmas(input_offset=0.0, comparator_offset=0.0, packet_ratio=0.0, step_ratio=0.0)
    found = loop.predict_corner("tt", paths, SPEC, sigmas, loop.Conversion(pedestal=8), 2, 11)
    # a count of 962 from the end-point line
    assert found.gain_error == pytest.approx(0, abs=0.15)
    assert found.inl < 0.3 and found.dnl > -0.3 and found.missing == 0
    assert found.offset == pytest.approx(0, abs=0.1) and found.gain_spread == pytest.approx(0, abs=1e-9)
    assert found.spare > 0


def test_a_gain_past_the_headroom_clips_the_top():
    # 8 % of gain puts a half at 520 counts of 512
    paths = loop.ideal_paths(STEP * 1.08, SPEC.gain, SPEC.cycles, BUCKET)
    paths = loop.Paths(gates=paths.gates, charge=paths.charge, step=STEP, leak=0.0, bucket=BUCKET)
    assert loop.spare(paths, np.array([0.8]), conversion=loop.Conversion(pedestal=8))[0] == 0


# ---------------------------------------------------------------- offset budget


def test_the_comparator_part_of_the_offset_budget_by_hand():
    # the comparator alone: each column moves by v_os C_BUCK / K counts, so
    # the part's sigma is that of the drawn offsets times 22 pF / 90 fC
    paths = loop.ideal_paths(STEP, SPEC.gain, SPEC.cycles, BUCKET)
    sigmas = loop.Sigmas(input_offset=0.0, comparator_offset=4e-3, packet_ratio=0.0, step_ratio=0.0)
    parts = loop.offset_parts(paths, SPEC, sigmas, loop.Conversion(pedestal=8), 12, 11)
    drawn = np.array([draw.comparator_offset for draw in loop.draws(sigmas, 12, 11)])
    hand = drawn * BUCKET / STEP
    assert parts["comparator_offset"][1] == pytest.approx(np.std(hand), rel=0.15)
    assert parts["comparator_offset"][0] == pytest.approx(np.mean(hand), abs=0.3)

    # no other source was drawn, so every other part is the nominal column's
    assert parts["none"] == pytest.approx((0.0, 0.0), abs=0.15)
    for name in ("input_offset", "packet_ratio", "step_ratio", "sink_error", "common_offset"):
        assert parts[name] == parts["none"]
    assert parts["all"] == parts["comparator_offset"]
