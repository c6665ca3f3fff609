# =============================================================================
# test_column_logic.py  local logic netlist, expectations and judging
# =============================================================================

import re
from dataclasses import replace
from pathlib import Path

import pytest

from kakapo_sizer import kit as kits
from kakapo_sizer import spice
from kakapo_sizer.column import logic
from kakapo_sizer.column.logic import Cycle
from kakapo_sizer.column.packets import SPICEINIT
from kakapo_sizer.errors import KakapoError


CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return kits.resolve("sky130A")


# ---------------------------------------------------------------- netlist


def ports(text):
    """The ports of column_logic, continuation lines joined."""
    found = re.search(r"^\.subckt column_logic (.*?)\n(?!\+)", text, re.M | re.S)
    assert found
    return found[1].replace("\n+", " ").split()


def test_the_ports_are_in_the_order_of_the_brief():
    assert ports(logic.netlist()) == (
        "phi1 phi2 phi3 phi4 slt reset pedestal raw cm_raw "
        "precharge_b transfer transfer_b reference_precharge reference_precharge_b "
        "reference_transfer reference_transfer_b first first_b second second_b drain_reset strobe "
        "to_left to_right to_dump straight cross fire fire_b select select_b decision vdd vss").split()
    assert list(logic.PORTS) == ports(logic.netlist())


def test_the_netlist_holds_kit_fets_and_its_own_cells_only():
    text = logic.netlist()
    assert " m=" not in text and " mult=" not in text
    assert set(re.findall(r"sky130_fd_pr__(\w+)", text)) == {"nfet_01v8", "pfet_01v8"}
    defined = set(re.findall(r"^\.subckt (\w+)", text, re.M))
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*.+"]
    assert elements and all(line.startswith("X") for line in elements), "no element but a subcircuit call"
    for line in elements:
        model = [word for word in line.split() if "=" not in word][-1]
        assert model.startswith("sky130_fd_pr__") or model in defined, line


def test_the_device_count_is_the_hand_count():
    # cells: inverter, driver, slow 2; nand2, nor2 4; nand3 6; aoi22 8; xor2, xnor2 12;
    # steer 10; latch 8; latch with set 10
    # phases 12 + 24, packet drivers 8, reference 24, gate of M14 48,
    # exchange 34, strobe 18, decision and steering 66, sinks 14 + 24
    assert logic.devices(logic.netlist()) == 272

    # a second pfet finger in each of the 23 drivers is a second instance
    sizes = replace(logic.Sizes(), driver_p=logic.Fet("pfet_01v8", 0.42, 0.15, 2))
    text = logic.netlist(sizes)
    assert logic.devices(text) == 272 + 23
    assert re.search(r"^XMP_2 +y +a +vdd +vdd +sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ", text, re.M)


def test_a_cell_that_is_not_defined_is_refused():
    text = logic.netlist().replace("vdd vss logic_steer\n", "vdd vss logic_nothing\n", 1)
    with pytest.raises(KakapoError, match="does not define"):
        logic.devices(text)


def test_a_broken_template_and_bad_sizes_are_refused():
    with pytest.raises(KakapoError, match="the logic template failed"):
        logic.netlist(template="{{ sizes.nothing }}")
    with pytest.raises(KakapoError, match="even count"):
        logic.netlist(replace(logic.Sizes(), phase_stages=3))
    with pytest.raises(KakapoError, match="even count"):
        logic.netlist(replace(logic.Sizes(), strobe_stages=0))
    with pytest.raises(KakapoError, match="drawn from"):
        logic.netlist(replace(logic.Sizes(), delay_p=logic.Fet("pfet_01v8_lvt", 0.42, 2.0)))


# ---------------------------------------------------------------- stimulus


