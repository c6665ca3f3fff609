# =============================================================================
# test_predictions.py  prediction check against sign-off figures
# =============================================================================

import json

import pytest
from click.testing import CliRunner

from kakapo_sizer import predictions as check
from kakapo_sizer.cli import main
from kakapo_sizer.errors import KakapoError


# ---------------------------------------------------------------- fixtures
# A sign-off folder as signoff leaves it, with measured figures that the
# predictions below match exactly unless a test moves one.

MEASURED = {
    ("offset_sigma", "tt"): 2.0,
    ("decision_time", "tt"): 4.0, ("decision_time", "ss_hot"): 5.0, ("decision_time", "ff_cold"): 3.0,
    ("input_noise", "tt"): 170.0, ("input_noise", "ss_hot"): 200.0, ("input_noise", "ff_cold"): 150.0,
}
CURRENT = {"tt": 14.0, "ss_hot": 15.0, "ff_cold": 13.0}          # uA at 50 MHz


def where(corner):
    return "tt, sigma of 40 samples" if corner == "tt" else corner


def predicted(scale=None):
    scale = scale or {}
    corners = {}
    for corner in check.CORNERS:
        corners[corner] = {
            "t_decide_ns": MEASURED["decision_time", corner] * scale.get(f"decision_time/{corner}", 1),
            "noise_uv":    MEASURED["input_noise", corner] * scale.get(f"input_noise/{corner}", 1),
            "charge_fc":   CURRENT[corner] * 20 * scale.get(f"charge/{corner}", 1),
        }
    return {"format": 1, "offset_mv": 2.0 * scale.get("offset_sigma/tt", 1), "corners": corners}


@pytest.fixture
def folder(tmp_path):
    report = tmp_path / "signoff" / "report.json"
    (report.parent / "spec").mkdir(parents=True)
    report.write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {"status": "pass"}}}))
    lines = ["row,where,value,unit,netlist"]
    for (row, corner), value in MEASURED.items():
        shown = f'"{where(corner)}"' if corner == "tt" and row == "offset_sigma" else corner
        lines.append(f"{row},{shown},{value},x,layout")
    (report.parent / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, current in CURRENT.items():
        log = report.parent / "spec" / "comparator_delay" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"t_decide_ns = 4.0\ncurrent_ua = {current}\n")
    (tmp_path / "pending").write_text("kakapo:miss:*   own test cases that fail\n")
    return tmp_path


def write(folder, scale=None, rows=()):
    path = folder / "predictions.json"
    path.write_text(json.dumps(predicted(scale)))
    pending = folder / "pending"
    pending.write_text("\n".join([f"kakapo:prediction:{row}   a miss" for row in rows] + ["kakapo:miss:*  x"]) + "\n")
    return path, folder / "signoff" / "report.json", pending


def run(folder, scale=None, rows=()):
    found = check.items(*write(folder, scale, rows)[:2])
    return found, check.judge(found, list(rows))


# ---------------------------------------------------------------- limits


def test_exact_predictions_hold(folder):
    found, failures = run(folder)
    assert len(found) == 10 and all(item.holds for item in found) and failures == []


@pytest.mark.parametrize("ratio, holds", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_just_inside_and_past_thirty_percent(folder, ratio, holds):
    found, failures = run(folder, {"decision_time/ss_hot": ratio})
    item = next(item for item in found if item.name == "decision_time/ss_hot")
    assert item.ratio == pytest.approx(ratio)
    assert item.holds is holds
    assert (failures == []) is holds


def test_charge_comes_from_the_delay_bench_current(folder):
    found, _ = run(folder)
    charge = next(item for item in found if item.name == "charge/ss_hot")
    # 15 uA over the 20 ns of one 50 MHz period is 300 fC
    assert charge.measured == pytest.approx(300.0)


def test_a_listed_miss_passes(folder):
    _, failures = run(folder, {"input_noise/tt": 1.5}, rows=["input_noise/tt"])
    assert failures == []


def test_a_wildcard_row_covers_a_miss(folder):
    _, failures = run(folder, {"input_noise/ff_cold": 0.5}, rows=["*"])
    assert failures == []


def test_an_unlisted_miss_fails(folder):
    _, failures = run(folder, {"offset_sigma/tt": 1.5}, rows=["input_noise/tt"])
    assert any("offset_sigma/tt misses" in failure for failure in failures)
    assert any("remove the row" in failure for failure in failures)


def test_a_listed_row_that_now_holds_fails(folder):
    _, failures = run(folder, rows=["decision_time/*"])
    assert failures == ["nothing misses under the pending row kakapo:prediction:decision_time/*; remove the row"]


# ---------------------------------------------------------------- bad input


def test_a_missing_report_fails(folder):
    predictions, report, _ = write(folder)
    report.unlink()
    with pytest.raises(KakapoError, match="no sign-off report"):
        check.items(predictions, report)


def test_a_report_without_a_spec_run_fails(folder):
    predictions, report, _ = write(folder)
    report.write_text(json.dumps({"verdict": "FAIL", "checks": {"spec": {"status": "n/a"}}}))
    with pytest.raises(KakapoError, match="no spec check that ran"):
        check.items(predictions, report)


def test_a_garbled_value_fails(folder):
    predictions, report, _ = write(folder)
    values = report.parent / "spec" / "values.csv"
    values.write_text(values.read_text().replace("5.0", "five"))
    with pytest.raises(KakapoError, match="not row, where and a number"):
        check.items(predictions, report)


def test_a_missing_corner_fails(folder):
    predictions, report, _ = write(folder)
    values = report.parent / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "ff_cold" not in line) + "\n")
    with pytest.raises(KakapoError, match="no decision_time at ff_cold"):
        check.items(predictions, report)


def test_garbled_predictions_fail(folder):
    predictions, report, _ = write(folder)
    predictions.write_text("{ not json")
    with pytest.raises(KakapoError, match="garbled"):
        check.items(predictions, report)
    predictions.write_text(json.dumps(dict(predicted(), offset_mv=-1)))
    with pytest.raises(KakapoError, match="not a positive number"):
        check.items(predictions, report)


def test_a_delay_log_without_its_current_fails(folder):
    predictions, report, _ = write(folder)
    (report.parent / "spec" / "comparator_delay" / "tt" / "run.log").write_text("t_decide_ns = 4.0\n")
    with pytest.raises(KakapoError, match="current_ua"):
        check.items(predictions, report)


# ---------------------------------------------------------------- command


def test_command_fails_on_an_unlisted_miss_and_passes_when_listed(folder):
    predictions, report, pending = write(folder, {"charge/tt": 2.0})
    words = ["predictions", "--predictions", str(predictions), "--report", str(report), "--pending", str(pending)]
    result = CliRunner().invoke(main, words)
    assert result.exit_code == 1 and "charge/tt misses" in result.output
    pending.write_text("kakapo:prediction:charge/tt   measured half the predicted charge\n")
    result = CliRunner().invoke(main, words)
    assert result.exit_code == 0 and "PREDICTIONS PASS" in result.output
