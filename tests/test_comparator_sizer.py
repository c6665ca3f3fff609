# =============================================================================
# test_comparator_sizer.py  StrongARM sizer on good and bad input
# =============================================================================

import json
import math
from pathlib import Path

import pytest
from click.testing import CliRunner

from kakapo_sizer import comparator_sizer as sizer
from kakapo_sizer.cli import main
from kakapo_sizer.errors import KakapoError


ROOT = Path(__file__).resolve().parents[1]
LUT = ROOT / "build" / "lut"


def files_in(folder):
    return sorted(path.name for path in folder.rglob("*")) if folder.exists() else []


def run(*words):
    return CliRunner().invoke(main, ["comparator", *words])


@pytest.fixture
def narrow(monkeypatch):
    """A small search around the sized cell, so a test takes seconds."""
    monkeypatch.setattr(sizer, "INPUT_LENGTHS", (1.0,))
    monkeypatch.setattr(sizer, "INPUT_FINGERS", (16, 20, 24))
    monkeypatch.setattr(sizer, "TAIL_LENGTHS", (0.5,))
    monkeypatch.setattr(sizer, "TAIL_FINGERS", (1, 2))
    monkeypatch.setattr(sizer, "LATCH_LENGTHS", (0.25,))
    monkeypatch.setattr(sizer, "CROSS_FINGERS", (2,))


def unwired(sizes):
    return {}


# ---------------------------------------------------------------- bad input


@pytest.mark.parametrize("words, message", [
    (("--topology", "doubletail"), "unknown topology 'doubletail'"),
    (("--sigma-os", "3x"), "--sigma-os '3x' is not a number"),
    (("--t-decide", "0"), "t_decide = 0 is not a positive number"),
    (("--cload=-15f",), "cload = -1.5e-14 is not a positive number"),
    (("--cm", "1.2"), "leaves the PMOS pair no headroom"),
    (("--pdk", "nokit"), "not a sky130 process kit"),
    (("--lut", "/nonexistent/lut"), "build it with kakapo-sizer lut"),
])
def test_bad_input_ends_cleanly_and_writes_nothing(tmp_path, words, message):
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), *words)
    assert result.exit_code == 1, result.output
    assert result.output.startswith("kakapo-sizer: ") and message in result.output, result.output
    assert files_in(tmp_path / "build") == []


def test_an_unmeetable_offset_is_refused(tmp_path, narrow):
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT), "--sigma-os", "10u")
    assert result.exit_code == 1
    assert "no StrongARM" in result.output and "least offset found" in result.output
    assert files_in(tmp_path / "build") == []


# ---------------------------------------------------------------- selection


def fake_search(monkeypatch, offsets, times):
    """Candidates by input fingers, each with a given offset and tt, ss_hot, ff_cold decision times."""
    def predict(candidate, corner, spec, wiring=None):
        index = ("tt", "ss_hot", "ff_cold").index(corner.name)
        time = times[candidate.input_fingers][index]
        return sizer.Prediction(corner=corner.name, t_decide=time, t_noise=time, t_clock=0, t_integrate=0,
                                t_second=0, t_regenerate=0, t_latch=0, tail_current=1e-6, tail_voltage=1.5,
                                gm_input=1e-4, gm_id_input=10, v_on=0.5, gain_first=5, gain_second=5,
                                noise=1e-4, charge=candidate.input_fingers * 1e-15, capacitances={}, equations=[])

    def offset(candidate, typical, coefficients):
        return offsets[candidate.input_fingers], {"pair": 0.0}, "offset"

    monkeypatch.setattr(sizer, "predict", predict)
    monkeypatch.setattr(sizer, "offset", offset)
    named = {name: type("Corner", (), {"name": name})() for name in ("tt", "ss_hot", "ff_cold")}
    monkeypatch.setattr(sizer, "load_corners", lambda spec, kit: named)
    monkeypatch.setattr(sizer.pelgrom, "load", lambda folder, kit, device: None)
    monkeypatch.setattr(sizer, "INPUT_LENGTHS", (1.0,))
    monkeypatch.setattr(sizer, "INPUT_FINGERS", tuple(sorted(offsets)))
    monkeypatch.setattr(sizer, "TAIL_LENGTHS", (0.5,))
    monkeypatch.setattr(sizer, "TAIL_FINGERS", (1,))
    monkeypatch.setattr(sizer, "LATCH_LENGTHS", (0.15,))
    monkeypatch.setattr(sizer, "CROSS_FINGERS", (1,))


GOAL_OFFSET = 3e-3 / (1 + sizer.MARGIN)
GOAL_TIME = 10e-9 / (1 + sizer.MARGIN)
GOAL_TYPICAL = sizer.BENCH_EVALUATE / 2 / (1 + sizer.MARGIN)


def test_an_offset_just_past_its_goal_is_passed_over(monkeypatch):
    # 2 fingers would cost least but lies just past the offset goal
    fake_search(monkeypatch, {2: GOAL_OFFSET * 1.001, 4: GOAL_OFFSET * 0.999},
                {2: (1e-9, 1e-9, 1e-9), 4: (1e-9, 1e-9, 1e-9)})
    assert sizer.size_comparator(sizer.ComparatorSpec(), draw=unwired).candidate.input_fingers == 4


