# =============================================================================
# test_column_sinks.py  sinks netlist, bench rows and choices
# =============================================================================

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from kakapo_sizer import kit as kits
from kakapo_sizer.column import sinks
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.lut import pelgrom


ROOT = Path(__file__).resolve().parents[1]
LUT = ROOT / "build" / "lut"


@pytest.fixture(scope="module")
def kit():
    return kits.resolve("sky130A")


# ---------------------------------------------------------------- netlist


def test_netlist_holds_kit_devices_only_one_instance_a_finger():
    text = sinks.netlist()
    assert " m=" not in text and " mult=" not in text
    assert re.search(r"^\.subckt sinks fire fire_b select select_b bucket_left bucket_right vdd vss$", text, re.M)
    devices = set(re.findall(r"sky130_fd_pr__(\w+)", text))
    assert devices <= sinks.DEVICES
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*.+"]
    assert elements and all(line.startswith("X") for line in elements), "no element but a kit subcircuit"
    for tag in "AB":
        assert len(re.findall(rf"^XM1{tag}_\d+ ", text, re.M)) == 48
        assert len(re.findall(rf"^XM2L{tag}_\d+ +bucket_left ", text, re.M)) == 4
        assert len(re.findall(rf"^XM2R{tag}_\d+ +bucket_right ", text, re.M)) == 4

    # one replica, shared by both sinks
    assert len(re.findall(r"^XM1REP ", text, re.M)) == 1
    assert len(re.findall(r"^XM1[AB]_\d+ +source_[ab] +bias ", text, re.M)) == 96

    # a finger's drain and source are 0.29 um of diffusion long
    assert re.search(r"^XM1A_1 .* w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58$", text, re.M)


def test_the_sinks_take_the_buckets_in_turn():
    text = sinks.netlist()

    # with select high, A drives its left cascode and B its right one
    assert re.search(r"^XMSLA +boost_a +select +left_gate_a ", text, re.M)
    assert re.search(r"^XMSRB +boost_b +select +right_gate_b ", text, re.M)
    assert re.search(r"^XMSLB +boost_b +select_b +left_gate_b ", text, re.M)
    assert re.search(r"^XMDLA +left_gate_a +select_b +vss ", text, re.M)


def test_a_broken_template_is_refused():
    with pytest.raises(KakapoError, match="the sinks template failed"):
        sinks.netlist(template="{{ sizes.nothing }}")


# ---------------------------------------------------------------- controls


def test_select_changes_only_while_fire_is_low():
    fire = sinks.firings()
    select = sinks.selections()
    edges = [edge for span in select for edge in span if edge > 0]
    assert edges
    for edge in edges:
        assert all(not (start - sinks.EDGE <= edge <= end + sinks.EDGE) for start, end in fire)

    # A takes the left bucket in cycles 0 and 2, B in cycle 1
    inside = lambda time: any(start <= time <= end for start, end in select)
    assert [inside((start + end) / 2) for start, end in fire] == [True, False, True]
    assert fire[0][1] - fire[0][0] == pytest.approx(45e-9)


def test_a_select_wave_that_starts_high_starts_high():
    line = sinks.pwl("Vselectwave", "select_wave", sinks.selections())
    assert line.startswith("Vselectwave select_wave 0 pwl(0.000n 1.8 ")


# ---------------------------------------------------------------- rows

BENCH = [sinks.Run("level", 0.22, 0.22), sinks.Run("slope", 0.18, 0.22)]


def log(*changes):
    lines = ["dc 1.5E-07 7.2E-06 2.7E-08 20.6 1.99"]
    for run in BENCH:
        for cycle in sinks.COUNTED:
            lines.append(f"row {run.kind} {run.left:g} {run.right:g} {cycle} 3.16E-13 3.17E-13 2.42E-13")
    text = "\n".join(lines) + "\n"
    for old, new in changes:
        text = text.replace(old, new, 1)
    return text


def test_rows_of_a_whole_log_are_read():
    found = sinks.rows(log(), BENCH)
    assert len(found) == 4
    assert found[("slope", 0.18, 0.22, 2)] == pytest.approx((3.16e-13, 3.17e-13, 2.42e-13))
    assert sinks.dc_row(log()) == pytest.approx((1.5e-7, 7.2e-6, 2.7e-8, 20.6, 1.99))


