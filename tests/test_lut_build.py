# =============================================================================
# test_lut_build.py  lut command, sweep files, devices, checks
# =============================================================================

import numpy as np
import pytest
from click.testing import CliRunner

from kakapo_sizer import kit
from kakapo_sizer.cli import main
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.lut import build, devices, opcheck, sweep


# ---------------------------------------------------------------- helpers


def run(*words, env=None):
    return CliRunner().invoke(main, ["lut", *words], env=env)


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def earlier(tmp_path):
    """A build folder holding an earlier lut, which a failed run must leave as it was."""
    lut = tmp_path / "build" / "lut"
    lut.mkdir(parents=True)
    (lut / "nfet_01v8_tt.npz").write_bytes(b"earlier table")
    return tmp_path / "build"


# ---------------------------------------------------------------- bad input


@pytest.mark.parametrize("words, message", [
    (("--pdk", "nokit"), "not a sky130 process kit"),
    (("--devices", "nfet_01v8,bogus_fet"), "unknown device 'bogus_fet'"),
    (("--devices", "nfet_01v8,,pfet_01v8"), "malformed"),
    (("--devices", "nfet_01v8, pfet_01v8"), "malformed"),
    (("--devices", "nfet_01v8;pfet_01v8"), "malformed"),
    (("--devices", "nfet_01v8,nfet_01v8"), "twice"),
    (("--corners", "tt,xx"), "unknown corner 'xx'"),
    (("--corners", "tt,tt_mm"), "unknown corner 'tt_mm'"),
    (("--corners", ""), "malformed"),
    (("-j", "0"), "no core"),
    (("--temp", "151"), "outside the -55 to 150 C"),
    (("--temp", "-56"), "outside the -55 to 150 C"),
])
def test_bad_input_ends_cleanly_and_leaves_the_build(earlier, words, message):
    before = snapshot(earlier)
    result = run("--out", str(earlier), *words)
    assert result.exit_code == 1, result.output
    assert result.output.startswith("kakapo-sizer: ") and message in result.output, result.output
    assert snapshot(earlier) == before