def test_a_decision_just_past_its_goal_at_either_corner_is_passed_over(monkeypatch):
    for slow in ((1e-9, GOAL_TIME * 1.001, 1e-9), (1e-9, 1e-9, GOAL_TIME * 1.001)):
        fake_search(monkeypatch, {2: 1e-3, 4: 1e-3}, {2: slow, 4: (1e-9, GOAL_TIME * 0.999, 1e-9)})
        assert sizer.size_comparator(sizer.ComparatorSpec(), draw=unwired).candidate.input_fingers == 4


def test_a_typical_decision_past_half_the_bench_window_is_passed_over(monkeypatch):
    # a loose decision-time figure leaves the offset bench's window to bind
    fake_search(monkeypatch, {2: 1e-3, 4: 1e-3}, {2: (GOAL_TYPICAL * 1.001, 1e-9, 1e-9),
                                                   4: (GOAL_TYPICAL * 0.999, 1e-9, 1e-9)})
    spec = sizer.ComparatorSpec(t_decide=30e-9)
    assert sizer.size_comparator(spec, draw=unwired).candidate.input_fingers == 4


def test_the_worst_corner_is_the_slowest_in_both_orders(monkeypatch):
    for times, corner in (((1e-9, 3e-9, 2e-9), "ss_hot"), ((1e-9, 2e-9, 3e-9), "ff_cold")):
        fake_search(monkeypatch, {2: 1e-3}, {2: times})
        result = sizer.size_comparator(sizer.ComparatorSpec(), draw=unwired)
        assert result.worst_corner == corner and result.t_decide == 3e-9


def test_nothing_that_meets_the_goals_is_refused(monkeypatch):
    fake_search(monkeypatch, {2: GOAL_OFFSET * 1.01}, {2: (1e-9, 1e-9, 1e-9)})
    with pytest.raises(KakapoError, match="least offset found is"):
        sizer.size_comparator(sizer.ComparatorSpec(), draw=unwired)


# ---------------------------------------------------------------- the tables


def test_sized_cell_and_its_files(tmp_path, narrow):
    result = run("--out", str(tmp_path / "build"), "--lut", str(LUT))
    assert result.exit_code == 0, result.output
    folder = tmp_path / "build" / "comparator"
    assert files_in(tmp_path / "build") == ["comparator", "predictions.json", "sizes.toml", "sizing.txt"]
    record = json.loads((folder / "predictions.json").read_text())
    assert record["offset_mv"] <= 3 / (1 + sizer.MARGIN)
    assert max(entry["t_decide_ns"] for entry in record["corners"].values()) <= 10 / (1 + sizer.MARGIN)
    assert record["cell"]["width_um"] > 0 and record["cell"]["height_um"] > 0
    assert "Generated by kakapo-sizer comparator" in (folder / "sizes.toml").read_text()


def test_noise_by_hand_at_tt(narrow):
    # v_n^2 = 4 k T gamma / (gm T_n), with the model's own gm and T_n
    result = sizer.size_comparator(sizer.ComparatorSpec(lut=str(LUT)), draw=unwired)
    typical = result.corners["tt"]
    by_hand = math.sqrt(4 * 1.380649e-23 * 300.15 * (2 / 3) / (typical.gm_input * typical.t_noise))
    assert typical.noise == pytest.approx(by_hand, rel=1e-9)
    assert 50e-6 < typical.noise < 1e-3


def test_sizes_that_never_repeat_are_refused(monkeypatch):
    # each drawing moves the best candidate on, so the passes never settle
    fake_search(monkeypatch, {2: 1e-3, 4: 1e-3, 6: 1e-3, 8: 1e-3, 10: 1e-3},
                {count: (1e-9, 1e-9, 1e-9) for count in (2, 4, 6, 8, 10)})
    drawn = []

    def draw(sizes):
        drawn.append(sizes["input"]["fingers"])
        return {"pass": len(drawn)}

    def search(spec, corners, coefficients, wiring):
        candidate = sizer.Candidate(1.0, 2 * (wiring.get("pass", 0) + 1), 0.5, 1, 0.15)
        return candidate, [], 1

    monkeypatch.setattr(sizer, "search", search)
    with pytest.raises(KakapoError, match="did not repeat within 4 passes"):
        sizer.size_comparator(sizer.ComparatorSpec(), draw=draw)
    assert drawn == [2, 4, 6, 8]


def test_wiring_slows_the_cell(narrow):
    spec = sizer.ComparatorSpec(lut=str(LUT))
    corners = sizer.load_corners(spec, sizer.kits.resolve("sky130A"))
    candidate = sizer.Candidate(1.0, 18, 0.25, 1, 0.25, 2)
    bare = sizer.predict(candidate, corners["tt"], spec)
    wired = sizer.predict(candidate, corners["tt"], spec, {net: 20e-15 for net in sizer.WIRED})
    assert wired.t_decide > bare.t_decide and wired.charge > bare.charge
    # 20 fF more on clock_bar, both drains, one latch node and one output swing the whole supply,
    # the tail's 20 fF less than that, and the later tail moves the channel charge a little
    delta = wired.charge - bare.charge
    assert 1.8 * 100e-15 <= delta <= 1.8 * 130e-15