@pytest.mark.parametrize("changes, message", [
    ((("row slope 0.18 0.22 1 3.16E-13 3.17E-13 2.42E-13", "row slope 0.18 0.22 1 3.16E-13 3.17E-13"),), "garbled"),
    ((("row slope 0.18 0.22 1 3.16E-13 3.17E-13 2.42E-13\n", ""),), "printed 3 rows, not 4"),
    ((("row level 0.22 0.22 2 3.16E-13", "row level 0.22 0.22 2 nan"),), "not a finite number"),
    ((("row level 0.22 0.22 2 3.16E-13", "row level 0.22 0.22 2 inf"),), "not a finite number"),
    ((("row level 0.22 0.22 2 3.16E-13", "row level 0.22 0.22 2 3.1x6E-13"),), "without numbers"),
    ((("row slope 0.18 0.22 2", "row slope 0.18 0.22 1"),), "twice"),
])
def test_a_bad_row_is_refused(changes, message):
    with pytest.raises(KakapoError, match=message):
        sinks.rows(log(*changes), BENCH)


@pytest.mark.parametrize("changes, message", [
    ((("dc 1.5E-07 7.2E-06 2.7E-08 20.6 1.99\n", ""),), "0 dc rows"),
    ((("dc 1.5E-07 7.2E-06 2.7E-08 20.6 1.99", "dc 1.5E-07 7.2E-06 2.7E-08 20.6"),), "garbled"),
    ((("dc 1.5E-07", "dc nan"),), "not a finite number"),
])
def test_a_bad_dc_row_is_refused(changes, message):
    with pytest.raises(KakapoError, match=message):
        sinks.dc_row(log(*changes))


# ---------------------------------------------------------------- figures


def corner(name="tt", slope=0.0, output=20e-9, exchange=0.0, static=0.15e-6, booster=200e-15, charge=320e-15):
    return sinks.Corner(name, 27.0, {0.22: charge}, slope, 0.0, exchange, booster, static, 7.2e-6, output, 20.0, 2.0)


def test_figures_of_the_rows_by_hand():
    bench = [sinks.Run("level", 0.22, 0.22), sinks.Run("slope", 0.18, 0.22),
             sinks.Run("exchange", 0.14, 0.30), sinks.Run("held", 0.14, 0.30)]
    found = {("level", 0.22, 0.22, 1):    (301e-15, 303e-15, 250e-15),
             ("level", 0.22, 0.22, 2):    (304e-15, 302e-15, 250e-15),
             ("slope", 0.18, 0.22, 1):    (300e-15, 300.2e-15, 250e-15),
             ("slope", 0.18, 0.22, 2):    (300e-15, 300.1e-15, 250e-15),
             ("exchange", 0.14, 0.30, 1): (300e-15, 300.5e-15, 250e-15),
             ("exchange", 0.14, 0.30, 2): (300e-15, 300.5e-15, 250e-15),
             ("held", 0.14, 0.30, 1):     (300e-15, 300.1e-15, 250e-15),
             ("held", 0.14, 0.30, 2):     (300e-15, 300.1e-15, 250e-15)}
    result = sinks.corner_figures("tt", 27.0, found, (0.15e-6, 7e-6, 20e-9, 20.0, 2.0))
    assert result.charge[0.22] == pytest.approx(302.5e-15)

    # A takes the right bucket in cycle 1 and the left in cycle 2: 2 fC more both times
    assert result.pair == pytest.approx(2e-15)
    assert result.slope == pytest.approx(0.15e-15 / 0.04)
    assert result.conductance == pytest.approx(0.15e-15 / 0.04 / 45e-9)
    assert result.exchange == pytest.approx(0.2e-15)
    assert result.node == pytest.approx(0.2e-15 / 0.16)
    assert result.booster == pytest.approx(250e-15 - 0.15e-6 * 200e-9)
    assert result.rate == pytest.approx(216.9 / 302.5)
    assert result.current(1.0) == pytest.approx(0.15e-6 + 220e-15 / 200e-9)


def test_hand_charge_is_fingers_times_replica_times_pulse():
    assert sinks.hand_charge(sinks.Sizes(), 0.15e-6) == pytest.approx(48 * 0.15e-6 * 45e-9)


# ---------------------------------------------------------------- choices


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_worst_corner_is_the_largest_in_either_order(order):
    corners = [corner("tt", slope=1e-15), corner("ss", slope=-4e-15), corner("ff", slope=3e-15)]
    assert sinks.worst([corners[index] for index in order]).corner == "ss"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_best_candidate_has_the_smallest_worst_corner_in_either_order(order):
    small = (sinks.Sizes(), [corner("tt", slope=1e-15), corner("ss", slope=-2e-15)])
    large = (replace(sinks.Sizes(), kick=sinks.Mim(2.0)), [corner("tt", slope=0.1e-15), corner("ff", slope=3e-15)])
    candidates = [(small, large)[index] for index in order]
    assert sinks.best(candidates) is small