def test_every_phase_edge_keeps_within_the_skew():
    phases = logic.spans(logic.STIMULUS)
    for (number, phase), (rise, fall, edge) in phases.items():
        following = (number, phase + 1) if phase < 4 else (number + 1, 1)
        if following in phases:
            assert abs(phases[following][0] - fall) <= logic.SKEW + 1e-15
        assert edge in (0.1e-9, 0.5e-9)

    # the short phases are 49.4 ns, the overlapping ones 50.3 ns
    widths = {round((fall - rise) * 1e10) for rise, fall, _ in phases.values()}
    assert widths == {494, 500, 503}


def test_the_stimulus_covers_the_cases_of_the_brief():
    after = [cycle for cycle in logic.STIMULUS if not cycle.reset]
    decisions = {(cycle.slt, cycle.raw if cycle.slt else 1 - cycle.raw, cycle.pedestal) for cycle in after}
    assert len(decisions) == 8
    assert sum(cycle.cm_raw for cycle in after) >= 3
    assert any(cycle.reset and cycle.cm_raw and cycle.running for cycle in logic.STIMULUS)
    assert not logic.STIMULUS[0].running

    # slt falls once, at a phi1 edge, and rises once, in reset
    slt = logic.changes(logic.STIMULUS, "slt")
    assert [value for _, value, _ in slt] == [0, 1, 0]
    phases = logic.spans(logic.STIMULUS)
    assert slt[2][0] == pytest.approx(phases[(6, 1)][0] + logic.SKEW)

    # raw moves 10 ns into the cycle
    assert all(round(time * 1e9, 6) % 200 == 10 for time, _, _ in logic.changes(logic.STIMULUS, "raw")[1:])


def test_a_phase_source_steps_at_its_edges():
    line = logic.phase_source((Cycle(1, 0, 1, 1, running=False), Cycle(1, 0, 1, 1, skew="short2", edge=0.1e-9)), 2)
    assert line.startswith("Vphi2 phi2 0 pwl(0.0000n 0 250.2500n 0 250.3500n 1.8 299.6500n 1.8 299.7500n 0")


def test_an_unknown_skew_and_a_running_first_cycle_are_refused():
    with pytest.raises(KakapoError, match="skew"):
        logic.spans((Cycle(1, 0, 1, 1, running=False), Cycle(1, 0, 1, 1, skew="short1")))
    with pytest.raises(KakapoError, match="first cycle must hold the phases low"):
        logic.spans((Cycle(1, 0, 1, 1, skew="overlap"),))


# ---------------------------------------------------------------- expectations


STEERING = [
    # slt, raw, pedestal: decision, PHI2, PHI4, written from the brief
    (1, 1, 0, 1, "to_left", "to_right"),
    (1, 0, 0, 0, "to_dump", "to_dump"),
    (1, 0, 1, 0, "to_right", "to_left"),
    (1, 1, 1, 1, "to_dump", "to_dump"),
    (0, 0, 0, 1, "to_right", "to_left"),
    (0, 1, 0, 0, "to_dump", "to_dump"),
    (0, 1, 1, 0, "to_left", "to_right"),
    (0, 0, 1, 1, "to_dump", "to_dump"),
]


@pytest.mark.parametrize("slt, raw, pedestal, decision, second, fourth", STEERING)
def test_the_steering_by_hand(slt, raw, pedestal, decision, second, fourth):
    values = logic.expected((Cycle(slt, pedestal, raw, 0),))
    assert values["decision"][:4] == [None, decision, decision, decision]
    for index, name in ((1, second), (3, fourth)):
        assert [line for line in ("to_left", "to_right", "to_dump") if values[line][index]] == [name]
    for index in (0, 2):
        assert not any(values[line][index] for line in ("to_left", "to_right", "to_dump"))


def test_select_is_unknown_until_a_reset():
    values = logic.expected((Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 1, reset=1), Cycle(1, 0, 1, 1)))
    assert values["select"][:12] == [None] * 4 + [1] * 7 + [0]
    assert values["select_b"][:4] == [None] * 4


def test_a_gap_that_hands_over_nothing_is_refused():
    bad = corner()
    bad.gaps["drain_reset/to_left"] = [(2e-9, 10)] * 3
    with pytest.raises(KakapoError, match="does not hand over"):
        logic.agreement(bad)


