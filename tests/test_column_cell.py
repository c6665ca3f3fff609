# =============================================================================
# test_column_cell.py  whole column netlist and its transient check
# =============================================================================

import re

import numpy as np
import pytest

from kakapo_sizer.column import cell, loop
from kakapo_sizer.errors import KakapoError


STEP   = 90e-15
BUCKET = 22e-12
VCM    = 0.22


def paths(step=STEP, sink_charge=0.0):
    """Q(gate) = (2 - gate) K, so a cycle adds the input in K a volt."""
    return loop.Paths(gates=np.array([0.0, 2.0]), charge=np.array([2.0, 0.0]) * STEP, step=step, leak=0.0,
                      bucket=BUCKET, first=0.5 * STEP, second=1.5 * STEP, sink_charge=sink_charge)


# ---------------------------------------------------------------- netlist


def test_the_column_subcircuit_has_its_ports_and_no_multiplier():
    text = cell.top()
    assert " m=" not in text
    header = re.search(r"^\.subckt column (.*)$", text, re.M)[1].split()
    assert tuple(header) == cell.PORTS
    for block in ("ladder", "signal_packet", "reference_packet", "buckets", "comparator_main", "common_mode_comparator",
                  "sinks", "column_logic"):
        assert re.search(rf"\s{block}$", text, re.M), block
    assert re.search(r"^Xcomparator\s+bucket_left\s+bucket_right\s+strobe\s+raw\s", text, re.M)


def test_a_garbled_template_is_refused():
    with pytest.raises(KakapoError, match="column template failed"):
        cell.top("{{ missing }}")


# ---------------------------------------------------------------- stimulus


def test_the_schedule_spreads_the_pedestal_over_each_half():
    rows = cell.schedule(half=6, pedestal=2)
    assert [row[0] for row in rows] == [True] * 6 + [False] * 6
    assert [index for index, row in enumerate(rows) if row[1]] == [2, 5, 8, 11]


# ---------------------------------------------------------------- log


def test_steps_refuse_a_garbled_short_or_infinite_log():
    good = "step 0 1.79 0.01 0.224 0.219\nstep 1 0.01 1.8 0.221 0.220\n"
    decisions, fires, left, right = cell.steps(good, 2)
    assert list(decisions) == [True, False] and list(fires) == [False, True]
    assert list(left) == [0.224, 0.221] and list(right) == [0.219, 0.220]
    with pytest.raises(KakapoError, match="garbled"):
        cell.steps("step 0 1.79 0.01 0.224\n", 1)
    with pytest.raises(KakapoError, match="without numbers"):
        cell.steps("step 0 high 0.01 0.224 0.219\n", 1)
    with pytest.raises(KakapoError, match="not 0 to 2"):
        cell.steps(good, 3)
    with pytest.raises(KakapoError, match="not a finite number"):
        cell.steps("step 0 nan 0.01 0.224 0.219\n", 1)


@pytest.mark.parametrize("log", ["", "start 0.22 0.21\n", "start 0.22 x 0.22\n",
                                 "start 0.2 0.2 0.2\nstart 0.2 0.2 0.2\n", "start 0.2 inf 0.2\n"])
def test_a_missing_or_garbled_start_is_refused(log):
    with pytest.raises(KakapoError, match="start line"):
        cell.start(log)


# ---------------------------------------------------------------- comparison


def model(vin, start=0.25, sink_charge=0.0, half=4, pedestal=1):
    """A transient equal to the loop: decisions, firings and plates about VCM."""
    trace = []
    loop.convert(paths(sink_charge=sink_charge), [vin],
                 conversion=loop.Conversion(cycles=2 * half, pedestal=pedestal, start=start), trace=trace)
    decisions = np.array([step[0][0] for step in trace])
    fires = np.array([step[2][0] for step in trace])
    difference = np.array([step[1][0] for step in trace]) * STEP / BUCKET
    return [decisions, fires, VCM + difference / 2, VCM - difference / 2]


def begin(start=0.25):
    return (VCM + start * STEP / BUCKET / 2, VCM - start * STEP / BUCKET / 2, VCM)


def test_a_transient_equal_to_the_loop_passes():
    found = cell.compare(model(0.3), paths(), 0.3, begin(), half=4, pedestal=1)
    assert found["count_difference"] == 0 and found["firing_difference"] == 0
    assert found["half_differences"] == [0, 0] and found["out_of_order"] == 0
    assert found["state_difference"] == pytest.approx(0, abs=1e-6)


def moved(measured, ones, zeros):
    """The transient with the decisions of the given cycles set to 1 and to 0."""
    measured = list(measured)
    decisions = measured[0].copy()
    decisions[list(ones)] = True
    decisions[list(zeros)] = False
    measured[0] = decisions
    return measured


def test_decisions_out_of_order_within_each_half_pass_and_are_counted():
    # 0.5 K a cycle: the model decides 1 0 1 0 | 1 0 1 0 or near it, so a
    # one and a zero traded inside each half keep every count
    measured = model(0.5)
    ones = [index for index in range(8) if measured[0][index]]
    zeros = [index for index in range(8) if not measured[0][index]]
    first = (min(index for index in zeros if index < 4), min(index for index in ones if index < 4))
    second = (min(index for index in zeros if index >= 4), min(index for index in ones if index >= 4))
    found = cell.compare(moved(measured, (first[0], second[0]), (first[1], second[1])), paths(), 0.5, begin(),
                         half=4, pedestal=1)
    assert found["half_differences"] == [0, 0] and found["count_difference"] == 0
    assert found["out_of_order"] == 4
    assert found["out_of_order_cycles"] == sorted(index + 1 for index in first + second)