def test_no_candidate_and_no_corner_are_refused():
    with pytest.raises(KakapoError, match="no candidate"):
        sinks.best([])
    with pytest.raises(KakapoError, match="no corner"):
        sinks.worst([])


def missed(corners):
    return [name.split(",")[0] for name, _, _, passed in sinks.limits(corners) if not passed]


# what the rate of the inflow draws for 100 fC of booster a firing on 320 fC firings
DRAWN = 100e-15 / 200e-9 * 216.9 / 320


@pytest.mark.parametrize("figure, inside, outside", [
    ("output conductance while on", {"output": 39.9e-9}, {"output": 40.1e-9}),
    ("output conductance while on", {"output": -39.9e-9}, {"output": -40.1e-9}),
    ("equivalent conductance dQ/dV / pulse", {"slope": 39.9e-9 * 45e-9}, {"slope": 40.1e-9 * 45e-9}),
    ("equivalent conductance dQ/dV / pulse", {"slope": -39.9e-9 * 45e-9}, {"slope": -40.1e-9 * 45e-9}),
    ("exchange node", {"exchange": 0.99e-15 * 0.16}, {"exchange": 1.01e-15 * 0.16}),
    ("mean supply current", {"static": 0.99e-6 - DRAWN}, {"static": 1.01e-6 - DRAWN}),
])
def test_each_limit_is_met_just_inside_and_missed_just_past(figure, inside, outside):
    assert missed([corner("tt", booster=100e-15), corner("ss", booster=100e-15, **inside)]) == []
    assert missed([corner("tt", booster=100e-15), corner("ss", booster=100e-15, **outside)]) == [figure]

    # the worst corner decides, whichever comes first
    assert missed([corner("ss", booster=100e-15, **outside), corner("tt", booster=100e-15)]) == [figure]


def test_pair_sigma_by_hand(tmp_path):
    coefficients = pelgrom.Coefficients("nfet_01v8", 0.006, 0.0, 0.0)
    booster = pelgrom.Coefficients("pfet_01v8", 0.008, 0.0, 0.0)

    # 48 um2 of main device: 0.006 / sqrt(48) V at gm/ID 20, on 320 fC
    main = 20.0 * 0.006 / math.sqrt(48) * 320e-15
    assert sinks.pair_sigma(coefficients, sinks.Sizes(), corner()) == pytest.approx(main, rel=1e-9)

    # the booster pair of 4 um2 moves the main current by gds/ID 2 of its offset
    pair = 2.0 * 0.008 / math.sqrt(4) * 320e-15
    assert sinks.pair_sigma(coefficients, sinks.Sizes(), corner(), booster) == pytest.approx(math.hypot(main, pair))


def test_the_lut_coefficients_load():
    coefficients = pelgrom.load(LUT, "sky130A", "nfet_01v8")
    assert 0 < coefficients.sigma_vt(48, 1) < 5e-3


def test_a_wrong_kit_and_a_missing_lut_are_refused(tmp_path):
    with pytest.raises(KakapoError, match="not a sky130 process kit"):
        sinks.main(LUT, tmp_path, "nokit")
    with pytest.raises(KakapoError, match="build them with kakapo-sizer lut"):
        sinks.main(tmp_path / "nolut", tmp_path, "sky130A")
    assert not (tmp_path / "sinks.json").exists()


# ---------------------------------------------------------------- ngspice


def test_a_firing_at_tt_removes_fingers_times_replica_current_for_45_ns(kit, tmp_path):
    found = sinks.measure(kit, "tt", 27.0, tmp_path, bench=[sinks.Run("level", sinks.VCM, sinks.VCM)])

    # hand: each of the 48 main fingers carries the replica's current, the static supply current
    hand = 48 * found.static * 45e-9
    assert 0.1e-6 < found.static < 0.3e-6
    assert found.charge[sinks.VCM] > 0
    assert found.charge[sinks.VCM] == pytest.approx(hand, rel=sinks.HAND_AGREEMENT)
    assert found.on == pytest.approx(48 * found.static, rel=0.1)

    # the two sinks are drawn alike, so nominally they remove the same charge
    assert abs(found.pair) < 1e-3 * found.charge[sinks.VCM]
