# =============================================================================
# test_column_sizer.py  column sizer on good and bad input
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from kakapo_sizer import kit as kits
from kakapo_sizer.cli import main
from kakapo_sizer.column import cell, design, packets, report, sizer, switches
from kakapo_sizer.column.spec import ColumnSpec
from kakapo_sizer.errors import KakapoError


ROOT = Path(__file__).resolve().parents[1]
LUT = ROOT / "build" / "lut"
COMPARATOR = ROOT / "tests" / "cases" / "comparator_main" / "predictions.json"
COMMON     = ROOT / "tests" / "cases" / "comparator_cm" / "predictions.json"
SINKS      = ROOT / "tests" / "cases" / "sinks" / "sinks.json"
INPUTS     = ("--comparator", str(COMPARATOR), "--common-mode", str(COMMON), "--sinks", str(SINKS))

# the picks of the Makefile's column target
FAST_WIDTHS = "precharge=2,source_reset=8,gate=1,steer_n=0.5,exchange=2,reset=0.5"


@pytest.fixture(scope="module")
def kit():
    return kits.resolve("sky130A")


def files_in(folder):
    return sorted(path.name for path in folder.rglob("*")) if folder.exists() else []


def run(*words):
    return CliRunner().invoke(main, ["column", *words])


# ---------------------------------------------------------------- bad input


@pytest.mark.parametrize("words, message", [
    (("--bits", "11"), "--bits 11 lies outside the 6 to 10 bits"),
    (("--bits", "5"), "--bits 5 lies outside the 6 to 10 bits"),
    (("--bits", "ten"), "--bits 'ten' is not a whole number"),
    (("--fs", "0.85"), "--fs 0.85 V lies outside the 0.2 to 0.8 V"),
    (("--fs", "0.8x"), "--fs '0.8x' is not a number"),
    (("--fclk", "21e6"), "leaves a transfer phase of 42.6 ns, under the 45 ns"),
    (("--fclk", "-20e6"), "--fclk -2e+07 is not a positive number"),
    (("--mode", "offset-only"), "unknown mode 'offset-only'"),
    (("--pdk", "nokit"), "not a sky130 process kit"),
    (("--lut", "/nonexistent/lut"), "build them with kakapo-sizer lut"),
    (("--comparator", "/nonexistent/predictions.json"), "size it first with kakapo-sizer comparator"),
    (("--comparator", str(ROOT / "tests" / "cases" / "comparator_predictions_short.json")),
     "noise_uv or t_decide_ns of each"),
    (("--comparator", str(COMMON)), "looser than the column's 4 mV and 15 ns"),
    (("--comparator", str(ROOT / "pyproject.toml")), "give no offset_mv"),
    (("--common-mode", "/nonexistent/predictions.json"), "size it first with kakapo-sizer comparator --name"),
    (("--common-mode", str(ROOT / "pyproject.toml")), "give no offset_mv"),
    (("--sinks", "/nonexistent/sinks.json"), "characterise them first with kakapo-sizer sinks"),
    (("--sinks", str(COMPARATOR)), "gives no charge at 0.22 V"),
    (("--m5-fingers", "10"), "--m5-fingers 10 is not one of the search's 4, 8, 12, 16"),
    (("--m5-fingers", "twelve"), "--m5-fingers 'twelve' is not a whole number"),
    (("--transfer-gate", "5"), "--transfer-gate 5 um is not one of the search's 2, 3, 4, 6 um"),
    (("--transfer-gate", "3um"), "--transfer-gate '3um' is not a number"),
    (("--ladder-current", "4.1u"), "is not one of the search's 2e-06, 3e-06, 4e-06 A"),
    (("--ladder-current", "four"), "--ladder-current 'four' is not a number"),
    (("--switch-widths", "precharge=2"), "--switch-widths must give a width for each of"),
    (("--switch-widths", FAST_WIDTHS.replace("precharge=2", "precharge=3")),
     "the precharge switch of 3 um is not one of the search's 0.5, 1, 2, 4, 8 um"),
    (("--switch-widths", FAST_WIDTHS.replace("precharge=2", "precharge2")), "'precharge2' is not a switch=um pair"),
    (("--switch-widths", FAST_WIDTHS + ",gate=1"), "gives the gate switch twice"),
    (("--switch-widths", FAST_WIDTHS.replace("reset=0.5", "reset=half")), "--switch-widths reset 'half' is not"),
])
def test_bad_input_ends_cleanly_and_writes_nothing(tmp_path, words, message):
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), *INPUTS, *words)
    assert result.exit_code == 1, result.output
    assert result.output.startswith("kakapo-sizer: ") and message in result.output, result.output
    assert files_in(tmp_path / "build" / "column") == []