@pytest.mark.parametrize("extra, passes", [(1, True), (2, False)])
def test_a_half_just_inside_and_past_its_count_while_the_whole_agrees(extra, passes):
    # ones moved from the second half into the first keep the whole count
    measured = model(0.5)
    zeros = [index for index in range(4) if not measured[0][index]][:extra]
    ones = [index for index in range(4, 8) if measured[0][index]][:extra]
    assert len(zeros) == len(ones) == extra
    changed = moved(measured, zeros, ones)
    assert int(np.sum(changed[0])) == int(np.sum(measured[0]))
    if passes:
        found = cell.compare(changed, paths(), 0.5, begin(), half=4, pedestal=1)
        assert found["half_differences"] == [extra, -extra] and found["out_of_order"] == 2 * extra
    else:
        with pytest.raises(KakapoError, match=rf"\+{extra} and -{extra} in its halves"):
            cell.compare(changed, paths(), 0.5, begin(), half=4, pedestal=1)


@pytest.mark.parametrize("shift, passes", [(0.29, True), (0.31, False), (-0.29, True), (-0.31, False)])
def test_a_last_state_just_inside_and_past_its_limit(shift, passes):
    measured = model(0.3)
    measured[2] = measured[2].copy()
    measured[2][-1] += shift * STEP / BUCKET
    if passes:
        cell.compare(measured, paths(), 0.3, begin(), half=4, pedestal=1)
    else:
        with pytest.raises(KakapoError, match="loop model"):
            cell.compare(measured, paths(), 0.3, begin(), half=4, pedestal=1)


@pytest.mark.parametrize("extra, passes", [(1, True), (2, False)])
def test_firings_just_inside_and_past_their_limit(extra, passes):
    measured = model(0.3, sink_charge=3 * STEP)
    fires = measured[1].copy()
    quiet = np.flatnonzero(~fires)[:extra]
    fires[quiet] = True
    measured[1] = fires
    if passes:
        cell.compare(measured, paths(sink_charge=3 * STEP), 0.3, begin(), half=4, pedestal=1)
    else:
        with pytest.raises(KakapoError, match="loop model"):
            cell.compare(measured, paths(sink_charge=3 * STEP), 0.3, begin(), half=4, pedestal=1)


def test_a_swapped_feedback_sense_is_caught():
    # 0.1 K a cycle: 3 ones of 12 against 9 inverted
    measured = model(0.1, half=6)
    measured[0] = ~measured[0]
    with pytest.raises(KakapoError, match="loop model"):
        cell.compare(measured, paths(), 0.1, begin(), half=6, pedestal=1)


def test_a_state_that_changes_sign_at_the_half_switch_is_caught():
    # buckets wired without the exchange: the second half runs in the
    # mirrored frame, so its plates read the state with the wrong sign
    measured = model(0.3)
    left, right = measured[2].copy(), measured[3].copy()
    measured[2][4:], measured[3][4:] = right[4:], left[4:]
    with pytest.raises(KakapoError, match="loop model"):
        cell.compare(measured, paths(), 0.3, begin(), half=4, pedestal=1)


def test_a_step_twice_as_large_is_caught():
    # 0.6 K a cycle: about 9 ones of 12 against 5 with K doubled
    with pytest.raises(KakapoError, match="loop model"):
        cell.compare(model(0.6, half=6), paths(step=2 * STEP), 0.6, begin(), half=6, pedestal=1)


@pytest.mark.parametrize("log, current", [("column_supply -8.5e-06\n", 8.5e-6),
                                          ("supply = -1e-05 from=0\ncolumn_supply -1e-05\n", 1e-5)])
def test_the_supply_is_the_current_drawn_from_vdd(log, current):
    assert cell.supply(log) == pytest.approx(current)


@pytest.mark.parametrize("log", ["", "column_supply\n", "column_supply high\n", "column_supply 8.5e-06\n",
                                 "column_supply nan\n", "column_supply -1e-6\ncolumn_supply -1e-6\n"])
def test_a_missing_garbled_or_delivered_supply_is_refused(log):
    with pytest.raises(KakapoError, match="supply"):
        cell.supply(log)


# ---------------------------------------------------------------- cpu of the transient


def test_the_transient_analysis_time_is_read_once():
    assert cell.analysis_time("x\nTransient analysis time = 97.25\nstep 0\n") == pytest.approx(97.25)


@pytest.mark.parametrize("log", [
    "no time here\n",
    "Transient analysis time = 1.0\nTransient analysis time = 2.0\n",
    "Transient analysis time = slow\n",
    "Transient analysis time = 0\n",
    "Transient analysis time = nan\n",
])
def test_a_missing_or_garbled_analysis_time_is_refused(log):
    with pytest.raises(KakapoError, match="analysis time"):
        cell.analysis_time(log)