def test_fire_and_select_by_hand():
    cycles = (Cycle(1, 0, 1, 1, reset=1), Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 0), Cycle(1, 0, 1, 1),
              Cycle(1, 0, 1, 1, reset=1))
    values = logic.expected(cycles)

    # no firing in reset, select high; it toggles in PHI4 after each firing
    assert values["fire"][:20] == [0, 0, 0, 0,  0, 0, 1, 0,  0, 0, 0, 0,  0, 0, 1, 0,  0, 0, 0, 0]
    assert values["select"][:20] == [1, 1, 1, 1,  1, 1, 1, 0,  0, 0, 0, 0,  0, 0, 0, 1,  1, 1, 1, 1]
    assert values["select_b"][7] == 1 and values["fire_b"][6] == 0


def test_the_taps_are_unknown_until_the_phases_run_and_never_meet():
    values = logic.expected(logic.STIMULUS)
    assert values["first"][:4] == [None] * 4 and values["second_b"][:4] == [None] * 4
    assert values["first"][4:12] == [1, 1, 0, 0, 1, 1, 0, 0]
    assert values["second"][4:12] == [0, 0, 1, 1, 0, 0, 1, 1]
    for index in range(len(values["first"])):
        assert not (values["first"][index] and values["second"][index])
        assert not (values["straight"][index] and values["cross"][index])


def test_every_line_of_a_switch_is_on_together():
    values = logic.expected(logic.STIMULUS)
    for switch, lines in logic.SWITCHES.items():
        states = {tuple(None if value is None else (1 - value if line in logic.PFET_GATES else value)
                        for value in values[line]) for line in lines}
        assert len(states) == 1, switch
        assert states == {tuple(logic.switch_state(values, switch))}


def test_the_plan_measures_every_edge_and_keeps_the_windows_apart():
    edges, steadies = logic.plan(logic.STIMULUS)
    assert len({(edge.line, edge.index) for edge in edges}) == len(edges)

    # every steady window stays clear of every edge window of its line
    for steady in steadies:
        assert steady.end - steady.begin >= 1e-9
        for edge in edges:
            if edge.line == steady.line:
                assert steady.end <= logic.start(edge.index) - logic.BEFORE + 1e-15 or \
                    steady.begin >= logic.start(edge.index) + logic.AFTER - 1e-15

    # on turns on at the first crossing, off at the last
    turning = {edge.line: edge for edge in edges if edge.index == 10}
    assert turning["transfer"].which == "1" and turning["transfer_b"].which == "1"
    assert turning["precharge_b"].which == "last"


# ---------------------------------------------------------------- hand figures


CHAIN = {"phase": (1.5e-9, 2.5e-9), "exchange": (1.6e-9, 2.6e-9), "strobe": (4e-9, 5e-9)}


def test_hand_gaps_and_lengths():
    cycles = logic.STIMULUS

    # cycle 2 has a short PHI3: it rises 0.3 ns after PHI2 falls and falls 0.3 ns early
    assert logic.hand_delay(cycles, CHAIN, "transfer", 10) == pytest.approx(2.5e-9 + 0.3e-9)
    assert logic.hand_length(cycles, CHAIN, 10) == pytest.approx(49.4e-9 - 2.5e-9)

    # cycle 3 overlaps its phases by 0.3 ns, which PHI3 loses and PHI4 does not
    assert logic.hand_delay(cycles, CHAIN, "transfer", 14) == pytest.approx(2.5e-9 - 0.3e-9)
    assert logic.hand_delay(cycles, CHAIN, "reference_transfer", 15) == pytest.approx(1.5e-9)
    assert logic.hand_length(cycles, CHAIN, 15) == pytest.approx(50e-9 - 1.5e-9)

    # the exchange makes straight after slt rises, cross after it falls
    assert logic.hand_delay(cycles, CHAIN, "straight", 4) == pytest.approx(1.6e-9)
    assert logic.hand_delay(cycles, CHAIN, "cross", 24) == pytest.approx(2.6e-9)
    assert logic.hand_delay(cycles, CHAIN, "strobe", 24) == pytest.approx(5e-9)


