# =============================================================================
# test_column_reference.py  shared reference cell and its bench
# =============================================================================

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kakapo_sizer import kit as kits
from kakapo_sizer import spice
from kakapo_sizer.column import design, packets, reference
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.lut import pelgrom


ROOT = Path(__file__).resolve().parents[1]
LUT  = ROOT / "build" / "lut"
KIT  = kits.resolve("sky130A")


def found_cell(current=reference.LADDER_CURRENT):
    return reference.cell(KIT, 0.95, 0.95 - 0.4456, 0.6e-3, current)


# ---------------------------------------------------------------- design


def test_the_string_falls_through_its_taps_at_its_current():
    cell = found_cell()
    rs = design.sheet(KIT)
    total = sum(segment.resistance(rs) for segment in cell.ladder)
    assert 1.8 / total == pytest.approx(reference.LADDER_CURRENT, rel=0.02)
    middle = cell.segment("vref1_vref2")
    assert middle.volts == pytest.approx(0.4456, rel=0.02)


def test_taps_that_do_not_fall_are_refused():
    with pytest.raises(KakapoError, match="do not fall"):
        reference.cell(KIT, 0.5, 0.6, 0.6e-3)


def test_the_netlist_has_its_ports_and_no_multiplier():
    text = reference.netlist(found_cell())
    assert " m=" not in text
    header = re.search(r"^\.subckt reference_cell (.*)$", text, re.M)[1].split()
    assert header == ["vref1", "vref2", "coarse1", "coarse2", "vcm_high", "vcm", "vcm_low", "reset", "vdd", "vss"]
    for block in ("buffer_n", "buffer_low", "buffer_p"):
        assert re.search(rf"^\.subckt {block}\b", text, re.M)


def test_a_garbled_template_is_refused():
    with pytest.raises(KakapoError, match="reference cell template failed"):
        reference.netlist(found_cell(), template="{{ missing }}")


# ---------------------------------------------------------------- bench log


def bench_log(steps=(0.45,) * 16, charge=90e-15, drawn=2.4e-12, fine=(-200e-15, -220e-15), settle=4):
    decisions = (1,) * settle + tuple(reference.PATTERN)
    lines = []
    for cycle, decision in enumerate(decisions):
        step = steps[cycle % len(steps)]
        first = 100e-15 if decision else 0.0
        second = first + charge if decision else 0.0
        lines.append(f"cycle {cycle} {decision} {first:g} {second:g} {0.95:g} {0.95 - step:g} {drawn:g} "
                     f"{fine[0]:g} {fine[1]:g}")
    lines.append("lines 0.96 0.51 0.95 0.50 0.225")
    return "\n".join(lines) + "\n"


def test_the_bench_figures_by_hand():
    found = reference.bench_figures(bench_log(), "tt", settle=4)
    assert found.step == pytest.approx(0.45)
    assert found.charge == pytest.approx(90e-15)

    # 2.4 pC a 200 ns cycle is 12 uA
    assert found.current == pytest.approx(12e-6)
    assert found.fine == pytest.approx((-200e-15, -220e-15))


@pytest.mark.parametrize("log", [
    "",
    bench_log().replace("cycle 7 ", "cycle 8 ", 1),
    bench_log().replace("lines 0.96", "lines high"),
    bench_log().replace("lines 0.96 0.51 0.95 0.50 0.225", ""),
    bench_log().replace(" 0.95 ", " nan ", 1),
])
def test_a_missing_or_garbled_bench_log_is_refused(log):
    with pytest.raises(KakapoError):
        reference.bench_figures(log, "tt", settle=4)


# ---------------------------------------------------------------- line and limits


def runs(tt=0.45, ss_hot=0.45, ff_cold=0.45):
    return {name: reference.Bench(name, step, 90e-15, 12e-6, (0.0, 0.0), (0.9, 0.5, 0.9, 0.5, 0.22), [step])
            for name, step in (("tt", tt), ("ss_hot", ss_hot), ("ff_cold", ff_cold))}


@pytest.mark.parametrize("ss_hot, ff_cold", [(0.45 * 1.0031, 0.45 * 0.999), (0.45 * 0.999, 0.45 * 1.0031),
                                             (0.45 * 0.9969, 0.45), (0.45, 0.45 * 0.9969)])
def test_a_line_just_past_is_listed_in_either_order(ss_hot, ff_cold):
    result = figures(runs(ss_hot=ss_hot, ff_cold=ff_cold))
    listed = [row for row in reference.misses(result) if row[0] == "kakapo:miss:column_ladder_prediction"]
    assert [row[1] for row in listed] == ["ss_hot" if abs(ss_hot / 0.45 - 1) > 0.003 else "ff_cold"]