def test_the_longest_clock_that_leaves_45_ns_passes():
    # 20 MHz leaves 45 ns exactly; 20.01 MHz does not
    assert ColumnSpec(fclk=20e6).checked().phase == pytest.approx(45e-9)
    with pytest.raises(KakapoError, match="under the 45 ns"):
        ColumnSpec(fclk=20.01e6).checked()


# ---------------------------------------------------------------- equation 12


def segment_resistance(segment, rs):
    """Each body: two heads of 188.2 / (W - 0.056 + 1.41) ohm and its squares, as the kit's model reads it."""
    effective_width = segment.width - 0.056
    body = 2 * 188.2 / (effective_width + 1.41) + (segment.length - 0.0592) * rs / effective_width
    return segment.pieces * body / segment.parallel


def test_equation_12_from_unit_counts_and_ladder_ratio(kit):
    spec = ColumnSpec().checked()
    unit = design.mim_unit(kit)
    step = design.step_voltage(spec)
    ladder = design.ladder(kit, step, 0.9e-3, unit)

    # hand: dVREF = VDD R_mid / R_total, G = N (C_LEFT + C_RIGHT) / (2 C_REF dVREF)
    rs = design.sheet(kit)
    resistances = {segment.name: segment_resistance(segment, rs) for segment in ladder.segments}
    ratio = resistances["vref1_vref2"] / sum(resistances.values())
    hand = 1024 * (2 + 2) / (2 * 4 * (1.8 * ratio))
    assert hand == pytest.approx(1203.2, rel=2e-3)
    assert design.gain(1024, 2, 4, 1.8 * ratio) == pytest.approx(hand, rel=1e-12)
    assert spec.gain == pytest.approx(0.94 * 1024 / 0.8)


def test_a_unit_of_mim_matches_the_kit_by_hand(kit):
    # 2 fF/um2 on (5 + 0.15)^2 um2
    assert design.mim_unit(kit) == pytest.approx(2e-15 * 5.15 ** 2, rel=1e-9)


def test_a_segment_too_short_to_draw_is_refused(kit):
    with pytest.raises(KakapoError, match="too short to draw"):
        design.ladder(kit, 0.4255, 1e-6, design.mim_unit(kit))


@pytest.mark.parametrize("current", design.LADDER_CURRENTS)
def test_every_segment_draws_its_resistance(kit, current):
    rs = design.sheet(kit)
    ladder = design.ladder(kit, 0.4255, 0.9e-3, design.mim_unit(kit), current=current)
    for segment in ladder.segments:
        assert segment.length >= design.SHORTEST_BODY and segment.length <= design.PIECE_LENGTH
        # lengths on the 5 nm grid; the shortest body is a few squares long
        assert segment_resistance(segment, rs) == pytest.approx(segment.volts / current, rel=3e-3)


def test_ladder_ratio_sigma_by_hand():
    # two equal segments of 100 um2 at 4.64 %: sqrt(2) x 0.5 x 4.64 % / 10
    segments = [design.Segment("vref1_vref2", "vref1", "vref2", 0.5, 100 / 2.85, 1, 2.85),
                design.Segment("vref2_vss", "vref2", "vss", 0.5, 100 / 2.85, 1, 2.85)]
    ladder = design.Ladder(segments, [])
    assert design.ratio_sigma(ladder, 0.0464) == pytest.approx(math.sqrt(2) * 0.5 * 0.0464 / 10, rel=1e-9)


def test_capacitor_ratio_sigma_by_hand():
    # four units against four, 0.47 % / 5.15 um each
    sigma = 0.0047 / 5.15
    assert design.capacitor_ratio_sigma(5.0, 0.15, 0.0047, 2, 4) == pytest.approx(sigma * math.sqrt(0.5), rel=1e-9)


# ---------------------------------------------------------------- netlist