def test_load_rises_by_hand():
    # one counted cycle with decision 1 and a firing: 22 outputs rise, listed in the module's order
    # precharge_b, transfer, transfer_b 3; reference pairs 8; taps 4; drain reset, strobe 2;
    # to_left, to_right 2; fire, fire_b 2; select_b 1
    cycles = (Cycle(1, 0, 1, 1, reset=1), Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 1))
    assert logic.load_rises(cycles, (2, 3)) == 22
    assert logic.load_charge(cycles, (2, 3)) == pytest.approx(22 * 50e-15 * 1.8)

    # slt falls with raw held low: the phase outputs 17, to_right and to_left 2, cross 1,
    # and the decision once, when slt falls in PHI1
    cycles = (Cycle(1, 0, 1, 0), Cycle(1, 0, 1, 0), Cycle(1, 0, 0, 0), Cycle(0, 0, 0, 0))
    assert logic.load_rises(cycles, (3, 4)) == 17 + 2 + 1 + 1


# ---------------------------------------------------------------- gaps from crossings


def ideal(on_delay=2e-9, off_delay=0.5e-9, cycles=logic.STIMULUS):
    """Crossings of every planned edge: on after on_delay, off after off_delay, the same at every level."""
    edges, _ = logic.plan(cycles)
    found = {}
    for edge in edges:
        delay = on_delay if edge.turns_on or edge.line in logic.EVENTS else off_delay
        found[(edge.line, edge.index)] = (logic.start(edge.index) + delay,) * len(logic.LEVELS)
    return found


def test_a_gap_is_the_make_less_the_break():
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    gaps = logic.pair_gaps(found, values, ("precharge", "transfer"), 1)
    assert gaps and all(gap == pytest.approx(1.5e-9) for gap, _ in gaps)

    # the transfer pfet gate turning on late does not help; the pfet of precharge off late does hurt
    found[("transfer_b", 10)] = (logic.start(10) + 3e-9,) * 3
    found[("precharge_b", 30)] = (logic.start(30) + 1.2e-9,) * 3
    gaps = dict((index, gap) for gap, index in logic.pair_gaps(found, values, ("precharge", "transfer"), 1))
    assert gaps[10] == pytest.approx(1.5e-9)
    assert gaps[30] == pytest.approx(0.8e-9)

    # either order of the pair gives the same gaps
    assert sorted(logic.pair_gaps(found, values, ("transfer", "precharge"), 1)) == sorted(
        logic.pair_gaps(found, values, ("precharge", "transfer"), 1))


def test_an_overlap_is_a_negative_gap():
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    found[("drain_reset", 9)] = (logic.start(9) + 2.5e-9,) * 3
    assert logic.least(logic.pair_gaps(found, values, ("drain_reset", "to_left"), 1)) == \
        (pytest.approx(-0.5e-9), 9)


def test_a_length_is_while_every_line_is_on():
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    found[("transfer_b", 10)] = (logic.start(10) + 3e-9,) * 3
    lengths = dict((index, length) for length, index in logic.lengths(found, values, "transfer", 1))
    assert lengths[10] == pytest.approx(50e-9 + 0.5e-9 - 3e-9)
    assert lengths[14] == pytest.approx(50e-9 + 0.5e-9 - 2e-9)


def test_select_and_strobe_from_crossings():
    values = logic.expected(logic.STIMULUS)
    found = ideal(on_delay=2e-9, off_delay=0.5e-9)
    assert all(gap == pytest.approx(1.5e-9) for gap, _ in logic.select_gaps(found, values, 1))
    assert [index for _, index in logic.select_gaps(found, values, 1)] == [11, 15, 23, 31, 35]

    # the strobe waits for the exchange in the cycles where slt changes
    found[("strobe", 24)] = (logic.start(24) + 5e-9,) * 3
    margins = dict((index, margin) for margin, index in logic.strobe_margins(found, values, 1))
    assert margins == {4: pytest.approx(0.0), 24: pytest.approx(3e-9)}


