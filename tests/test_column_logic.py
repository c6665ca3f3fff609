# =============================================================================
# test_column_logic.py  local logic netlist, expectations and judging
# =============================================================================

import re
from dataclasses import replace
from pathlib import Path

import pytest
from click.testing import CliRunner

from kakapo_sizer import kit as kits
from kakapo_sizer import spice
from kakapo_sizer.cli import main
from kakapo_sizer.column import logic
from kakapo_sizer.column.logic import Cycle, Load
from kakapo_sizer.column.packets import SPICEINIT
from kakapo_sizer.errors import KakapoError


CASES  = Path(__file__).resolve().parent / "cases"
ROOT   = Path(__file__).resolve().parent.parent
LUT    = ROOT / "build" / "lut"
COLUMN = CASES / "logic_column.spice"


@pytest.fixture(scope="module")
def kit():
    return kits.resolve("sky130A")


def column_loads():
    return logic.read_loads(COLUMN)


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
        "reference_transfer reference_transfer_b first_coarse first_coarse_b first first_b "
        "second_coarse second_coarse_b second second_b drain_reset strobe "
        "to_left to_right to_dump straight cross fire fire_b select select_b decision vdd vss").split()
    assert list(logic.PORTS) == ports(logic.netlist())


def test_the_netlist_holds_kit_devices_and_its_own_cells_only():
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
    # cells: inverter, driver, delay 2; nand2, nor2 4; nand3 6; aoi22 8; steer 10; latch 8;
    # latch with set 10
    # phases 4 + 4 + 4 + 16 + 8, reference 16, gate of M14 32 (latch 8, four nor2 16, four
    # complements 8), exchange 30 with 12 in its chains,
    # strobe 12, decision and steering 54, sinks 10 + 20, so 105 nfets and 105 pfets
    assert logic.devices(logic.netlist()) == 210

    # a second finger of every driver pfet is a second instance: the inverters of PHI1, PHI3
    # and the four complements of the gate of M14 6, the nand2 of PHI2, PHI3 and the
    # references 8, the nor2 of the references, the four switches of the gate of M14,
    # exchange, strobe and dump 20, the steering 10, the slave's nor2 and inverter 3
    sizes = replace(logic.Sizes(), driver_p=logic.Fet("pfet_01v8", 0.42, 0.15, 2))
    text = logic.netlist(sizes)
    assert logic.devices(text) == 210 + 47
    assert re.search(r"^XMP_2 +y +a +vdd +vdd +sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ", text, re.M)

    # and of the fire pfets, the inverter and the nand3
    sizes = replace(logic.Sizes(), fire_p=logic.Fet("pfet_01v8", 0.84, 0.15, 2))
    assert logic.devices(logic.netlist(sizes)) == 210 + 4


def test_a_cell_that_is_not_defined_is_refused():
    text = logic.netlist().replace("vdd vss drive_steer\n", "vdd vss logic_nothing\n", 1)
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


# ---------------------------------------------------------------- loads


def test_the_loads_are_found_through_two_levels_of_subcircuits():
    loads = column_loads()
    assert set(loads) == set(logic.OUTPUTS)

    # select reaches the steering cell of each sink, column to sinks to sink to steer
    assert sorted(load.where for load in loads["select"]) == [
        "Xsinks.Xa.Xsteer.XMDR", "Xsinks.Xa.Xsteer.XMSL", "Xsinks.Xb.Xsteer.XMDL", "Xsinks.Xb.Xsteer.XMSR"]
    assert {(load.model, load.w, load.l) for load in loads["select"]} == {("nfet_01v8", 1.0, 0.15)}

    # both paths share transfer; fire reaches the kick MiM plates
    assert [(load.model, load.w, load.l) for load in loads["transfer"]] == [("nfet_01v8_lvt", 2.0, 0.15)] * 2
    assert [load.model for load in loads["fire"]] == ["cap_mim_m3_1"] * 2 and all(load.mim for load in loads["fire"])
    assert [load.pfet for load in loads["fire_b"]] == [True, False, True, False]

    # the comparator's clock, and the counter's input outside the column
    assert sorted(load.where for load in loads["strobe"]) == ["Xcomparator.XMCLKN", "Xcomparator.XMCLKP"]
    assert [load.where for load in loads["decision"]] == ["outside decision"] * 2

    # the logic's own devices are not loads
    assert not any("Xlogic" in load.where for line in loads.values() for load in line)


