# =============================================================================
# test_spice.py  ngspice runs and printed figures
# =============================================================================

import shutil
from pathlib import Path

import pytest

from kakapo_sizer import spice
from kakapo_sizer.errors import KakapoError


CASES = Path(__file__).parent / "cases"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ---------------------------------------------------------------- figures


def test_figures_reads_measures_and_prints():
    found = spice.figures((CASES / "figures.txt").read_text(), ["t_int_s", "drain_bias_v", "strobe_s"])
    assert found == {"t_int_s": 1.02844e-09, "drain_bias_v": 0.228602, "strobe_s": 3.005e-08}


def test_figures_ignores_lines_not_asked_for():
    found = spice.figures((CASES / "figures.txt").read_text(), ["t_int_s"])
    assert list(found) == ["t_int_s"]


def test_a_garbled_number_is_refused():
    with pytest.raises(KakapoError, match="t_int_s no finite number"):
        spice.figures((CASES / "figures_garbled.txt").read_text(), ["t_int_s", "drain_bias_v"])


def test_a_failed_measure_is_refused():
    with pytest.raises(KakapoError, match="latched_s no finite number"):
        spice.figures((CASES / "figures_failed.txt").read_text(), ["latched_s"])


def test_a_missing_figure_is_refused():
    with pytest.raises(KakapoError, match="gives noise_uv"):
        spice.figures((CASES / "figures.txt").read_text(), ["t_int_s", "noise_uv"])


def test_a_nan_is_refused():
    with pytest.raises(KakapoError, match="no finite number"):
        spice.figures("noise_uv = nan\n", ["noise_uv"])


def test_two_values_of_one_name_are_refused():
    with pytest.raises(KakapoError, match="printed twice"):
        spice.figures("noise_uv = 1.0\nnoise_uv = 2.0\n", ["noise_uv"])


# ---------------------------------------------------------------- runs


@needs_ngspice
def test_a_clean_run_leaves_deck_log_and_output(tmp_path):
    out = tmp_path / "run"
    log = spice.run((CASES / "divider.sp").read_text(), out, "divider")
    assert spice.figures(log, ["middle_v"])["middle_v"] == pytest.approx(0.5, rel=1e-9)
    assert sorted(item.name for item in out.iterdir()) == ["divider.log", "divider.sp", "result.txt"]


@needs_ngspice
def test_a_garbled_deck_fails_with_its_error_lines(tmp_path):
    out = tmp_path / "run"
    with pytest.raises(KakapoError, match=r"ngspice failed on garbled\.sp: .*not a valid resistor instance line"):
        spice.run((CASES / "garbled.sp").read_text(), out, "garbled")


@needs_ngspice
def test_a_garbled_deck_leaves_only_its_whole_log(tmp_path):
    out = tmp_path / "run"
    with pytest.raises(KakapoError):
        spice.run((CASES / "garbled.sp").read_text(), out, "garbled")
    # the deck wrote result.txt before it failed
    assert sorted(item.name for item in out.iterdir()) == ["garbled.log"]
    assert "Note: Simulation executed" in (out / "garbled.log").read_text()
    assert sorted(item.name for item in tmp_path.iterdir()) == ["run"]