def test_netlist_repeats_instances_and_ties_the_source_reset_to_the_gate(kit):
    unit = design.mim_unit(kit)
    ladder = design.ladder(kit, 0.4255, 0.9e-3, unit)
    text = design.netlist(design.Sizes(8, 16, {"packet": 2, "reference": 4, "bucket": 239}, ladder, (3.0, 3.0)))
    assert " m=" not in text
    assert len(re.findall(r"^XM5_\d+ ", text, re.M)) == 8
    assert len(re.findall(r"^XM14_\d+ ", text, re.M)) == 16
    assert len(re.findall(r"^XCREF_\d+ ", text, re.M)) == 4
    assert re.search(r"^XMSOURCE\s+source\s+precharge\s+gate\s+vss\s+sky130_fd_pr__nfet_01v8 ", text, re.M)

    # the reference path's transfer gate scales with C_REF
    assert len(re.findall(r"^XMTRN_\d+ .*nfet_01v8_lvt w=3 ", text, re.M)) == 2
    devices = set(re.findall(r"sky130_fd_pr__(\w+)", text))
    assert devices <= {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1", "res_xhigh_po"}


# ---------------------------------------------------------------- table figures


GATES = np.round(np.arange(0.2, 1.0501, 0.05), 3)


def test_chord_and_bow_of_a_parabola_by_hand():
    # q = x^2 over 0 to 1: chord slope 1, largest distance 0.25 at x = 0.5
    x = np.linspace(0, 1, 11)
    slope, bow = sizer.chord(x, x ** 2, 0, 1)
    assert slope == pytest.approx(1.0) and bow == pytest.approx(0.25)


def test_chord_needs_three_gates():
    with pytest.raises(KakapoError, match="too few"):
        sizer.chord(np.array([0.2, 0.25]), np.array([1.0, 2.0]), 0.2, 1.05)


@pytest.mark.parametrize("drop, top", [(0.0105, 1.05), (0.0108, 1.0)])
def test_window_top_just_inside_and_just_past_the_slope_drop(drop, top):
    # 17 steps; the last is weaker by drop, the chord by drop / 17, so the
    # ratio is 0.99010 at 1.05 % and 0.98978 at 1.08 %
    steps = np.full(len(GATES) - 1, -100e-15 * 0.05)
    steps[-1] *= 1 - drop
    charge = np.concatenate([[0.0], np.cumsum(steps)])
    assert sizer.window_top(GATES, charge, 0.2, 1.05) == pytest.approx(top)


def test_window_top_ends_at_the_first_weak_step():
    steps = np.full(len(GATES) - 1, -100e-15 * 0.05)
    steps[[5, 12]] *= 0.9
    charge = np.concatenate([[0.0], np.cumsum(steps)])
    assert sizer.window_top(GATES, charge, 0.2, 1.05) == pytest.approx(GATES[5])


def test_leak_is_the_mean_slope_against_the_bucket():
    buckets = np.array(packets.BUCKETS)
    table = {"gates": GATES, "buckets": buckets,
             "charge": np.outer(-2e-15 * buckets, np.ones(len(GATES))) + 100e-15}
    assert sizer.leak(table, 0.2, 1.05) == pytest.approx(2e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_worst_bow_in_either_order(order):
    screen = {(4, (3.0, 3.0)): {"tt": 1.2, "ss_hot": 2.5}, (8, (3.0, 3.0)): {"tt": 1.9, "ss_hot": 1.4}}
    ordered = dict(list(screen.items())[::order])
    assert sizer.choose(ordered) == (8, (3.0, 3.0))


@pytest.mark.parametrize("order", [1, -1])
def test_choose_prefers_the_larger_pair_within_budget(order):
    screen = {(4, (2.0, 2.0)): {"tt": 0.5}, (8, (4.0, 4.0)): {"tt": 0.99}, (8, (6.0, 6.0)): {"tt": 0.8},
              (8, (3.0, 3.0)): {"tt": 1.01}}
    ordered = dict(list(screen.items())[::order])
    assert sizer.choose(ordered) == (8, (4.0, 4.0))


def test_choose_refuses_an_empty_screen():
    with pytest.raises(KakapoError, match="no candidate"):
        sizer.choose({})


def test_bucket_grows_just_past_the_leak_budget(kit):
    unit = design.mim_unit(kit)
    least = design.bucket_units(unit)
    assert sizer.bucket_units(least * unit * sizer.LEAK_BUDGET * 0.999, unit) == least
    assert sizer.bucket_units((least + 10) * unit * sizer.LEAK_BUDGET * 1.001, unit) == least + 11


@pytest.mark.parametrize("separate, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_leak_agreement_just_inside_and_past_its_limit(separate, passes):
    if passes:
        assert sizer.agreement(1.0, separate) == pytest.approx(separate - 1)
    else:
        with pytest.raises(KakapoError, match="past 25%"):
            sizer.agreement(1.0, separate)


@pytest.mark.parametrize("table, separate", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, -1.0)])
def test_leak_agreement_refuses_values_it_cannot_compare(table, separate):
    with pytest.raises(KakapoError, match="no positive values"):
        sizer.agreement(table, separate)


def test_reference_figures_take_ones_after_the_settling_cycles():
    rows = [(0, 1, 9.0, 99.0, 1.0), (1, 1, 9.0, 99.0, 1.0),
            (2, 1, 1.0, 3.0, 5.0), (3, 0, 0.0, 0.0, 5.0), (4, 1, 2.0, 5.0, 8.0)]
    steps, first, second, supply = sizer.reference_figures(rows)
    assert list(steps) == [2.0, 3.0] and first == 1.5 and second == 4.0 and supply == 6.0


def test_reference_figures_refuse_a_run_without_ones():
    with pytest.raises(KakapoError, match="no decision of 1"):
        sizer.reference_figures([(0, 1, 1, 2, 3), (1, 1, 1, 2, 3), (2, 0, 0, 0, 3)])


# ---------------------------------------------------------------- logs


def test_rows_refuse_a_garbled_missing_or_infinite_row():
    good = "row 0.25 0.2 1.0 1e-13 1.01 1e-13\n"
    assert packets.rows(good, 1).shape == (1, 6)
    with pytest.raises(KakapoError, match="garbled"):
        packets.rows("row 0.25 0.2 1.0\n", 1)
    with pytest.raises(KakapoError, match="without numbers"):
        packets.rows("row 0.25 0.2 1.0 x 1.01 1e-13\n", 1)
    with pytest.raises(KakapoError, match="printed 1 rows, not 2"):
        packets.rows(good, 2)
    with pytest.raises(KakapoError, match="not a finite number"):
        packets.rows("row 0.25 0.2 1.0 inf 1.01 1e-13\n", 1)


def test_cycles_refuse_a_garbled_or_short_run():
    good = "cycle 0 1 1e-13 2e-13 3e-13\ncycle 1 0 0 0 3e-13\n"
    assert len(packets.cycles(good, 2)) == 2
    with pytest.raises(KakapoError, match="garbled"):
        packets.cycles("cycle 0 1 1e-13 2e-13\n", 1)
    with pytest.raises(KakapoError, match="not 0 to 2"):
        packets.cycles(good, 3)
    with pytest.raises(KakapoError, match="not a finite number"):
        packets.cycles("cycle 0 1 nan 2e-13 3e-13\n", 1)
    with pytest.raises(KakapoError, match="neither 0 nor 1"):
        packets.cycles("cycle 0 2 1e-13 2e-13 3e-13\n", 1)


def test_ladder_taps_refuse_a_garbled_or_upturned_line():
    assert packets.ladder_taps("ladder 0.44 0.95 0.22\n") == (0.44, 0.95, 0.22)
    with pytest.raises(KakapoError, match="printed no step"):
        packets.ladder_taps("ladder 0.44 0.95\n")
    with pytest.raises(KakapoError, match="not a number"):
        packets.ladder_taps("ladder 0.44 x 0.22\n")
    with pytest.raises(KakapoError, match="do not fall"):
        packets.ladder_taps("ladder 0.44 0.22 0.95\n")


def test_phase_edges_keep_their_tenth_of_a_nanosecond_after_a_microsecond():
    # edges were once printed to four digits, which moved them after 1 us
    line = packets.pulse("V", "n", [packets.phases()[2]], 6)
    assert "1052.500n" in line and "1052.600n" in line


# ---------------------------------------------------------------- predictions


def test_misses_list_a_prediction_just_past_each_limit():
    inside = {"gain_error_pct": 2.99, "bow_lsb": 1.99, "current_ua": 9.99, "leak_magnitude": 3.99e-4,
              "ladder_error_pct": -0.29}
    loop_inside = {"gain_error_pct": -2.99, "worst_inl_lsb": 1.99, "worst_dnl_lsb": -0.89, "worst_missing_codes": 0,
                   "offset_3sigma_lsb": 2.99, "gain_spread_pct": 0.499, "spare_decisions": 1}
    loop_past = {"gain_error_pct": 3.01, "worst_inl_lsb": 2.01, "worst_dnl_lsb": -0.91, "worst_missing_codes": 1,
                 "offset_3sigma_lsb": 4.01, "gain_spread_pct": 0.501, "spare_decisions": 0}
    assert report.misses({"corners": {}, "loop": {"tt": loop_inside}}) == []
    found = report.misses({"corners": {}, "loop": {"tt": loop_inside, "ff_cold": loop_past}})
    # 4.01 LSB is past both the offset row and the loop's own 3 LSB
    assert len(found) == len(loop_past) + 1 and {corner for _, corner, *_ in found} == {"ff_cold"}
    found = report.misses({"corners": {}, "loop": {"tt": loop_inside | {"offset_3sigma_lsb": 3.01}}})
    assert [row[0] for row in found] == ["budget:loop_offset"]
    past = {"gain_error_pct": -3.01, "bow_lsb": 2.01, "current_ua": 10.01, "leak_magnitude": 4.01e-4,
            "ladder_error_pct": 0.31}
    assert report.misses({"corners": {"tt": inside}}) == []
    found = report.misses({"corners": {"tt": inside, "ss_hot": past}})
    assert sorted(row for row, *_ in found) == sorted(
        ["column:spec:gain", "column:spec:inl", "column:spec:current", "budget:pfet_leak", "budget:ladder"])
    assert {corner for _, corner, *_ in found} == {"ss_hot"}

    # the gain sigma of capacitors and ladder against the spread row
    assert report.misses({"corners": {}, "gain_sigma_pct": 0.499}) == []
    assert report.misses({"corners": {}, "gain_sigma_pct": 0.501})[0][0] == "column:spec:gain_spread"

    # the whole column's supply at each corner against the current row, in either order
    assert report.misses({"corners": {}, "transient": {"tt": {"supply_ua": 9.99}}}) == []
    for first, second in ((9.99, 10.01), (10.01, 9.99)):
        found = report.misses({"corners": {}, "transient": {"tt": {"supply_ua": first},
                                                            "ss_hot": {"supply_ua": second}}})
        assert [row[:2] for row in found] == [("column:spec:current", "tt" if first > 10 else "ss_hot")]


def test_misses_list_a_switch_past_its_settling_rule_but_not_the_narrowest():
    def row(switch, value, corner="ss_hot"):
        return {"corner": corner, "switch": switch, "figure": "residue", "value": value, "limit": 0.01,
                "met": value <= 0.01}

    record = {"corners": {}, "switches": {"limits": [row("precharge", 0.0099), row("gate", 0.03),
                                                     row("steer_n", 0.02)]}}
    assert report.misses(record) == []
    record["switches"]["limits"] += [row("exchange", 0.0101, "tt"), row("precharge", 0.0101)]
    assert [(name, corner, figure) for name, corner, figure, *_ in report.misses(record)] == [
        ("budget:switch_settling", "tt", "exchange residue"), ("budget:switch_settling", "ss_hot", "precharge residue")]


# ---------------------------------------------------------------- supply charge


def test_supply_charge_of_one_packet_against_a_hand_calculation(kit, tmp_path):
    # hand: C_packet (VDD - V_gate - |V_GS| at the tail), 0.40 V at tt
    unit = design.mim_unit(kit)
    ladder = design.ladder(kit, 0.4255, 0.9e-3, unit)
    paths = design.netlist(design.Sizes(8, 16, {"packet": 2, "reference": 4, "bucket": 239}, ladder, (3.0, 3.0)))
    table = packets.signal_table(kit, "tt", 27.0, paths, tmp_path, gates=(0.6,), buckets=(0.25,))
    hand = 2 * unit * (1.8 - 0.6 - 0.40)
    assert table["supply"][0, 0] == pytest.approx(hand, rel=0.25)
    assert table["charge"][0, 0] == pytest.approx(hand, rel=0.25)


# ---------------------------------------------------------------- outputs


def test_sizes_are_valid_toml_with_plain_numbers(kit):
    import tomllib
    unit = design.mim_unit(kit)
    ladder = design.ladder(kit, 0.4255, 0.9e-3, unit, current=3e-6)
    result = sizer.ColumnResult(spec=ColumnSpec(), fingers=12, switch=(3.0, 3.0), unit=unit,
                                units={"packet": 2, "reference": 4, "bucket": 241}, ladder=ladder,
                                step_voltage=np.float64(0.4406), preload=np.float64(0.9e-3), sigma_offset=4e-3,
                                gain_sigma=2e-3, corners={}, screen={}, equations=[], paths="", fine_leak={},
                                tables={})
    found = tomllib.loads(report.sizes_toml(result))
    assert found["m14"]["fingers"] == 24 and found["units"]["bucket"] == 241
    assert found["reference"]["step_voltage_mv"] == pytest.approx(440.6)
    assert [segment["name"] for segment in found["ladder"]["segment"]][1] == "vref1_vref2"
    assert found["ladder"]["current_ua"] == pytest.approx(3.0)


# ---------------------------------------------------------------- figures by hand


def synthetic_tables():
    """Linear packets of 110 fF, 2 fF/V against the bucket; K of 90 fC, 4 fF/V on the second packet."""
    gates = np.array(ColumnSpec().gates)
    buckets = np.array(packets.BUCKETS)
    charge = 110e-15 * (1.8 - gates[None, :] - 0.4) - 2e-15 * (buckets[:, None] - 0.25)
    signal = {"gates": gates, "buckets": buckets, "charge": charge, "tail": np.full(charge.shape, 5e-3),
              "supply": charge.copy()}
    pattern = (1,) * packets.SETTLE + packets.PATTERN

    def rows(levels):
        # K grows by 4 fF for each volt of image less reset
        second = 190e-15 + 4e-15 * (levels[0] - levels[1])
        return [(index, value, 100e-15 if value else 0.0, second if value else 0.0, 300e-15)
                for index, value in enumerate(pattern)]

    return signal, {levels: rows(levels) for levels in (packets.MIDDLE, *packets.DIFFERENTIAL)}


def test_corner_figures_against_a_hand_calculation():
    spec = ColumnSpec().checked()
    signal, references = synthetic_tables()
    bucket = 12e-12
    found = sizer.figures(spec, {"packet": 2, "reference": 4, "bucket": 226}, 53.045e-15, "tt", signal, references,
                          bucket)

    # slope 110 fF, K = 190 - 100 fC, G = 1024 x 110 / 90
    assert found.slope == pytest.approx(110e-15) and found.step == pytest.approx(90e-15)
    assert found.gain == pytest.approx(1024 * 110 / 90)
    assert found.gain_error == pytest.approx((1024 * 110 / 90 / 1203.2 - 1) * 100, rel=1e-3)
    assert found.bow == pytest.approx(0, abs=1e-6) and found.top == pytest.approx(1.05)

    # leak: 2 fF/V of each signal packet, half of 4 fF/V of K against the state
    assert found.leak_capacitance == pytest.approx(4e-15) and found.leak == pytest.approx(4e-15 / bucket)

    # ripple: 110 fF x 1.2 V + 2 fF/V x 0.13 V + 190 fC on 12 pF, and K / C_BUCK each side
    ripple = (110e-15 * 1.2 + 2e-15 * 0.13 + 190e-15) / bucket
    assert found.bucket_span[0] == pytest.approx(0.22 - ripple / 2 - 90e-15 / bucket)
    assert found.bucket_span[1] == pytest.approx(0.22 + ripple / 2 + 90e-15 / bucket)

    # current: two packets at 0.625 V of gate and 300 fC a reference cycle in 200 ns
    assert found.packet_current == pytest.approx((2 * 110e-15 * (1.8 - 0.625 - 0.4) + 300e-15) / 200e-9)

    # tail: 5 mV of end voltage against 110 fF / 1203.2 a code
    assert found.tail == pytest.approx(5e-3 * 1203.2, rel=1e-3)

    # the leak at the gate of the separate run
    assert found.leak_at_gate == pytest.approx(2e-15)


def test_step_of_the_drawn_ladder_against_its_resistor_ratio(kit, tmp_path):
    # hand: VDD R_mid / R_total; the switched gate and source of M14 carry
    # charge from VREF1 to VREF2 each cycle, which can only close the step
    unit = design.mim_unit(kit)
    ladder = design.ladder(kit, 0.4255, 0.9e-3, unit)
    paths = design.netlist(design.Sizes(12, 24, {"packet": 2, "reference": 4, "bucket": 241}, ladder, (3.0, 3.0)))
    step, top, middle, rows = packets.ladder_step(kit, "tt", 27.0, paths, tmp_path)
    assert len(rows) == packets.SETTLE + len(packets.PATTERN)
    rs = design.sheet(kit)
    resistances = {segment.name: segment_resistance(segment, rs) for segment in ladder.segments}
    total = sum(resistances.values())
    hand = 1.8 * resistances["vref1_vref2"] / total
    assert hand * 0.97 < step < hand

    # the source of M14 gives its charge to the taps, which can only raise them
    hand = 1.8 * (1 - resistances["vdd_vref1"] / total)
    assert hand < top < hand * 1.03
    hand = 1.8 * (resistances["vcm_vcm_low"] + resistances["vcm_low_vss"]) / total
    assert hand < middle < hand * 1.1


# ---------------------------------------------------------------- headroom


def test_headroom_of_the_third_review_by_hand():
    # 4/1 at 7 mV: 3 sigma = 3 x 7 mV x 601.6 counts/V = 12.63, pedestal 13,
    # 481.28 x 1.03 + 12.63 + 13 = 521.4 against 512
    spec = ColumnSpec().checked()
    margin, pedestal = sizer.headroom(spec, 7e-3)
    assert pedestal == 13
    assert margin == pytest.approx(512 - (481.28 * 1.03 + 3 * 7e-3 * 601.6 + 13), abs=0.01)


@pytest.mark.parametrize("offset, pedestal, fits", [(7.999, 8, True), (8.001, 9, False)])
def test_headroom_just_inside_and_just_past_the_top(offset, pedestal, fits):
    # 512 - 481.28 x 1.03 = 16.28 counts hold 3 sigma and the pedestal; the
    # pedestal steps to 9 as 3 sigma passes 8, which leaves -0.72
    spec = ColumnSpec().checked()
    margin, found = sizer.headroom(spec, offset / (3 * spec.gain / 2))
    assert found == pedestal and (margin >= 0) == fits


# ---------------------------------------------------------------- the whole sizer on made-up tables


@pytest.fixture
def made_up_runs(monkeypatch):
    """Linear tables in place of ngspice; the ladder run returns its design taps."""
    signal, references = synthetic_tables()

    def signal_table(kit, corner, temperature, paths, folder, gates=packets.GATES, buckets=packets.BUCKETS,
                     name="signal", master=packets.MASTER):
        gates, buckets = np.array(gates), np.array(buckets)
        charge = 110e-15 * (1.8 - gates[None, :] - 0.4) - 2e-15 * (buckets[:, None] - 0.25)
        return {"gates": gates, "buckets": buckets, "end": charge * 0, "charge": charge,
                "tail": np.full(charge.shape, 5e-3), "supply": charge.copy()}

    def reference_cycles(kit, corner, temperature, paths, folder, vref1, vref2, vcm, bucket, name="reference",
                         master=packets.MASTER):
        return references[tuple(bucket)]

    def ladder_step(kit, corner, temperature, paths, folder, name="ladder", master=packets.MASTER):
        return 0.44, 0.95, 0.22, references[packets.MIDDLE]

    monkeypatch.setattr(packets, "signal_table", signal_table)
    monkeypatch.setattr(packets, "reference_cycles", reference_cycles)
    monkeypatch.setattr(packets, "ladder_step", ladder_step)
    monkeypatch.setattr(cell, "transient", lambda *arguments, **keywords: {
        "decisions": [1, 0], "model_decisions": [1, 0], "firings": [1, 0], "model_firings": [1, 0],
        "states": [0.1, 0.2], "model_states": [0.1, 0.2], "count_difference": 0, "half_differences": [0, 0],
        "out_of_order": 0, "out_of_order_cycles": [], "firing_difference": 0, "state_difference": 0.0, "supply_ua": 9.0, "cpu_s": 12.0, "cpu_per_cycle_s": 0.86})

    # the provisional switches, with the narrowest exchange and reset
    def size(kit, folder, render, bucket_units, lut, jobs=2, base=None, choices=switches.CANDIDATES):
        render(base)
        offered.append(choices)
        return base | {"exchange": switches.device("nfet_01v8", 2.0), "reset": switches.device("nfet_01v8", 0.5)}, {}

    monkeypatch.setattr(switches, "size", size)
    monkeypatch.setattr(switches, "reset_at", lambda kit, folder, record, *arguments, **keywords: record)
    offered = []
    return offered


def test_size_column_on_made_up_tables(made_up_runs, tmp_path):
    from kakapo_sizer.column import predict
    result = sizer.size_column(ColumnSpec(lut=str(LUT)), tmp_path, jobs=2)
    sinks = predict.sink_figures(SINKS, ["tt", "ss_hot", "ff_cold"])
    result.loop = predict.predict(result, 2.3e-3, {"tt": 1e-4, "ss_hot": 1e-4, "ff_cold": 1e-4}, 1e-3, sinks, 6e-3,
                                  samples=2)

    # no bow anywhere: the largest M5 with headroom and the smallest gate
    assert result.fingers == max(sizer.FINGERS) and result.switch == sizer.SWITCHES[0]
    assert all(result.margins[count] < 0 for count in sizer.FINGERS if count not in result.matched)
    assert set(result.corners) == {"tt", "ss_hot", "ff_cold"}

    # K of 90 fC with the drawn ladder, 110 fF of slope
    assert result.corners["tt"].gain == pytest.approx(1024 * 110 / 90)
    assert result.corners["tt"].leak_at_gate == pytest.approx(2e-15)
    assert result.fine_leak["difference"] == pytest.approx(0, abs=1e-9)

    # the bucket holds 4 fF/V of leak at 4e-4
    unit = result.unit
    assert result.units["bucket"] == math.ceil(4e-15 / (4e-4 * unit))
    assert result.corners["tt"].current == pytest.approx(result.corners["tt"].packet_current + result.ladder.current)

    # every output renders
    found = report.record(result)
    assert found["corners"]["tt"]["vref1_v"] == pytest.approx(0.95)
    assert "Predictions past a limit" in report.report(result)
    assert set(found["loop"]) == {"tt", "ss_hot", "ff_cold"} and found["loop"]["tt"]["missing_codes"] == 0
    assert report.tables(result)["reference"]["tt"]["0.25_0.25"][0][1] == 1


def test_the_cli_writes_its_files_on_made_up_tables(made_up_runs, tmp_path):
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), *INPUTS, "--jobs", "2")
    assert result.exit_code == 0, result.output
    assert {"sizes.toml", "predictions.json", "tables.json", "sizing.txt", "column_paths.spice",
            "column.spice"} <= set(files_in(tmp_path / "build" / "column"))
    written = (tmp_path / "build" / "column" / "sizing.txt").read_text()
    assert all(f"Whole column transient at {name}" in written for name in ("tt", "ss_hot", "ff_cold"))
    text = (tmp_path / "build" / "column" / "column.spice").read_text()
    assert " m=" not in text
    assert re.search(r"^Xcomparator .* comparator_main$", text, re.M)
    for block in ("column", "ladder", "signal_packet", "reference_packet", "buckets", "column_logic", "comparator_main",
                  "common_mode_comparator", "sinks"):
        assert re.search(rf"^\.subckt {block}\s", text, re.M), block