def test_the_loads_of_the_built_column():
    # the build/column/column.spice of the main worktree written at 12:46 on 2026-12-23, copied whole
    # Its reference packet, the two instances and the ports of column_logic were then edited
    # by hand to the coarse and fine switches of the gate of M14, as the column templates write them.
    loads = logic.read_loads(CASES / "logic_column_main.spice")
    sizes = lambda line: sorted((load.model, load.w, load.l) for load in loads[line])
    assert sizes("transfer") == [("nfet_01v8_lvt", 3.0, 0.15)] * 2
    assert sizes("reference_precharge") == [("nfet_01v8", 4.0, 0.15)] * 2
    assert sizes("strobe") == [("nfet_01v8", 1.0, 0.15)] * 2 + [("pfet_01v8", 1.0, 0.15)] * 2
    assert sizes("fire") == [("cap_mim_m3_1", 1.75, 1.75)] * 2 + [("cap_mim_m3_1", 2.0, 2.0)] * 2
    assert sorted(load.where for load in loads["strobe"])[0] == "Xcommon.XMCLKN"

    # 2 on each path line, reference_precharge and each reference transfer line, 1 on
    # reference_precharge_b, each line of the gate of M14, drain_reset and each steering
    # line, 4 on strobe, fire, select and select_b, 5 on fire_b, 2 on straight, cross and
    # the decision: 12 + 13 + 4 * 4 + 5 + 6
    assert sum(len(found) for found in loads.values()) == 52

    # the coarse switches of the gate of M14, as the fine ones
    assert sizes("first_coarse") == sizes("first") == [("nfet_01v8", 1.0, 0.15)]
    assert sizes("second_coarse_b") == sizes("second_b") == [("pfet_01v8", 1.0, 0.15)]
    assert [load.where for load in loads["first_coarse_b"]] == ["Xreference.XM15CP"]
    assert [load.where for load in loads["second_coarse"]] == ["Xreference.XM16CN"]


def test_an_output_without_a_load_is_refused():
    text = COLUMN.read_text().replace("XMDUMP       drain      to_dump ", "XMDUMP       drain      vss     ")
    with pytest.raises(KakapoError, match="no load found .* on the output to_dump of column_logic"):
        logic.column_loads(text)