def test_a_line_just_inside_is_not_listed():
    result = figures(runs(ss_hot=0.45 * 1.0029, ff_cold=0.45 * 0.9971))
    assert not [row for row in reference.misses(result) if row[0].endswith("ladder_prediction")]


def test_the_line_needs_tt():
    with pytest.raises(KakapoError, match="against tt"):
        reference.line_errors({"ss_hot": runs()["ss_hot"]})


def record():
    # 1024 x 105.46875 fF / 90 fC is 1200 counts/V
    return {"corners": {name: (90e-15, 105.46875e-15) for name in ("tt", "ss_hot", "ff_cold")}, "step": 0.4456,
            "preload": 0.6e-3, "packet": 2, "reference": 4, "gain": 1203.2, "cycles": 1024}


def figures(found, resets=None, boosts=None, current=None):
    spread = reference.Mismatch([0.4456, 0.4458, 0.4454], {"coarse1": [0.0, 1e-3, -1e-3]})
    resets = resets or {name: 10e-6 for name in found}
    boosts = boosts or {name: 0.0 for name in found}
    if current is not None:
        for run in found.values():
            run.current = current
    return reference.figures(record(), found_cell(), found, spread, resets, 6.5e-4, boosts)


@pytest.mark.parametrize("length, listed", [(512 * 50e-9, False), (513 * 50e-9 - 1e-12, True)])
def test_a_reset_just_past_512_periods_is_listed(length, listed):
    result = figures(runs(), resets={"tt": 1e-6, "ss_hot": length, "ff_cold": 1e-6})
    rows = [row for row in reference.misses(result) if row[0] == "kakapo:miss:reference_reset"]
    assert bool(rows) is listed and all(row[1] == "ss_hot" for row in rows)


@pytest.mark.parametrize("current, listed", [(0.799e-6 * 16, False), (0.801e-6 * 16, True)])
def test_a_share_just_past_its_line_is_listed(current, listed):
    result = figures(runs(), current=current)
    assert bool([row for row in reference.misses(result) if row[0] == "budget:current"]) is listed


def test_the_gain_follows_the_cells_k_and_the_boost_counts_over_a_conversion():
    found = runs()
    found["ss_hot"].charge = 90e-15 * 1.01
    result = figures(found, resets={name: 20e-6 for name in found}, boosts={name: 30e-6 for name in found})

    # G = N slope / K: 1 % more K is 1 % less gain
    assert result["corners"]["ss_hot"]["gain"] == pytest.approx(1200.0 / 1.01, rel=1e-4)

    # 30 uA for 20 us of 224.8 us, and 12 uA standing, over 16 columns
    share = (12e-6 + 30e-6 * 20e-6 / 224.8e-6) / 16
    assert result["corners"]["tt"]["share_ua"] == pytest.approx(share * 1e6, abs=1e-4)
    assert result["gain_sigma_pct"] == pytest.approx(math.hypot(0.065, result["mismatch"]["step_sigma_pct"]),
                                                     rel=1e-3)


# ---------------------------------------------------------------- records


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the column's predictions"),
    ("{", "give no drawn_step_fc"),
    ('{"corners": {}}', "give no drawn_step_fc"),
])
def test_a_missing_or_garbled_column_record_is_refused(tmp_path, text, message):
    path = tmp_path / "predictions.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KakapoError, match=message):
        reference.column_record(path)


def test_a_column_record_with_no_positive_k_is_refused(tmp_path):
    corners = {name: {"drawn_step_fc": -90.0 if name == "ff_cold" else 90.0, "slope_ff": 105.5, "dvref_mv": 445.6}
               for name in ("tt", "ss_hot", "ff_cold")}
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps({"corners": corners, "spec": {"gain": 1203.2, "bits": 10},
                                "sizes": {"preload_mv": 0.6, "units": {"packet": 2, "reference": 4}}}))
    with pytest.raises(KakapoError, match="not positive"):
        reference.column_record(path)


# ---------------------------------------------------------------- reset