@pytest.mark.xfail(strict=True, reason="lengths count from the first crossing of the turn-on")
def test_a_glitch_just_after_turning_on_shortens_the_length():
    values = logic.expected(logic.STIMULUS)
    found = ideal()

    # transfer crosses on at 2 ns, drops back and crosses on again at 8 ns
    levels = len(logic.LEVELS)
    found[("transfer", 10)] = (logic.start(10) + 2e-9,) * levels + (logic.start(10) + 8e-9,) * levels
    lengths = dict((index, length) for length, index in logic.lengths(found, values, "transfer", 1))
    assert lengths[10] == pytest.approx(50e-9 + 0.5e-9 - 8e-9)


def reset_after_firing(cycles):
    """Flat phases where reset forces select high while it was low after a firing."""
    values = logic.expected(cycles)
    return [4 * number for number, cycle in enumerate(cycles) if cycle.reset and number
            and values["select"][4 * number - 1] == 0 and values["fire"][4 * number - 2] == 1]


@pytest.mark.xfail(strict=True, reason="a select change forced by reset is measured but not judged")
def test_a_select_change_forced_by_reset_is_judged():
    forced = reset_after_firing(logic.STIMULUS)
    assert forced
    index = forced[0]

    # fire falls as PHI4 starts; select moves 0.999 ns later, just past the limit
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    falls = found[("fire", index - 1)][1]
    found[("select", index)] = (falls + 0.999e-9,) * len(found[("select", index)])
    found[("select_b", index)] = (falls + 1.2e-9,) * len(found[("select_b", index)])
    gaps = dict((where, gap) for gap, where in logic.select_gaps(found, values, 1))
    assert gaps[index] == pytest.approx(0.999e-9)
    assert logic.least(logic.select_gaps(found, values, 1)) == (pytest.approx(0.999e-9), index)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_least_gap_is_picked_in_either_order(order):
    candidates = [(2e-9, 5), (1e-9, 9), (3e-9, 2)]
    assert logic.least([candidates[index] for index in order]) == (1e-9, 9)


def test_nothing_to_pick_is_refused():
    with pytest.raises(KakapoError, match="no gap"):
        logic.least([])
    with pytest.raises(KakapoError, match="no corner"):
        logic.worst([])
    with pytest.raises(KakapoError, match="no candidate"):
        logic.best([])


# ---------------------------------------------------------------- printed lines


def case(name):
    return (CASES / name).read_text()


def test_the_printed_lines_of_a_tt_run_are_read():
    found = logic.corner_figures("tt", 27.0, logic.STIMULUS, case("logic_good.txt"))
    assert found.wrong == []
    assert all(row["wrong"] == [] for row in found.truth)
    assert [row["phi2"] for row in found.truth] == ["none", "to_left", "to_left", "to_dump", "to_right",
                                                    "to_dump", "to_right", "to_left", "to_dump", "to_dump"]
    assert 0 < found.replica["phase"][0] < found.replica["phase"][1] < 5e-9
    assert found.charge > found.loads > 0


def test_a_missing_line_is_refused():
    with pytest.raises(KakapoError, match="printed edges"):
        logic.corner_figures("tt", 27.0, logic.STIMULUS, case("logic_missing.txt"))


def test_a_garbled_number_is_refused():
    with pytest.raises(KakapoError, match="without numbers"):
        logic.corner_figures("tt", 27.0, logic.STIMULUS, case("logic_garbled.txt"))


@pytest.mark.parametrize("old, new, message", [
    (r"^steady 3 \S+", "steady 3 nan", "not a finite number"),
    (r"^edge 7 \S+", "edge 7 inf", "not a finite number"),
    (r"^supply 0 ", "supply 0 1e-12 ", "garbled"),
    (r"^delay 0 ", "delay 0 -", "not inside one phase"),
    (r"^delay 2 ", "delay 3 ", "delays"),
    (r"^steady 5 .*\n", "", "printed steadys"),
])
def test_other_bad_lines_are_refused(old, new, message):
    text = case("logic_good.txt")
    changed = re.sub(old, new, text, count=1, flags=re.M)
    assert changed != text
    with pytest.raises(KakapoError, match=message):
        logic.corner_figures("tt", 27.0, logic.STIMULUS, changed)


