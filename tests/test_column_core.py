# =============================================================================
# test_column_core.py  column core netlist and its transient check
# =============================================================================

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kakapo_sizer.column import core, loop
from kakapo_sizer.errors import KakapoError


ROOT  = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "tests" / "cases" / "comparator" / "sizes.toml").read_text())
STEP  = 90e-15


def unit_paths():
    """Q(gate) = (2 - gate) K on 22 pF, so a cycle adds the input in K a volt."""
    return loop.Paths(gates=np.array([0.0, 2.0]), charge=np.array([2.0, 0.0]) * STEP, step=STEP, leak=0.0,
                      bucket=22e-12)


# ---------------------------------------------------------------- netlist


def test_the_core_holds_its_buckets_and_no_multiplier():
    text = core.netlist({"packet": 2, "reference": 4, "bucket": 7}, SIZES)
    assert " m=" not in text
    assert len(re.findall(r"^XCBUCKL_\d+ ", text, re.M)) == 7 and len(re.findall(r"^XCBUCKR_\d+ ", text, re.M)) == 7
    assert re.search(r"^Xcomparator\s+bucket_left\s+bucket_right\s+strobe\s+decision\s", text, re.M)
    assert ".subckt comparator" in text and ".subckt decision_gating" in text


# ---------------------------------------------------------------- log


def test_steps_refuse_a_garbled_short_or_infinite_log():
    good = "step 0 1.79 0.004\nstep 1 0.01 -0.002\n"
    decisions, differences = core.steps(good, 2)
    assert list(decisions) == [True, False] and list(differences) == [0.004, -0.002]
    with pytest.raises(KakapoError, match="garbled"):
        core.steps("step 0 1.79\n", 1)
    with pytest.raises(KakapoError, match="without numbers"):
        core.steps("step 0 high 0.004\n", 1)
    with pytest.raises(KakapoError, match="not 0 to 2"):
        core.steps(good, 3)
    with pytest.raises(KakapoError, match="not 0 to 0"):
        core.steps("step 1 1.79 0.004\n", 1)
    with pytest.raises(KakapoError, match="not a finite number"):
        core.steps("step 0 nan 0.004\n", 1)


# ---------------------------------------------------------------- comparison


def model(vin, start=0.25, cycles=8):
    trace = []
    loop.convert(unit_paths(), [vin], conversion=loop.Conversion(cycles=cycles, mode="gain-only", start=start),
                 trace=trace)
    decisions = np.array([step[0][0] for step in trace])
    states = np.array([step[1][0] for step in trace])
    return decisions, states * STEP / 22e-12


def test_a_transient_equal_to_the_loop_passes():
    decisions, differences = model(0.3)
    found = core.compare(decisions, differences, unit_paths(), 0.3, 0.25, cycles=8)
    assert found["count_difference"] == 0 and found["state_difference"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("shift, passes", [(0.29, True), (0.31, False), (-0.29, True), (-0.31, False)])
def test_a_last_state_just_inside_and_past_its_limit(shift, passes):
    decisions, differences = model(0.3)
    differences = differences.copy()
    differences[-1] += shift * STEP / 22e-12
    if passes:
        core.compare(decisions, differences, unit_paths(), 0.3, 0.25, cycles=8)
    else:
        with pytest.raises(KakapoError, match="loop model"):
            core.compare(decisions, differences, unit_paths(), 0.3, 0.25, cycles=8)


def test_a_swapped_feedback_sense_is_caught():
    # every decision inverted: the count moves by more than one
    decisions, differences = model(0.3)
    with pytest.raises(KakapoError, match="loop model"):
        core.compare(~decisions, differences, unit_paths(), 0.3, 0.25, cycles=8)


def test_a_step_twice_as_large_is_caught():
    # the transient of a column whose K is twice the model's
    decisions, differences = model(0.3)
    doubled = loop.Paths(gates=np.array([0.0, 2.0]), charge=np.array([2.0, 0.0]) * STEP, step=STEP * 2, leak=0,
                         bucket=22e-12)
    with pytest.raises(KakapoError, match="loop model"):
        core.compare(decisions, differences, doubled, 0.3, 0.25, cycles=8)