@pytest.mark.parametrize("old, new, message", [
    (".ends sink\n", "", "opens .subckt steer inside sink"),
    ("XMDL         left_gate  far        vss        vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15",
     "XMDL         left_gate  far        vss        vss      sky130_fd_pr__nfet_01v8 l=0.15", "no w="),
    ("XMSL         boost      near       left_gate  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15",
     "XMSL         boost      near       left_gate  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "multiplier"),
    ("XMSR         boost      far        right_gate vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15",
     "XMSR         boost      far        right_gate vss      sky130_fd_pr__nfet_01v8 w=one l=0.15", "not a number"),
    ("Xsteer       boost      near       far        left_gate right_gate vss steer",
     "Xsteer       boost      near       far        left_gate right_gate steer", "5 nets for the 6 ports"),
    ("Xsteer       boost      near       far        left_gate right_gate vss steer",
     "Xsteer       boost      near       far        left_gate right_gate vss nothing", "does not define"),
    ("XMLEFT       drain      to_left    bucket_left vss", "XMLEFT       to_left    drain    bucket_left vss",
     "drain, source or body"),
    ("XCKICK       boost      fire       sky130_fd_pr__cap_mim_m3_1",
     "XCKICK       boost      fire       sky130_fd_pr__res_xhigh_po", "neither a MOS gate nor a MiM plate"),
    ("+ to_left to_right to_dump straight cross fire fire_b select select_b decision vdd vss column_logic",
     "+ to_left to_right to_dump straight cross fire fire_b select select_b vdd vss column_logic", "37 nets"),
    (".subckt column ", ".subckt columns ", "no subcircuit column"),
    ("Xlogic ", "Xlogic2 phi1 phi2 column_logic\nXlogic ", "2 instances of column_logic"),
])
def test_a_garbled_column_netlist_is_refused(old, new, message):
    text = COLUMN.read_text()
    assert old in text
    with pytest.raises(KakapoError, match=message):
        logic.column_loads(text.replace(old, new, 1))


def test_a_missing_or_unreadable_column_netlist_is_refused(tmp_path):
    with pytest.raises(KakapoError, match="no column netlist"):
        logic.read_loads(tmp_path / "column.spice")
    (tmp_path / "binary.spice").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(KakapoError, match="cannot read the column netlist"):
        logic.read_loads(tmp_path / "binary.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(KakapoError, match="no subcircuit column"):
        logic.read_loads(tmp_path / "empty.spice")


@pytest.mark.parametrize("column", ["missing.spice", "garbled.spice"])
def test_the_command_with_a_bad_column_ends_and_writes_nothing(tmp_path, column):
    (tmp_path / "garbled.spice").write_text(".subckt column a b\nXlogic a b column_logic\n")
    out = tmp_path / "build"
    out.mkdir()
    result = CliRunner().invoke(main, ["logic", "--out", str(out), "--column", str(tmp_path / column),
                                       "--lut", str(LUT)])
    assert result.exit_code == 1
    assert "column netlist" in result.output or "never closes" in result.output
    assert list(out.iterdir()) == []


def test_the_column_netlist_is_looked_for_under_out(tmp_path):
    out = tmp_path / "build"
    result = CliRunner().invoke(main, ["logic", "--out", str(out), "--lut", str(LUT)])
    assert result.exit_code == 1
    assert str(out / "column" / "column.spice") in result.output
    assert not (out / "logic").exists()


def test_the_bench_hangs_each_load_on_its_own_rails(kit):
    loads = column_loads()
    lines = logic.load_lines(loads)
    number = logic.OUTPUTS.index("fire_b")
    assert f"Vreturn_n{number} return_n{number} 0 0" in lines and f"Vreturn_p{number} return_p{number} 0 1.8" in lines
    assert f"Xload{number}_1 return_p{number} fire_b return_p{number} return_p{number} " \
           "sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    number = logic.OUTPUTS.index("fire")
    assert f"Xload{number}_1 fire return_n{number} sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75" in lines
    text = logic.deck(kit, "tt", 27.0, loads)
    assert "Cload" not in text and not re.search(r"^C", text, re.M)
    with pytest.raises(KakapoError, match="no load for the output precharge_b"):
        logic.load_lines(dict(loads, precharge_b=[]))


def test_the_gate_charge_of_the_tables_by_hand(kit):
    tables = logic.load_tables(LUT, kit, [Load("nfet_01v8", 1.0, 1.0, "x")])

    # a MiM of 2 by 2 um at the kit's density and edge
    density, edge = tables["mim"]
    assert logic.gate_charge(tables, Load("cap_mim_m3_1", 2.0, 2.0, "x")) == pytest.approx(
        density * (2.0 + edge) ** 2 * 1.8)

    # an nfet of 1/1 um holds at most its strong-inversion cgg over the whole swing, and twice as wide twice as much
    table = tables["nfet_01v8"]
    most = float(table.look("cgg_w", 1.0, table.vds[0], 0.0, vgs=1.8)) * 1.8
    one = logic.gate_charge(tables, Load("nfet_01v8", 1.0, 1.0, "x"))
    assert 0.5 * most < one < most
    assert logic.gate_charge(tables, Load("nfet_01v8", 2.0, 1.0, "x")) == pytest.approx(2 * one)
    with pytest.raises(KakapoError, match="no table of pfet_01v8"):
        logic.gate_charge(tables, Load("pfet_01v8", 1.0, 1.0, "x"))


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
        logic.agreement(bad, HAND)


def test_fire_and_select_by_hand():
    cycles = (Cycle(1, 0, 1, 1, reset=1), Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 0), Cycle(1, 0, 1, 1),
              Cycle(1, 0, 1, 1, reset=1))
    values = logic.expected(cycles)

    # no firing in reset, select high; it toggles in PHI4 after each firing
    assert values["fire"][:20] == [0, 0, 0, 0,  0, 0, 1, 0,  0, 0, 0, 0,  0, 0, 1, 0,  0, 0, 0, 0]
    assert values["select"][:20] == [1, 1, 1, 1,  1, 1, 1, 0,  0, 0, 0, 0,  0, 0, 0, 1,  1, 1, 1, 1]
    assert values["select_b"][7] == 1 and values["fire_b"][6] == 0


def test_the_gate_of_m14_is_off_while_the_phases_are_held_and_its_switches_never_meet():
    # each switch needs its own phase as well as the latch, so power-up leaves all four off
    values = logic.expected(logic.STIMULUS)
    taps = ("first_coarse", "first", "second_coarse", "second")
    for line in taps:
        assert values[line][:4] == [0] * 4 and values[line + "_b"][:4] == [1] * 4
    assert values["first_coarse"][4:12] == [1, 0, 0, 0, 1, 0, 0, 0]
    assert values["first"][4:12] == [0, 1, 0, 0, 0, 1, 0, 0]
    assert values["second_coarse"][4:12] == [0, 0, 1, 0, 0, 0, 1, 0]
    assert values["second"][4:12] == [0, 0, 0, 1, 0, 0, 0, 1]
    for index in range(len(values["first"])):
        assert sum(values[line][index] for line in taps) <= 1
        assert not (values["straight"][index] and values["cross"][index])

    # every two of the four are judged as a pair
    judged = {frozenset(pair) for pair in logic.PAIRS}
    assert all(frozenset((one, other)) in judged for one in taps for other in taps if one != other)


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

    turning = {edge.line: edge for edge in edges if edge.index == 10}
    assert turning["transfer"].turns_on and turning["transfer_b"].turns_on
    assert not turning["precharge_b"].turns_on


def test_the_deck_measures_the_first_and_last_crossing_of_each_edge(kit):
    text = logic.deck(kit, "tt", 27.0, column_loads())
    edges, _ = logic.plan(logic.STIMULUS)
    number = next(number for number, edge in enumerate(edges) if (edge.line, edge.index) == ("transfer", 10))
    assert f"meas tran t{number}x1f when v(transfer)=0.9 rise=1 " in text
    assert f"meas tran t{number}x1l when v(transfer)=0.9 rise=last " in text
    assert re.search(rf"^echo edge {number}( \$&t{number}x[012][fl]){{6}}$", text, re.M)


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
    # one counted cycle with decision 1 and a firing: 26 outputs rise, listed in the module's order
    # precharge_b, transfer, transfer_b 3; reference pairs 8; gate of M14 8; drain reset, strobe 2;
    # to_left, to_right 2; fire, fire_b 2; select 1, as the second firing sets it high again
    cycles = (Cycle(1, 0, 1, 1, reset=1), Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 1), Cycle(1, 0, 1, 1))
    assert logic.load_rises(cycles, (2, 3)) == 26
    assert logic.rises(cycles, (2, 3))["select"] == 1 and logic.rises(cycles, (2, 3))["select_b"] == 0

    # a MiM of 5 by 5 um at 2 fF/um2 on every output, no edge: 90 fC a rise
    loads = {line: [Load("cap_mim_m3_1", 5.0, 5.0, "x")] for line in logic.OUTPUTS}
    assert logic.hand_loads({"mim": (2e-15, 0.0)}, loads, cycles, (2, 3)) == pytest.approx(26 * 90e-15)

    # slt falls with raw held low: the phase outputs 21, to_right and to_left 2, cross 1,
    # and the decision once, when slt falls in PHI1
    cycles = (Cycle(1, 0, 1, 0), Cycle(1, 0, 1, 0), Cycle(1, 0, 0, 0), Cycle(0, 0, 0, 0))
    assert logic.load_rises(cycles, (3, 4)) == 21 + 2 + 1 + 1