@pytest.mark.parametrize("order", [1, -1])
def test_state_leak_takes_its_sign_from_the_runs(order):
    # K 0.4 fC larger at a state of +0.1 V than at -0.1 V: 2 fF
    pattern = (1,) * packets.SETTLE + packets.PATTERN

    def rows(step):
        return [(index, value, 100e-15, 100e-15 + step, 0.0) for index, value in enumerate(pattern)]

    higher, lower = rows(90.2e-15), rows(89.8e-15)
    runs = (higher, lower) if order == 1 else (lower, higher)
    assert sizer.state_leak(*runs) == pytest.approx(order * 2e-15)


# ---------------------------------------------------------------- fast path


def test_picks_of_the_makefile_parse_and_name_themselves():
    picks = sizer.Picks.parse("12", "3", "4u", FAST_WIDTHS)
    assert (picks.fingers, picks.gate, picks.current) == (12, 3.0, pytest.approx(4e-6))
    assert picks.widths == {"precharge": 2, "source_reset": 8, "gate": 1, "steer_n": 0.5, "exchange": 2,
                            "reset": 0.5}
    assert picks.given() == ("M5 12 fingers; transfer gate 3 um; ladder 4 uA; switches precharge 2 um, "
                             "source_reset 8 um, gate 1 um, steer_n 0.5 um, exchange 2 um, reset 0.5 um")
    assert sizer.Picks().checked().given() == ""