def reset_log(settle_at=10, points=reference.RESET_POINTS, taps=(0.2206, 0.2194), early=(0.2206, 0.2194),
              supply=(-12e-6, -40e-6)):
    lines = [f"taps {taps[0]} {taps[1]} {early[0]} {early[1]}", f"supply {supply[0]:g} {supply[1]:g}"]
    for index in range(points):
        time = reference.RESET_SPAN * (index + 1) / points
        error = 5e-3 if index < settle_at else 0.0
        lines.append(f"point {index} {time:g} {taps[0] + error:.7f} {taps[1] - error:.7f}")
    return "\n".join(lines) + "\n"


def test_the_reset_length_is_the_first_point_from_which_both_plates_stay():
    length = reference.reset_length(reset_log(settle_at=10))
    assert length == pytest.approx(reference.RESET_SPAN * 11 / reference.RESET_POINTS)


@pytest.mark.parametrize("log, message", [
    (reset_log(settle_at=reference.RESET_POINTS), "too short"),
    (reset_log(early=(0.2208, 0.2194)), "still move"),
    (reset_log().replace("taps", "tops"), "no taps"),
    (reset_log().replace("point 7 ", "point 9 "), "reset run"),
])
def test_a_reset_run_that_does_not_settle_or_is_garbled_is_refused(log, message):
    with pytest.raises(KakapoError, match=message):
        reference.reset_length(log)


def test_the_boost_is_the_supply_that_the_reset_adds():
    assert reference.reset_boost(reset_log()) == pytest.approx(28e-6)
    with pytest.raises(KakapoError, match="not a drawn current"):
        reference.reset_boost(reset_log(supply=(-40e-6, -12e-6)))
    with pytest.raises(KakapoError, match="no supply"):
        reference.reset_boost("taps 1 1 1 1\n")


# ---------------------------------------------------------------- mismatch


def test_a_mismatch_run_that_drew_nothing_is_refused():
    log = "".join(f"sample {index} 0.445 0.001 0.002 0.003\n" for index in range(reference.SAMPLES))
    with pytest.raises(KakapoError, match="no mismatch"):
        reference.mismatch_figures(log)


# ---------------------------------------------------------------- solve


def test_the_solve_scales_the_middle_until_k_is_its_aim():
    calls = []

    def runner(kit, name, process, temperature, paths, found, folder, **keywords):
        # K in proportion to the middle's share of the string, as dVREF is
        rs = design.sheet(KIT)
        share = found.segment("vref1_vref2").resistance(rs) / sum(s.resistance(rs) for s in found.ladder)
        calls.append((name, keywords.get("start") is not None))
        return reference.Bench(name, share * 1.8, 200e-15 * share, 12e-6, (0.0, 0.0), (0.9, 0.5, 0.9, 0.5, 0.22),
                               [share * 1.8])

    found, results, trials = reference.solve(KIT, "/nonexistent", "", 50e-15, 0.95, 0.5, 0.6e-3, runner=runner)
    assert results["tt"].charge == pytest.approx(50e-15, rel=reference.SOLVE_TOLERANCE / 100)
    assert set(results) == {"tt", "ss_hot", "ff_cold"}

    # later passes and the other corners start from where a run ended
    assert calls[0] == ("tt", False) and all(started for _, started in calls[1:])


def test_a_solve_whose_k_does_not_follow_the_middle_is_refused():
    def runner(kit, name, process, temperature, paths, found, folder, **keywords):
        return reference.Bench(name, 0.45, 90e-15, 12e-6, (0.0, 0.0), (0.9, 0.5, 0.9, 0.5, 0.22), [0.45])

    with pytest.raises(KakapoError, match="did not move"):
        reference.solve(KIT, "/nonexistent", "", 50e-15, 0.95, 0.5, 0.6e-3, runner=runner)


def test_a_solve_that_does_not_converge_in_its_passes_is_refused():
    count = []

    def runner(kit, name, process, temperature, paths, found, folder, **keywords):
        # K that jumps about its aim whatever the middle does
        count.append(1)
        charge = 50e-15 * (1.1 if len(count) % 2 else 0.95)
        return reference.Bench(name, 0.45, charge, 12e-6, (0.0, 0.0), (0.9, 0.5, 0.9, 0.5, 0.22), [0.45])

    with pytest.raises(KakapoError, match="passes"):
        reference.solve(KIT, "/nonexistent", "", 50e-15, 0.95, 0.5, 0.6e-3, runner=runner, passes=2)


# ---------------------------------------------------------------- against hand figures


