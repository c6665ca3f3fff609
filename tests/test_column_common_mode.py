# =============================================================================
# test_column_common_mode.py  common-mode comparator, form and check
# =============================================================================

import copy
import json
import math
import re
import tomllib
from pathlib import Path

import numpy
import pytest
from click.testing import CliRunner

from kakapo_sizer import comparator, kit
from kakapo_sizer import comparator_sizer as sizer
from kakapo_sizer.cli import main
from kakapo_sizer.column import common_mode as check
from kakapo_sizer.errors import KakapoError


ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LUT   = ROOT / "build" / "lut"


def sizes_of(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def files_in(folder):
    return sorted(path.name for path in folder.rglob("*")) if folder.exists() else []


# ---------------------------------------------------------------- main netlist unchanged


@pytest.mark.parametrize("sizes, case", [
    (None,                                         "common_mode_main_start.spice"),
    (sizes_of("comparator/sizes.toml"),            "common_mode_main_sized.spice"),
])
def test_the_main_netlist_is_byte_for_byte_as_signed_off(sizes, case):
    assert comparator.netlist(sizes) == (CASES / case).read_text()


# ---------------------------------------------------------------- common-mode form


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_the_form_has_its_own_name_and_ports():
    text = comparator.netlist(sizes_of("common_mode_sizes.toml"), common_mode=True)
    header = re.search(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert header[1] == "common_mode_comparator"
    assert header[2].split() == ["left", "right", "vcm", "clk", "outp", "outn", "vdd", "vss"]
    assert text.rstrip().endswith(".ends common_mode_comparator")


def test_each_bucket_drives_half_the_input_fingers_and_vcm_all():
    sizes = sizes_of("comparator/sizes.toml")
    found = devices(comparator.netlist(sizes, common_mode=True))
    fingers = sizes["input"]["fingers"]
    gates = {}
    for name, words in found.items():
        if name.startswith("XMIN"):
            assert words[1:5] == [("drain_inn" if words[2] == "vcm" else "drain_inp"), words[2], "tail", "vdd"]
            assert "w=1 l=1 " in " ".join(words) + " "
            gates[words[2]] = gates.get(words[2], 0) + 1
    assert gates == {"left": fingers // 2, "right": fingers // 2, "vcm": fingers}


def test_the_rest_of_the_form_is_the_main_comparator():
    sizes = sizes_of("comparator/sizes.toml")
    main_devices = {name: words for name, words in devices(comparator.netlist(sizes)).items()
                    if not name.startswith("XMIN")}
    form = {name: words for name, words in devices(comparator.netlist(sizes, common_mode=True)).items()
            if not name.startswith("XMIN")}
    assert form == main_devices


def test_the_form_has_no_m_and_only_kit_devices():
    for line in comparator.netlist(sizes_of("common_mode_sizes.toml"), common_mode=True).splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line
            assert line.split()[5] in ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"), line


def test_two_fingers_split_into_single_devices():
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    sizes["input"]["fingers"] = 2
    found = devices(comparator.netlist(sizes, common_mode=True))
    assert found["XMINPL"][2] == "left" and found["XMINPR"][2] == "right"
    assert [name for name in found if name.startswith("XMINN")] == ["XMINN_1", "XMINN_2"]


@pytest.mark.parametrize("fingers", [1, 3, 17])
def test_an_odd_input_count_is_refused(fingers):
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    sizes["input"]["fingers"] = fingers
    with pytest.raises(KakapoError, match=f"even finger count, not {fingers}"):
        comparator.netlist(sizes, common_mode=True)


# ---------------------------------------------------------------- schedule


def test_every_step_follows_a_preset_on_the_far_side():
    cycles = check.schedule()
    for difference in check.DIFFERENCES:
        steps = [cycle for cycle in cycles if cycle.kind == "step" and cycle.difference == difference]
        assert len(steps) == 2 * check.STEPS + 1
        levels = [round((cycle.common - check.VCM) * 1e3, 6) for cycle in steps]
        assert levels == list(range(-check.STEPS, check.STEPS + 1))
        for cycle in steps:
            preset = cycles[cycle.index - 1]
            assert preset.kind == "preset" and preset.difference == difference
            assert (preset.common > check.VCM) == (cycle.common < check.VCM)
    assert [cycle.kind for cycle in cycles[-len(check.GUARD):]] == ["guard"] * len(check.GUARD)


def test_the_inputs_carry_the_common_mode_and_the_difference():
    cycles = [check.Cycle(0, "settle", 0.0, 0.2), check.Cycle(1, "step", 0.01, 0.23)]
    left = check.input_source("Vleft", "left", cycles, 1)
    right = check.input_source("Vright", "right", cycles, -1)
    assert left == "Vleft left 0 pwl(0 0.2 150.000n 0.2 150.100n 0.235)"
    assert right == "Vright right 0 pwl(0 0.2 150.000n 0.2 150.100n 0.225)"


def test_the_strobe_is_phi1_of_every_cycle():
    text = check.strobe_source([check.Cycle(0, "settle", 0.0, 0.2), check.Cycle(1, "step", 0.0, 0.2)])
    assert text == ("Vclk clk 0 pwl(0 0 2.500n 0 2.600n 1.8 47.500n 1.8 47.600n 0 "
                    "202.500n 0 202.600n 1.8 247.500n 1.8 247.600n 0)")


# ---------------------------------------------------------------- the log of a run

LOG = (CASES / "common_mode_tt_log.txt").read_text()


def test_a_logged_run_gives_its_figures():
    figures = check.corner_figures("tt", check.decisions(LOG, check.schedule()))
    assert set(figures.thresholds) == set(check.DIFFERENCES)
    # a symmetric cell without mismatch trips at VCM, within the 1 mV step
    assert abs(figures.thresholds[0.0] - check.VCM) <= check.RESOLUTION
    assert 1e-9 < figures.decision < check.DECISION_LIMIT
    assert figures.changing_charge > figures.held_charge > 0


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def first_line(prefix):
    return next(line for line in LOG.splitlines() if line.startswith(prefix))


@pytest.mark.parametrize("edit, message", [
    (lambda text: changed(text, first_line("row 7 ") + "\n", ""), "missing cycles \\[7\\]"),
    (lambda text: changed(text, first_line("rise 9 ") + "\n", ""), "missing cycles \\[9\\]"),
    (lambda text: changed(text, first_line("row 7 "), first_line("row 7 ") + "\n" + first_line("row 7 ")),
     "cycle 7 twice"),
    (lambda text: changed(text, first_line("row 7 "), first_line("row 7 ").rsplit(" ", 1)[0] + " 1.2x-13"),
     "without numbers"),
    (lambda text: changed(text, first_line("row 7 "), first_line("row 7 ").rsplit(" ", 1)[0] + " nan"),
     "not a finite number"),
    (lambda text: changed(text, first_line("rise 9 "), "rise 9 4e-9"), "garbled rise line"),
    (lambda text: text + "row 999 1.8 0 1e-13\n", "unexpected \\[999\\]"),
    (lambda text: "", "printed 0 row lines"),
])
def test_a_missing_or_garbled_log_line_is_refused(edit, message):
    with pytest.raises(KakapoError, match=message):
        check.decisions(edit(LOG), check.schedule())


def test_an_unsettled_output_is_refused():
    row = first_line("row 7 ").split()
    text = changed(LOG, first_line("row 7 "), " ".join(row[:2] + ["0.9", "0.9", row[4]]))
    with pytest.raises(KakapoError, match="cycle 7 has no settled decision"):
        check.decisions(text, check.schedule())


def test_a_changed_decision_without_its_rise_in_the_cycle_is_refused():
    found = check.decisions(LOG, check.schedule())
    late = next(each for each in found if each.changed and each.cycle.kind == "step")
    line = first_line(f"rise {late.cycle.index} ")
    text = changed(LOG, line, f"rise {late.cycle.index} 1.5e-07 1.5e-07")
    with pytest.raises(KakapoError, match="outside the cycle"):
        check.decisions(text, check.schedule())


# ---------------------------------------------------------------- decisions


def decided(pattern, difference=0.0, start=-2):
    """Step decisions from a string of 0 and 1, 1 mV apart from VCM + start mV."""
    result = []
    for offset, bit in enumerate(pattern):
        cycle = check.Cycle(offset, "step", difference, check.VCM + (start + offset) * 1e-3)
        result.append(check.Decision(cycle, bit == "1", False, math.nan, 1e-13))
    return result


def test_the_threshold_lies_between_the_last_low_and_the_first_high():
    assert check.threshold(decided("00111"), 0.0) == pytest.approx(check.VCM - 0.5e-3, abs=1e-12)
    assert check.threshold(decided("01111"), 0.0) == pytest.approx(check.VCM - 1.5e-3, abs=1e-12)


@pytest.mark.parametrize("pattern, message", [
    ("11000", "do not rise"),
    ("00101", "do not rise"),
    ("00000", "above the sweep"),
    ("11111", "below the sweep"),
])
def test_a_swapped_broken_or_unbracketed_sweep_is_refused(pattern, message):
    with pytest.raises(KakapoError, match=message):
        check.threshold(decided(pattern), 0.0)


def test_a_preset_that_decides_against_its_input_is_refused():
    cycle = check.Cycle(3, "preset", 0.0, check.VCM + check.PRESET)
    with pytest.raises(KakapoError, match="sense is swapped"):
        check.forced([check.Decision(cycle, False, True, 3e-9, 1e-13)])


# ---------------------------------------------------------------- worst and least


def corner(name="tt", thresholds=(0.22, 0.22, 0.22), outp=4e-9, outn=4e-9, charge=150e-15, hand_charge=150e-15,
           hand_decision=None):
    return check.Corner(name, thresholds=dict(zip(check.DIFFERENCES, thresholds)), decision_outp=outp,
                        decision_outn=outn, nearest=5e-9, changing_charge=charge, held_charge=120e-15,
                        hand_charge=hand_charge,
                        hand_decision=max(outp, outn) if hand_decision is None else hand_decision)


@pytest.mark.parametrize("outp, outn", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_the_slower_output_sets_the_decision_time(outp, outn):
    assert corner(outp=outp, outn=outn).decision == 6e-9


@pytest.mark.parametrize("thresholds", [(0.221, 0.2195, 0.2205), (0.2205, 0.2195, 0.221), (0.2195, 0.221, 0.2205)])
def test_the_shift_is_the_greatest_less_the_least_threshold_in_any_order(thresholds):
    assert corner(thresholds=thresholds).shift == pytest.approx(1.5e-3, abs=1e-12)


@pytest.mark.parametrize("thresholds", [(0.2235, 0.22, 0.2195), (0.2195, 0.22, 0.2235)])
def test_the_offset_is_the_farthest_threshold_on_either_side(thresholds):
    assert corner(thresholds=thresholds).offset == pytest.approx(3.5e-3, abs=1e-12)
    below = tuple(2 * check.VCM - value for value in thresholds)
    assert corner(thresholds=below).offset == pytest.approx(3.5e-3, abs=1e-12)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_worst_corner_is_taken_in_either_order(order):
    slow = {"tt": 5e-9, "ss_hot": 9e-9}
    corners = [corner(name, outp=slow[name], outn=slow[name]) for name in order]
    row = check.limits(corners, 1e-3)[0]
    assert row[1] == "ss_hot" and row[2] == 9e-9


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_a_hand_figure_that_is_not_a_number_is_refused_in_either_order(order):
    hand = {"tt": 4e-9, "ss_hot": float("nan")}
    corners = [corner(name, hand_decision=hand[name]) for name in order]
    with pytest.raises(KakapoError, match="no finite figure to judge at ss_hot"):
        check.limits(corners, 1e-3)


@pytest.mark.parametrize("times", [[3e-9, 7e-9, 5e-9], [7e-9, 3e-9, 5e-9]])
def test_the_slowest_decision_is_taken_in_either_order(times):
    assert check.slowest(times, "decision") == 7e-9


def test_no_decision_or_charge_to_judge_is_refused():
    with pytest.raises(KakapoError, match="no rise"):
        check.slowest([], "rise")
    with pytest.raises(KakapoError, match="no cycle"):
        check.mean([], "held decision")
    with pytest.raises(KakapoError, match="no corner"):
        check.limits([], 1e-3)


# ---------------------------------------------------------------- limits


def missed(corners, sigma=1e-3):
    return [name for name, _, _, _, met in check.limits(corners, sigma) if not met]


def test_figures_inside_every_limit_pass():
    found = corner(thresholds=(0.2205, 0.2195, 0.2205))
    assert missed([found]) == []
    check.refuse(check.limits([found], 1e-3))


def test_the_record_takes_numpy_figures():
    found = corner(hand_charge=numpy.float64(150e-15), hand_decision=numpy.float64(4e-9))
    text = json.dumps(check.record([found], check.limits([found], 1e-3), 1e-3, 5e-15))
    assert json.loads(text)["limits"][0]["met"] is True


@pytest.mark.parametrize("changes, figure", [
    ({"outp": check.DECISION_LIMIT * 1.001}, "decision time at 1 mV or more, s"),
    ({"thresholds": (0.22, 0.22 + check.SHIFT_LIMIT * 1.001, 0.22)}, "threshold shift over the differences, V"),
    ({"hand_charge": 150e-15 * (1 + check.HAND_AGREEMENT * 1.001)}, "charge, hand over ngspice less 1"),
    ({"hand_charge": 150e-15 * (1 - check.HAND_AGREEMENT * 1.001)}, "charge, hand over ngspice less 1"),
    ({"hand_decision": 4e-9 * (1 + check.HAND_AGREEMENT * 1.001)}, "decision time, hand over ngspice less 1"),
])
def test_a_figure_just_past_its_limit_is_refused(changes, figure):
    found = corner(**changes)
    assert missed([found]) == [figure]
    with pytest.raises(KakapoError, match=re.escape(figure)):
        check.refuse(check.limits([found], 1e-3))


def test_a_figure_just_inside_its_limit_passes():
    found = corner(outp=check.DECISION_LIMIT * 0.999, hand_decision=check.DECISION_LIMIT * 0.999,
                   thresholds=(0.22, 0.22 + check.SHIFT_LIMIT * 0.999, 0.22),
                   hand_charge=150e-15 * (1 + check.HAND_AGREEMENT * 0.999))
    assert missed([found]) == []


def test_an_offset_just_past_its_limit_with_three_sigma_is_refused():
    found = corner(thresholds=(0.223, 0.223, 0.223))
    sigma = (check.OFFSET_LIMIT - 3e-3) / 3
    assert missed([found], sigma * 1.001) == ["threshold off VCM plus 3 sigma, V"]
    assert missed([found], sigma * 0.999) == []


# ---------------------------------------------------------------- hand estimate


def test_sizes_outside_the_sizers_form_have_no_hand_estimate():
    with pytest.raises(KakapoError, match="not of the sizer's form"):
        check.candidate(comparator.STARTING_SIZES)


def test_the_hand_charge_is_the_sizers_equation_without_wiring():
    sizes = sizes_of("common_mode_sizes.toml")
    process = kit.resolve("sky130A")
    found = check.hand(sizes, 5e-15, LUT, process)
    spec = sizer.ComparatorSpec(cload=5e-15, lut=str(LUT))
    tables = {"tt": sizer.Corner(LUT, "sky130A", "tt", "tt", 27.0)}
    by_hand = sizer.predict(check.candidate(sizes), tables["tt"], spec)
    assert found["tt"].charge == pytest.approx(by_hand.charge, rel=1e-12)
    # the load swings the full supply once a changing decision, on top of the cell
    heavier = sizer.predict(check.candidate(sizes), tables["tt"], sizer.ComparatorSpec(cload=15e-15, lut=str(LUT)))
    assert heavier.charge - found["tt"].charge == pytest.approx(1.8 * 10e-15, rel=0.01)


# ---------------------------------------------------------------- one short run


def test_the_mean_of_the_buckets_against_vcm_decides(tmp_path):
    # each bucket alone lies on the other side of vcm from the mean
    low, high = -1, 1
    plan = [("settle", 0.0, low * check.PRESET),
            ("step", -20e-3, 4e-3), ("step", 20e-3, -4e-3), ("step", 20e-3, 4e-3), ("step", -20e-3, -4e-3)]
    plan += [("guard", 0.0, side * check.PRESET) for side in (high, low, high, high)]
    cycles = [check.Cycle(index, kind, difference, check.VCM + offset)
              for index, (kind, difference, offset) in enumerate(plan)]
    process = kit.resolve("sky130A")
    log = check.spice.run(check.deck(process, "tt", 27.0, 5e-15, cycles), tmp_path, "short",
                          files={".spiceinit": check.SPICEINIT, "common_mode_comparator.spice":
                                 comparator.netlist(sizes_of("common_mode_sizes.toml"), common_mode=True)})
    found = check.decisions(log, cycles)
    assert [each.high for each in found[:5]] == [False, True, False, True, False]
    assert all(0 < each.time < check.DECISION_LIMIT for each in found[1:5])


# ---------------------------------------------------------------- command


def run(*words):
    return CliRunner().invoke(main, ["comparator", *words])


@pytest.mark.parametrize("name, message", [
    ("",               "is not a folder name"),
    ("a/b",            "is not a folder name"),
    ("..",             "is not a folder name"),
    (".hidden",        "is not a folder name"),
    ("-x",             "is not a folder name"),
    ("lut",            "another step writes"),
    ("column",         "another step writes"),
])
def test_a_bad_name_ends_cleanly_and_writes_nothing(tmp_path, name, message):
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--name", name)
    assert result.exit_code == 1, result.output
    assert result.output.startswith("kakapo-sizer: ") and message in result.output, result.output
    assert files_in(tmp_path / "build") == []


@pytest.fixture
def quick(monkeypatch):
    """One candidate, no drawing, so the command takes a second."""
    monkeypatch.setattr(sizer, "INPUT_LENGTHS", (1.0,))
    monkeypatch.setattr(sizer, "INPUT_FINGERS", (4,))
    monkeypatch.setattr(sizer, "TAIL_LENGTHS", (1.0,))
    monkeypatch.setattr(sizer, "TAIL_FINGERS", (1,))
    monkeypatch.setattr(sizer, "LATCH_LENGTHS", (0.25,))
    monkeypatch.setattr(sizer, "CROSS_FINGERS", (1,))
    monkeypatch.setattr(sizer, "drawn_wiring", lambda kit, sizes: {})
    monkeypatch.setattr(sizer, "cell_size", lambda kit, sizes: {"width_um": 1.0, "height_um": 1.0})


RELAXED = ("--sigma-os", "6m", "--t-decide", "15n", "--cload", "5f")


def test_a_named_sizing_leaves_the_comparator_alone(tmp_path, quick):
    folder = tmp_path / "build" / "comparator"
    folder.mkdir(parents=True)
    (folder / "sizes.toml").write_text("signed off\n")
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--name", "comparator_cm", *RELAXED)
    assert result.exit_code == 0, result.output
    assert (folder / "sizes.toml").read_text() == "signed off\n"
    assert files_in(tmp_path / "build") == ["comparator", "comparator_cm", "predictions.json", "sizes.toml",
                                            "sizes.toml", "sizing.txt"]
    assert "wrote " + str(tmp_path / "build" / "comparator_cm") in result.output


def fake_corners(monkeypatch, decision, given=None):
    def characterise(process, sizes, cload, sigma, lut, folder, corners=check.CORNERS,
                     conditions=check.Conditions()):
        if given is not None:
            given.append(conditions)
        found = [corner(name, thresholds=(0.2205, 0.2195, 0.2205), outp=decision, outn=decision)
                 for name, _, _ in corners]
        return found, check.limits(found, sigma, conditions)
    monkeypatch.setattr(check, "characterise", characterise)


def test_the_checked_form_is_written_beside_its_sizes(tmp_path, quick, monkeypatch):
    fake_corners(monkeypatch, 4e-9)
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--name", "comparator_cm", "--common-mode",
                 *RELAXED)
    assert result.exit_code == 0, result.output
    folder = tmp_path / "build" / "comparator_cm"
    assert files_in(folder) == ["common_mode.json", "common_mode.txt", "common_mode_comparator.spice",
                                "predictions.json", "sizes.toml", "sizing.txt"]
    record = json.loads((folder / "common_mode.json").read_text())
    assert all(row["met"] for row in record["limits"])
    assert ".subckt common_mode_comparator left right vcm" in (folder / "common_mode_comparator.spice").read_text()


def test_a_form_past_a_limit_shows_its_figures_and_writes_nothing(tmp_path, quick, monkeypatch):
    fake_corners(monkeypatch, check.DECISION_LIMIT * 1.001)
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--name", "comparator_cm", "--common-mode",
                 *RELAXED)
    assert result.exit_code == 1
    assert "MISSED" in result.output and "misses decision time at 1 mV or more" in result.output
    assert files_in(tmp_path / "build") == []


def test_the_check_takes_its_limits_from_the_options(tmp_path, quick, monkeypatch):
    given = []
    fake_corners(monkeypatch, 13e-9, given)
    options = ("--sigma-os", "6m", "--t-decide", "14n", "--cload", "5f", "--overdrive", "2m", "--cm", "0.23")
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--name", "comparator_cm", "--common-mode",
                 *options)
    assert result.exit_code == 0, result.output
    assert len(given) == 1
    assert (given[0].vcm, given[0].overdrive, given[0].decision_limit) == pytest.approx((0.23, 2e-3, 14e-9))
    record = json.loads((tmp_path / "build" / "comparator_cm" / "common_mode.json").read_text())
    assert (record["vcm_v"], record["overdrive_mv"], record["decision_limit_ns"]) == (0.23, 2.0, 14.0)
    assert record["limits"][0]["figure"] == "decision time at 2 mV or more, s"


def test_a_decision_time_limit_passed_in_is_judged(tmp_path, quick, monkeypatch):
    # 13 ns meets the 15 ns of the column but not the 12 ns given here
    fake_corners(monkeypatch, 13e-9)
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--name", "comparator_cm", "--common-mode",
                 "--sigma-os", "6m", "--t-decide", "12n", "--cload", "5f")
    assert result.exit_code == 1
    assert "misses decision time at 1 mV or more" in result.output
    assert files_in(tmp_path / "build") == []


def test_the_offset_is_taken_about_the_vcm_given():
    found = check.Corner("tt", thresholds={0.0: 0.2505}, vcm=0.25)
    assert found.offset == pytest.approx(0.5e-3, abs=1e-12)
    assert check.schedule(vcm=0.25)[0].common == pytest.approx(0.25 - check.PRESET)