@pytest.mark.parametrize("current, fits", [(4e-6, True), (4.01e-6, False), (1.99e-6, False)])
def test_a_ladder_current_just_off_its_candidate_is_refused(current, fits):
    picks = sizer.Picks(current=current)
    if fits:
        assert picks.checked() is picks
    else:
        with pytest.raises(KakapoError, match="is not one of the search's"):
            picks.checked()


def test_given_picks_run_only_the_chosen_design(made_up_runs, tmp_path):
    picks = sizer.Picks.parse("8", "4", "3u", FAST_WIDTHS)
    result = sizer.size_column(ColumnSpec(lut=str(LUT)), tmp_path, jobs=2, picks=picks)
    assert list(result.screen) == [(8, (4.0, 4.0))]
    assert (result.fingers, result.switch) == (8, (4.0, 4.0))

    # the made-up ladder holds at every current, so the search would take 2 uA
    assert result.ladder.current == pytest.approx(3e-6)
    assert made_up_runs[-1] == {key: (value,) for key, value in picks.widths.items()}
    assert result.equations[-1].endswith(picks.given())


def test_without_picks_the_searches_run_whole(made_up_runs, tmp_path):
    result = sizer.size_column(ColumnSpec(lut=str(LUT)), tmp_path, jobs=2)
    assert len(result.screen) == len(result.matched) * len(sizer.SWITCHES)
    assert made_up_runs[-1] is switches.CANDIDATES
    assert not result.equations[-1].startswith("given")