def operating_point(tmp_path, cell):
    deck = "\n".join(["* reference cell at its operating point", *packets.models(KIT, "tt", 27.0),
                      ".include reference.spice", "Vdd vdd 0 1.8", "Vss vss 0 0",
                      "xcell vref1 vref2 coarse1 coarse2 vcm_high vcm vcm_low vss vdd vss reference_cell",
                      ".control", "op", "let drawn = -i(Vdd)", "echo drawn $&drawn", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path, "op", files={".spiceinit": packets.SPICEINIT,
                                                 "reference.spice": reference.netlist(cell)})
    return float(re.search(r"^drawn\s+(\S+)", log, re.M)[1])


def test_the_cells_standing_current_by_hand(tmp_path):
    cell = found_cell()

    # the string, two bias branches, and the tails as multiples of one bias finger
    fingers = sum(cell.buffers[name]["fingers"] for name in ("n_tail", "low_tail", "p_tail"))
    hand = reference.LADDER_CURRENT + 2 * reference.BIAS_CURRENT + fingers * reference.BIAS_CURRENT
    drawn = operating_point(tmp_path, cell)
    assert 0.75 < drawn / hand < 1.35, (drawn, hand)


def test_the_coarse_buffers_offset_sigma_by_hand(tmp_path):
    cell = found_cell()
    spread = reference.mismatch(KIT, cell, tmp_path)
    n = pelgrom.load(LUT, KIT.name, "nfet_01v8").a_vt
    p = pelgrom.load(LUT, KIT.name, "pfet_01v8").a_vt

    # the pair and the mirror, each a pair of the table's A_VT over sqrt(W L),
    # the mirror referred through equal currents in weak inversion
    pair, load = cell.buffers["n_input"], cell.buffers["n_load"]
    area = lambda size: size["w"] * size["l"] * size["fingers"]
    hand = math.hypot(n / math.sqrt(area(pair)), p / math.sqrt(area(load)))
    sigma = float(np.std(spread.offsets["coarse1"], ddof=1))
    assert 0.6 < sigma / hand < 1.6, (sigma, hand)


# ---------------------------------------------------------------- planted fault


def test_a_coarse_line_not_stepped_moves_the_line_past_its_limit(tmp_path):
    # tt and ff_cold from the operating point with a short settling, since
    # the whole bench at three corners moved 1.8 % against the 0.3 % line
    sizes = ROOT / "tests" / "cases" / "reference_sizes.toml"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "coarse_not_stepped.patch")], cwd=copy,
                   check=True, capture_output=True)
    script = (
        "import sys, json\n"
        "from pathlib import Path\n"
        "from concurrent.futures import ThreadPoolExecutor\n"
        "from kakapo_sizer import kit as kits\n"
        "from kakapo_sizer.column import design, switches, reference\n"
        "kit = kits.resolve('sky130A')\n"
        f"paths = design.netlist(switches.read_sizes(Path({str(sizes)!r})))\n"
        "cell = reference.cell(kit, 0.95, 0.95 - 0.4456, 0.6e-3)\n"
        "with ThreadPoolExecutor(2) as pool:\n"
        "    runs = {n: pool.submit(reference.bench, kit, n, p, t, paths, cell, Path(sys.argv[1]) / n, settle=4)\n"
        "            for n, p, t in reference.CORNERS if n in ('tt', 'ff_cold')}\n"
        "    runs = {n: f.result() for n, f in runs.items()}\n"
        "print(json.dumps(reference.line_errors(runs)))\n")
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "runs")], cwd=tmp_path, capture_output=True,
                          text=True, env={"PYTHONPATH": str(copy / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin",
                                          "PDK_ROOT": str(KIT.root.parent), "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stderr[-2000:]
    errors = json.loads(done.stdout.strip().splitlines()[-1])
    assert max(abs(value) for value in errors.values()) > reference.LINE_LIMIT, errors


# ---------------------------------------------------------------- command


def test_the_command_writes_nothing_on_a_garbled_record(tmp_path):
    from click.testing import CliRunner
    from kakapo_sizer.cli import main
    (tmp_path / "predictions.json").write_text("{")
    result = CliRunner().invoke(main, ["reference", "--out", str(tmp_path / "build"), "--column",
                                       str(tmp_path / "predictions.json"), "--sizes",
                                       str(ROOT / "tests" / "cases" / "reference_sizes.toml")])
    assert result.exit_code == 1 and "give no drawn_step_fc" in result.output
    assert not (tmp_path / "build" / "reference").exists()


def test_the_mismatch_deck_seeds_its_draws_before_the_first():
    # rndseed in .spiceinit did not repeat the draws of two runs; setseed does
    deck = reference.mismatch_deck(KIT, seed=7)
    assert deck.index("setseed 7") < deck.index("repeat")