def test_a_steady_window_off_its_value_is_counted():
    text = case("logic_good.txt")
    _, steadies = logic.plan(logic.STIMULUS)
    number = next(index for index, steady in enumerate(steadies) if steady.line == "to_left" and steady.value == 1)
    line = next(line for line in text.splitlines() if line.startswith(f"steady {number} "))
    found = logic.corner_figures("tt", 27.0, logic.STIMULUS, text.replace(line, f"steady {number} 1.49"))
    assert [row[0] for row in found.wrong] == ["to_left"]
    assert [row["cycle"] for row in found.truth if row["wrong"]] == \
        sorted({steadies[number].first // 4, steadies[number].last // 4})


# ---------------------------------------------------------------- limits


# an edge of STIMULUS where each pair hands over
HANDOVER = {"precharge/transfer": 10, "reference_precharge/reference_transfer": 10, "first/second": 10,
            "drain_reset/to_left": 9, "drain_reset/to_right": 12, "drain_reset/to_dump": 13, "straight/cross": 4}


def corner(name="tt", gap=2e-9, length=46e-9, select=2e-9, strobe=3e-9, wrong=(), charge=2.4e-12, loads=1.9e-12):
    result = logic.Corner(name, 27.0)
    result.gaps = {logic.pair_name(pair): [(gap, HANDOVER[logic.pair_name(pair)])] * 3 for pair in logic.PAIRS}
    result.lengths = {switch: [(length, 10)] * 3 for switch in logic.LENGTHS}
    result.select = [(select, 11)] * 3
    result.strobe = [(strobe, 4)] * 3
    result.wrong = list(wrong)
    result.charge, result.loads = charge, loads
    result.replica = dict(CHAIN)
    return result


def missed(corners):
    return [name for name, _, _, met in logic.limits(corners) if not met]


@pytest.mark.parametrize("change, inside, outside, figure", [
    ("gap", 1.001e-9, 0.999e-9, "gap precharge/transfer, s"),
    ("select", 1.001e-9, 0.999e-9, "gap fire/select change, s"),
    ("strobe", 1.001e-9, 0.999e-9, "strobe after straight or cross, s"),
    ("length", 45.001e-9, 44.999e-9, "length transfer, s"),
    ("wrong", (), [("to_left", 5, 5, 1, 1.2)], "steady windows off their value"),
])
def test_each_limit_is_met_just_inside_and_missed_just_past(change, inside, outside, figure):
    assert missed([corner("tt"), corner("ss_hot", **{change: inside})]) == []
    assert figure in missed([corner("tt"), corner("ss_hot", **{change: outside})])

    # the worst corner decides, whichever comes first
    assert figure in missed([corner("ss_hot", **{change: outside}), corner("tt")])


def test_a_gap_just_past_misses_only_its_pair():
    bad = corner("ff_cold")
    bad.gaps["first/second"] = [(0.999e-9, 6)] * 3
    assert missed([corner(), bad]) == ["gap first/second, s"]


@pytest.mark.parametrize("charge, met", [(1.9e-12, True), (1.899e-12, False), (2.849e-12, True), (2.851e-12, False)])
def test_the_supply_charge_against_the_loads_just_inside_and_past(charge, met):
    rows = logic.agreement(corner(charge=charge))
    assert rows[0][0].startswith("supply charge") and rows[0][3] is met


@pytest.mark.parametrize("ratio, met", [(1.0, True), (1.49, True), (1.51, False), (0.76, True), (0.74, False)])
def test_a_gap_against_the_chain_just_inside_and_past(ratio, met):
    # index 10 is the short PHI3 of cycle 2: the chain's 2.5 ns plus the 0.3 ns gap of the phases
    rows = logic.agreement(corner(gap=2.8e-9 * ratio))
    assert [row[3] for row in rows if row[0].startswith("gap precharge/transfer")] == [met]


def test_a_sense_swapped_onto_the_shorter_edge_misses_the_chain():
    rows = logic.agreement(corner(gap=1.5e-9 + 0.3e-9))
    assert [row[3] for row in rows if row[0].startswith("gap precharge/transfer")] == [False]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_corner_is_the_least_margin_in_either_order(order):
    corners = [corner("tt", gap=2e-9), corner("ff_cold", gap=1.4e-9)]
    assert logic.worst([corners[index] for index in order]).corner == "ff_cold"
    assert logic.margin(corners[1]) == pytest.approx(0.4e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_best_candidate_draws_least_in_either_order(order):
    frugal = (logic.Sizes(), [corner("tt", charge=2.3e-12), corner("ss_hot", length=45.6e-9)])
    thirsty = (replace(logic.Sizes(), phase_stages=4), [corner("tt", charge=2.5e-12), corner("ff_cold")])
    tight = (replace(logic.Sizes(), exchange_stages=4), [corner("tt", charge=2.2e-12), corner("ff_cold", gap=1.4e-9)])
    candidates = [(frugal, thirsty, tight)[index] for index in order]
    assert logic.best(candidates) is frugal


def test_no_candidate_with_the_margin_is_refused():
    # the margin of 0.5 ns counts beyond the 0.07 ns edge error of the step control
    inside = (logic.Sizes(), [corner("tt"), corner("ss_hot", length=45.571e-9)])
    assert logic.best([inside]) is inside
    tight = (logic.Sizes(), [corner("tt"), corner("ss_hot", length=45.569e-9)])
    with pytest.raises(KakapoError, match="no candidate keeps"):
        logic.best([tight])


def test_a_wrong_kit_is_refused(tmp_path):
    with pytest.raises(KakapoError, match="not a sky130 process kit"):
        logic.main(tmp_path, "nokit")
    assert not (tmp_path / "logic.json").exists()


# ---------------------------------------------------------------- ngspice


def test_one_cycle_at_tt_holds_its_values_and_hands_over_apart(kit, tmp_path):
    cycles = (Cycle(1, 0, 1, 1, reset=1, running=False), Cycle(1, 0, 1, 1, skew="overlap", edge=0.5e-9))
    log = spice.run(logic.deck(kit, "tt", 27.0, cycles=cycles, counted=(1, 2)), tmp_path, "logic_short",
                    files={".spiceinit": SPICEINIT, "logic.spice": logic.netlist()})
    edges, steadies = logic.plan(cycles)
    found = logic.crossings(log, edges)
    assert [steady.line for steady, extreme in zip(steadies, logic.extremes(log, steadies))
            if not logic.held(steady, extreme)] == []

    values = logic.expected(cycles)
    for pair in (("precharge", "transfer"), ("reference_precharge", "reference_transfer"), ("first", "second"),
                 ("drain_reset", "to_left"), ("drain_reset", "to_right")):
        assert logic.least(logic.pair_gaps(found, values, pair, logic.GAUGE))[0] > logic.GAP_LIMIT, pair
    assert logic.least(logic.lengths(found, values, "transfer", logic.GAUGE))[0] > logic.LENGTH_LIMIT

    # hand: PHI3 waits for the chain after odd rises, less the 0.3 ns the phases overlap
    chains = logic.replicas(log)
    gap, index = logic.least(logic.pair_gaps(found, values, ("precharge", "transfer"), logic.GAUGE))
    assert index == 6
    low, high = logic.DELAY_AGREEMENT
    assert low <= gap / (chains["phase"][1] - 0.3e-9) <= high

    # the 22 rises of a cycle less first and second_b, unknown before it, and
    # reference_transfer_b, high through the held cycle; the cells add to their C V
    assert logic.load_rises(cycles, (1, 2)) == 19
    assert 1.0 < logic.supply(log) / (19 * 50e-15 * 1.8) < 1.5