# ---------------------------------------------------------------- gaps from crossings


def ideal(on_delay=2e-9, off_delay=0.5e-9, cycles=logic.STIMULUS):
    """Crossings of every planned edge: on after on_delay, off after off_delay, first and last at every level."""
    edges, _ = logic.plan(cycles)
    found = {}
    for edge in edges:
        delay = on_delay if edge.turns_on or edge.line in logic.EVENTS else off_delay
        found[(edge.line, edge.index)] = (logic.start(edge.index) + delay,) * (2 * len(logic.LEVELS))
    return found


def at(index, delay):
    """First and last crossing at every level, delay after the phase starts."""
    return (logic.start(index) + delay,) * (2 * len(logic.LEVELS))


def test_a_gap_is_the_make_less_the_break():
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    gaps = logic.pair_gaps(found, values, ("precharge", "transfer"), 1)
    assert gaps and all(gap == pytest.approx(1.5e-9) for gap, _ in gaps)

    # the transfer pfet gate turning on late does not help; the pfet of precharge off late does hurt
    found[("transfer_b", 10)] = at(10, 3e-9)
    found[("precharge_b", 30)] = at(30, 1.2e-9)
    gaps = dict((index, gap) for gap, index in logic.pair_gaps(found, values, ("precharge", "transfer"), 1))
    assert gaps[10] == pytest.approx(1.5e-9)
    assert gaps[30] == pytest.approx(0.8e-9)

    # either order of the pair gives the same gaps
    assert sorted(logic.pair_gaps(found, values, ("transfer", "precharge"), 1)) == sorted(
        logic.pair_gaps(found, values, ("precharge", "transfer"), 1))