def test_a_failing_ngspice_ends_cleanly_and_leaves_the_build(earlier, tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: the fake ngspice of this test fails'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    before = snapshot(earlier)
    import os
    result = run("--out", str(earlier), "--devices", "nfet_01v8", "--corners", "tt", "-j", "1",
                 env={"PATH": f"{fake}:{os.environ['PATH']}"})
    assert result.exit_code == 1, result.output
    assert "ngspice failed" in result.output and "fake ngspice" in result.output
    assert snapshot(earlier) == before


def test_a_lost_ngspice_ends_cleanly_and_leaves_the_build(earlier, tmp_path):
    before = snapshot(earlier)
    result = run("--out", str(earlier), "--devices", "nfet_01v8", "--corners", "tt", env={"PATH": str(tmp_path)})
    assert result.exit_code == 1
    assert "ngspice is not on PATH" in result.output
    assert snapshot(earlier) == before


# ---------------------------------------------------------------- devices


def test_the_kit_gives_every_1v8_mos_device():
    found = devices.mos_devices(kit.resolve("sky130A"))
    assert {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt"} <= set(found)
    assert found["pfet_01v8_lvt"].lengths[0] == 0.35
    assert found["nfet_01v8"].lengths == (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
    assert found["pfet_01v8"].sign == -1 and found["nfet_01v8"].sign == 1


def test_the_reference_width_follows_the_bins():
    binned = [{"lmin": 0.35, "lmax": 0.5, "wmin": 0.42, "wmax": 3.0},
              {"lmin": 0.5, "lmax": 20.2, "wmin": 0.42, "wmax": 3.0}]
    assert devices.reference(binned) == (1.0, 0.35, 4.0)
    wide = [{"lmin": 0.16, "lmax": 0.187, "wmin": 5.395, "wmax": 1035.5}]
    assert devices.reference(wide) == (5.4, 0.16, 0.187)
    assert devices.reference([]) == (1.0, 0.15, 4.0)


def test_a_kit_name_with_its_prefix_is_accepted():
    chosen = devices.chosen_devices(kit.resolve("sky130A"), "sky130_fd_pr__pfet_01v8_lvt")
    assert [device.name for device in chosen] == ["pfet_01v8_lvt"]


# ---------------------------------------------------------------- sweep files


SMALL = devices.Device("nfet_01v8", "n", "nshort_model", 3.0, 4.0, 1.0)


def write_sweep(folder, mangle=None, flat=None):
    names = [sweep.vector(SMALL, sweep.instance(index, body), quantity)
             for index in range(len(SMALL.lengths)) for body in range(len(devices.VSB)) for quantity in sweep.SAVED]
    gate = sweep.gate_voltages()
    rising = 1 + 99 * gate / gate[-1]
    for drain in range(len(devices.VDS)):
        data = np.column_stack([gate] + [1e-6 * (column + 1) * (rising if flat is None else flat(rising))
                                         for column in range(len(names))])
        text = " v-sweep " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row) for row in data)
        if mangle and drain == 3:
            text = mangle(text)
        (folder / sweep.output(drain)).write_text(text + "\n")


def test_sweep_files_fill_the_grid(tmp_path):
    write_sweep(tmp_path)
    raw = sweep.read(tmp_path, SMALL)
    assert raw["id"].shape == (2, len(devices.VDS), len(devices.VSB), 181)
    # the first vector of the first instance is the current
    assert raw["id"][0, 5, 0, 0] == pytest.approx(1e-6)
    assert raw["gm"][0, 5, 0, 0] == pytest.approx(2e-6)
    assert raw["id"][0, 5, 1, 0] == pytest.approx(1e-6 * (len(sweep.SAVED) + 1))
    assert raw["id"][0, 5, 0, -1] == pytest.approx(1e-4)


def test_vectors_that_ignore_the_gate_are_refused(tmp_path):
    write_sweep(tmp_path, flat=lambda rising: np.ones_like(rising))
    with pytest.raises(KakapoError, match="do not follow the gate"):
        sweep.read(tmp_path, SMALL)


@pytest.mark.parametrize("mangle, message", [
    (lambda text: text.replace("1.0000000e-06", "1.0000000e-0x", 1), "not numbers"),
    (lambda text: text.replace("[gm]", "[gmb]", 1), "other vectors"),
    (lambda text: text.rsplit("\n", 1)[0], "rows"),
    (lambda text: text.replace("1.0000000e-06", "nan", 1), "finite"),
])
def test_garbled_sweep_files_are_refused(tmp_path, mangle, message):
    write_sweep(tmp_path, mangle)
    with pytest.raises(KakapoError, match=message):
        sweep.read(tmp_path, SMALL)


def test_a_missing_sweep_file_is_refused(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / sweep.output(2)).unlink()
    with pytest.raises(KakapoError, match="left no"):
        sweep.read(tmp_path, SMALL)


# ---------------------------------------------------------------- operating-point check


@pytest.mark.parametrize("ratio, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_operating_point_check_just_inside_and_past_two_percent(ratio, passed):
    measured = {"id": 1e-6, "gm": 2e-5, "cgg": 3e-15}
    guessed = dict(measured, gm=2e-5 * ratio)
    rows = {row["quantity"]: row for row in opcheck.compare(measured, guessed)}
    assert rows["gm"]["passed"] is passed
    assert rows["id"]["passed"] and rows["cgg"]["passed"]


def test_operating_point_check_without_a_value_fails():
    with pytest.raises(KakapoError, match="no cgg"):
        opcheck.compare({"id": 1e-6, "gm": 2e-5}, {"id": 1e-6, "gm": 2e-5, "cgg": 1e-15})
    with pytest.raises(KakapoError, match="no usable value"):
        opcheck.compare({"id": 0.0, "gm": 2e-5, "cgg": 1e-15}, {"id": 1e-6, "gm": 2e-5, "cgg": 1e-15})


def test_failures_name_each_failed_check():
    summary = {
        "opcheck": {"tt": {"nfet_01v8": {"rows": [{"quantity": "id", "error": 0.03, "passed": False},
                                                  {"quantity": "gm", "error": 0.001, "passed": True}]}}},
        "pelgrom": {"pfet_01v8": {"check": {"passed": False, "ratio": 1.41}},
                    "nfet_01v8": {"check": {"passed": True, "ratio": 1.0}}},
    }
    found = build.failures(summary)
    assert found == ["nfet_01v8 tt id lookup off by +3.00 %", "pfet_01v8 diode pair sigma 1.410 of the fit's offset"]


def test_table_names_carry_a_temperature_other_than_the_corners():
    assert build.table_name("pfet_01v8_lvt", "ss") == "pfet_01v8_lvt_ss.npz"
    assert build.table_name("pfet_01v8_lvt", "ss", 85.0) == "pfet_01v8_lvt_ss.npz"
    assert build.table_name("pfet_01v8_lvt", "ss", -40.0) == "pfet_01v8_lvt_ss_m40C.npz"