def test_an_overlap_is_a_negative_gap():
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    found[("drain_reset", 9)] = at(9, 2.5e-9)
    assert logic.least(logic.pair_gaps(found, values, ("drain_reset", "to_left"), 1)) == \
        (pytest.approx(-0.5e-9), 9)


def test_a_pair_apart_is_judged_across_the_phase_between():
    values = logic.expected(logic.STIMULUS)
    found = ideal()

    # first lets go as PHI3 starts, second makes as PHI4 starts
    gaps = dict((index, gap) for gap, index in logic.pair_gaps(found, values, ("first", "second"), 1))
    assert gaps[11] == pytest.approx(50e-9 + 1.5e-9) and gaps[13] == pytest.approx(50e-9 + 1.5e-9)
    assert all(index % 2 for index in gaps)

    # the pfet of first letting go 3 ns late shortens the gap by 2.5 ns
    found[("first_b", 10)] = at(10, 3e-9)
    gaps = dict((index, gap) for gap, index in logic.pair_gaps(found, values, ("second", "first"), 1))
    assert gaps[11] == pytest.approx(50e-9 - 1e-9)

    # cycle 2 has a short PHI3, so the hand gap holds 49.7 ns and the 1.5 ns of the chain
    assert logic.hand_gap(logic.STIMULUS, CHAIN, ("first", "second"), "second", 11) == pytest.approx(49.7e-9 + 1.5e-9)
    assert logic.hand_gap(logic.STIMULUS, CHAIN, ("first_coarse", "first"), "first", 9) == \
        logic.hand_delay(logic.STIMULUS, CHAIN, "first", 9)


def test_a_length_is_while_every_line_is_on():
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    found[("transfer_b", 10)] = at(10, 3e-9)
    lengths = dict((index, length) for length, index in logic.lengths(found, values, "transfer", 1))
    assert lengths[10] == pytest.approx(50e-9 + 0.5e-9 - 3e-9)
    assert lengths[14] == pytest.approx(50e-9 + 0.5e-9 - 2e-9)


def test_select_and_strobe_from_crossings():
    values = logic.expected(logic.STIMULUS)
    found = ideal(on_delay=2e-9, off_delay=0.5e-9)
    gaps = logic.select_gaps(found, values, 1)
    assert [index for _, index in gaps] == [11, 15, 23, 31, 39, 40]

    # the toggles wait for fire to fall in PHI4; reset forces select as the next PHI1 starts
    assert all(gap == pytest.approx(1.5e-9) for gap, _ in gaps[:-1])
    assert gaps[-1][0] == pytest.approx(50e-9 + 1.5e-9)

    # the strobe waits for the exchange in the cycles where slt changes
    found[("strobe", 24)] = at(24, 5e-9)
    margins = dict((index, margin) for margin, index in logic.strobe_margins(found, values, 1))
    assert margins == {4: pytest.approx(0.0), 24: pytest.approx(3e-9)}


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
                                                    "to_dump", "to_right", "to_left", "to_dump", "to_dump",
                                                    "to_right"]
    assert 0 < found.replica["phase"][0] < found.replica["phase"][1] < 5e-9
    assert found.charge > found.loads > 0 and found.raw > 0
    assert set(found.outputs) == set(logic.OUTPUTS)
    assert found.outputs["straight"] == 0 and found.outputs["cross"] > 0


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
    (r"^raw_charge 0 ", "raw_charge 0 1e-15 ", "garbled"),
    (r"^raw_charge 0 (\S+) (\S+)", r"raw_charge 0 \2 \1", "not a positive charge"),
    (r"^load_charge 3 (\S+) (\S+)", r"load_charge 3 \2 \1", "not a positive charge"),
    (r"^load_charge 22 .*\n", "", "printed load_charges"),
    (r"^edge 4 (\S+) (\S+) (\S+) (\S+)", r"edge 4 \1 \2 \3 1e-9", "last crossing before the first"),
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
HANDOVER = {"precharge/transfer": 10, "reference_precharge/reference_transfer": 10,
            "first_coarse/first": 9, "second_coarse/second": 11, "first/second_coarse": 10,
            "first_coarse/second": 12, "first_coarse/second_coarse": 10, "first/second": 11,
            "drain_reset/to_left": 9, "drain_reset/to_right": 12, "drain_reset/to_dump": 13, "straight/cross": 4}


def corner(name="tt", gap=2e-9, length=46e-9, select=2e-9, strobe=3e-9, wrong=(), charge=150e-15, loads=100e-15,
           raw=6e-15):
    result = logic.Corner(name, 27.0)
    result.gaps = {logic.pair_name(pair): [(gap, HANDOVER[logic.pair_name(pair)])] * 3 for pair in logic.PAIRS}
    result.lengths = {switch: [(length, 10)] * 3 for switch in logic.LENGTHS}
    result.select = [(select, 11)] * 3
    result.strobe = [(strobe, 4)] * 3
    result.wrong = list(wrong)
    result.charge, result.loads, result.raw = charge, loads, raw
    result.replica = dict(CHAIN)
    return result


HAND = logic.Hand(loads=100e-15, raw=4e-15)


def missed(corners):
    return [name for name, _, _, met in logic.limits(corners) if not met]


@pytest.mark.parametrize("change, inside, outside, figure", [
    ("gap", 1.001e-9, 0.999e-9, "gap precharge/transfer, s"),
    ("select", 1.001e-9, 0.999e-9, "gap fire/select change, s"),
    ("strobe", 1.001e-9, 0.999e-9, "strobe after straight or cross, s"),
    ("length", 45.001e-9, 44.999e-9, "length transfer, s"),
    ("wrong", (), [("to_left", 5, 5, 1, 1.2)], "steady windows off their value"),
    ("charge", 2.5e-6 * 200e-9 * 0.999, 2.5e-6 * 200e-9 * 1.001, "current at 5 MHz, A"),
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


@pytest.mark.parametrize("pair, line, delay", [
    (("first_coarse", "first"), "first", 0.5e-9 + 0.999e-9),
    (("second_coarse", "second"), "second_coarse_b", 2e-9 - 0.999e-9),
])
def test_a_coarse_and_its_fine_just_past_the_gap_limit_miss(pair, line, delay):
    # the fine tap makes early, or the pfet of the coarse line lets go late, at the start of cycle 2's PHI2 or PHI4
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    index = 9 if pair[0] == "first_coarse" else 11
    found[(line, index)] = at(index, delay)
    gap = logic.least(logic.pair_gaps(found, values, pair, logic.GAUGE))
    assert gap == (pytest.approx(0.999e-9), index)
    bad = corner("ss_hot")
    bad.gaps[logic.pair_name(pair)] = [gap] * 3
    assert missed([corner(), bad]) == [f"gap {logic.pair_name(pair)}, s"]


def test_first_coarse_over_second_misses():
    # the pfet of second lets go 0.4 ns after first_coarse makes, as cycle 3's PHI1 starts
    values = logic.expected(logic.STIMULUS)
    found = ideal()
    found[("second_b", 12)] = at(12, 2.4e-9)
    gap = logic.least(logic.pair_gaps(found, values, ("first_coarse", "second"), logic.GAUGE))
    assert gap == (pytest.approx(-0.4e-9), 12)
    bad = corner("ff_cold")
    bad.gaps["first_coarse/second"] = [gap] * 3
    assert missed([bad, corner()]) == ["gap first_coarse/second, s"]


def test_only_the_current_row_does_not_end_the_command():
    # 2.5 uA at 5 MHz is 500 fC a cycle
    thirsty = corner("ss_hot", charge=501e-15)
    rows = logic.limits([corner(), thirsty])
    assert [row[0] for row in rows if not row[3]] == ["current at 5 MHz, A"]
    assert logic.binding(rows) == []
    short = corner("ss_hot", charge=501e-15, length=44.999e-9)
    assert [row[0] for row in logic.binding(logic.limits([corner(), short]))] == [
        "length transfer, s", "length reference_transfer, s", "length first, s", "length second, s"]


@pytest.mark.parametrize("loads, met", [(95.01e-15, True), (94.99e-15, False), (174.99e-15, True), (175.01e-15, False)])
def test_the_load_charge_against_its_gate_charge_just_inside_and_past(loads, met):
    rows = logic.agreement(corner(loads=loads, charge=300e-15), HAND)
    assert rows[0][0].startswith("load charge") and rows[0][3] is met


@pytest.mark.parametrize("raw, met", [(4.001e-15, True), (3.999e-15, False), (7.199e-15, True), (7.201e-15, False)])
def test_the_raw_capacitance_against_its_gate_charge_just_inside_and_past(raw, met):
    rows = logic.agreement(corner(raw=raw), HAND)
    assert [row[3] for row in rows if row[0].startswith("raw input")] == [met]


def test_a_supply_charge_below_the_loads_misses():
    rows = logic.agreement(corner(charge=99.9e-15), HAND)
    assert [row[3] for row in rows if row[0].startswith("supply charge")] == [False]


@pytest.mark.parametrize("ratio, met", [(1.0, True), (1.49, True), (1.51, False), (0.76, True), (0.74, False)])
def test_a_gap_against_the_chain_just_inside_and_past(ratio, met):
    # index 10 is the short PHI3 of cycle 2: the chain's 2.5 ns plus the 0.3 ns gap of the phases
    rows = logic.agreement(corner(gap=2.8e-9 * ratio), HAND)
    assert [row[3] for row in rows if row[0].startswith("gap precharge/transfer")] == [met]


def test_a_sense_swapped_onto_the_shorter_edge_misses_the_chain():
    rows = logic.agreement(corner(gap=1.5e-9 + 0.3e-9), HAND)
    assert [row[3] for row in rows if row[0].startswith("gap precharge/transfer")] == [False]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_corner_is_the_least_margin_in_either_order(order):
    corners = [corner("tt", gap=2e-9), corner("ff_cold", gap=1.4e-9)]
    assert logic.worst([corners[index] for index in order]).corner == "ff_cold"
    assert logic.margin(corners[1]) == pytest.approx(0.4e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_best_candidate_draws_least_in_either_order(order):
    frugal = (logic.Sizes(), [corner("tt", charge=130e-15), corner("ss_hot", length=45.6e-9)])
    thirsty = (replace(logic.Sizes(), phase_stages=4), [corner("tt", charge=150e-15), corner("ff_cold")])
    tight = (replace(logic.Sizes(), exchange_stages=4), [corner("tt", charge=120e-15), corner("ff_cold", gap=1.4e-9)])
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


# three cycles that raise every output once: slt rises in reset, then decision 0 with a firing,
# then slt falls with decision 1 and a firing
SHORT = (Cycle(0, 0, 0, 0, reset=1, running=False), Cycle(1, 0, 1, 1, reset=1, skew="overlap", edge=0.5e-9),
         Cycle(1, 0, 0, 1, skew="short3", edge=0.1e-9), Cycle(0, 0, 0, 1, skew="overlap", edge=0.5e-9))


def test_three_cycles_at_tt_hold_their_values_and_hand_over_apart(kit, tmp_path):
    cycles = SHORT
    loads = column_loads()
    log = spice.run(logic.deck(kit, "tt", 27.0, loads, cycles=cycles, counted=(1, 4)), tmp_path, "logic_short",
                    files={".spiceinit": SPICEINIT, "logic.spice": logic.netlist()})
    edges, steadies = logic.plan(cycles)
    found = logic.crossings(log, edges)
    assert [steady.line for steady, extreme in zip(steadies, logic.extremes(log, steadies))
            if not logic.held(steady, extreme)] == []

    values = logic.expected(cycles)
    for pair in logic.PAIRS:
        assert logic.least(logic.pair_gaps(found, values, pair, logic.GAUGE))[0] > logic.GAP_LIMIT, pair
    for switch in logic.LENGTHS:
        assert logic.least(logic.lengths(found, values, switch, logic.GAUGE))[0] > logic.LENGTH_LIMIT, switch

    # hand: PHI3 waits for the chain after odd rises, less the 0.3 ns the phases overlap
    chains = logic.replicas(log)
    gaps = dict((index, gap) for gap, index in logic.pair_gaps(found, values, ("precharge", "transfer"), logic.GAUGE))
    low, high = logic.DELAY_AGREEMENT
    assert low <= gaps[6] / (chains["phase"][1] - 0.3e-9) <= high

    # the loads of straight, two nfets of 2/0.15 um, against the gate charge of the tables
    tables = logic.load_tables(LUT, kit, loads["straight"] + loads["fire"] + logic.input_gates())
    charges = logic.load_charges(log)
    hand = sum(logic.gate_charge(tables, load) for load in loads["straight"])
    low, high = logic.LOAD_AGREEMENT
    assert low <= charges["straight"] / hand <= high
    assert 0.7 < charges["straight"] / hand < 2.0

    # the two kick MiMs on fire agree exactly
    assert charges["fire"] == pytest.approx(sum(logic.gate_charge(tables, load) for load in loads["fire"]), rel=0.01)

    # raw rises 10 ns into PHI1 of the running cycle
    low, high = logic.RAW_AGREEMENT
    assert low <= logic.raw_capacitance(log) / logic.hand_raw(tables) <= high
    assert 0.7 < logic.raw_capacitance(log) / logic.hand_raw(tables) < 2.0
    assert all(logic.rises(cycles, (1, 4))[line] for line in logic.OUTPUTS if line != "straight")
    assert logic.supply(log) > sum(charges[line] * count for line, count in logic.rises(cycles, (1, 4)).items())
