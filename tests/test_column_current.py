# =============================================================================
# test_column_current.py  column current part by part
# =============================================================================

import json

import pytest
from click.testing import CliRunner

from kakapo_sizer.cli import main
from kakapo_sizer.column import current
from kakapo_sizer.errors import KakapoError


CORNERS = ("tt", "ss_hot", "ff_cold")


# ---------------------------------------------------------------- records


def records(transient=8.0, logic=0.7, raw=8.0, cload=10.0):
    """Parts of 2.5 + 0.8 + 2.0 + 0.6 + 0.9 + logic uA at every corner, the transient given."""
    column = {"spec": {"fclk": 20e6}, "sizes": {"ladder": {"current_ua": 0.8}},
              "corners": {name: {"packet_current_ua": 2.5} for name in CORNERS},
              "transient": {name: {"supply_ua": transient} for name in CORNERS}}
    main_record = {"spec": {"cload_ff": cload}, "corners": {name: {"charge_fc": 400.0} for name in CORNERS}}
    common = {"corners": {name: {"current_ua": 0.6} for name in CORNERS}}
    sinks = {"corners": {name: {"current_ua": 0.9} for name in ("tt", "ss", "ff")}}
    logic = {"corners": {name: {"current_ua": logic, "raw_ff": raw} for name in CORNERS}}
    cell = {"corners": {name: {"share_ua": 0.8} for name in CORNERS}}
    return {"column": column, "main": main_record, "common": common, "sinks": sinks, "logic": logic,
            "reference": cell}


def written(tmp_path, found):
    paths = {}
    for name, record in found.items():
        paths[name] = tmp_path / f"{name}.json"
        if record is not None:
            paths[name].write_text(record if isinstance(record, str) else json.dumps(record))
    return paths


def checked(tmp_path, found):
    return current.record(*current.parts(written(tmp_path, found)))


# ---------------------------------------------------------------- parts


def test_the_main_comparator_draws_its_charge_at_the_cycle_rate_by_hand(tmp_path):
    # 400 fC a decision at 20 MHz / 4 is 2.0 uA
    found, transients, loads, cload, measured = current.parts(written(tmp_path, records()))
    assert found["ss_hot"]["main comparator"] == pytest.approx(2.0, rel=1e-9)
    assert sum(found["tt"].values()) == pytest.approx(2.5 + 0.8 + 2.0 + 0.6 + 0.9 + 0.7)
    assert transients["ff_cold"] == 8.0 and loads["tt"] == 8.0 and cload == 10.0


def test_parts_that_meet_every_limit_are_written(tmp_path):
    result = checked(tmp_path, records())
    assert current.refusals(result) == [] and current.misses(result) == []
    assert result["corners"]["tt"]["sum_ua"] == pytest.approx(7.5)


@pytest.mark.parametrize("transient, met", [
    (7.5 / 1.15 * 1.001, True), (7.5 / 1.15 * 0.999, False),
    (7.5 / 0.85 * 0.999, True), (7.5 / 0.85 * 1.001, False)])
def test_a_sum_just_past_its_agreement_either_way_is_listed(tmp_path, transient, met):
    result = checked(tmp_path, records(transient=transient))
    assert all(row["met"] is met for row in result["agreement"])
    listed = [row for row in current.misses(result) if row[0] == "kakapo:miss:column_current_parts"]
    assert len(listed) == (0 if met else 3)
    assert current.refusals(result) == []


@pytest.mark.parametrize("transient, refused", [
    (7.5 / 2 * 1.001, False), (7.5 / 2 * 0.999, True),
    (7.5 * 2 * 0.999, False), (7.5 * 2 * 1.001, True)])
def test_a_sum_a_factor_of_2_off_either_way_is_refused(tmp_path, transient, refused):
    result = checked(tmp_path, records(transient=transient))
    assert bool(current.refusals(result)) is refused


def test_a_raw_input_just_past_the_comparator_load_is_refused(tmp_path):
    assert current.refusals(checked(tmp_path, records(raw=10.0))) == []
    found = records(raw=9.0)
    found["logic"]["corners"]["ff_cold"]["raw_ff"] = 10.01
    result = checked(tmp_path, found)
    assert result["load"]["corner"] == "ff_cold"
    assert "raw input of 10.01 fF at ff_cold exceeds the 10 fF" in current.refusals(result)[0]


@pytest.mark.parametrize("order", [(9.99, 10.01), (10.01, 9.99)])
def test_the_current_row_is_listed_at_the_corner_past_it(tmp_path, order):
    found = records(transient=8.0)
    found["column"]["transient"]["tt"]["supply_ua"], found["column"]["transient"]["ss_hot"]["supply_ua"] = order
    found["logic"]["corners"]["tt"]["current_ua"] = found["logic"]["corners"]["ss_hot"]["current_ua"] = 2.6
    listed = current.misses(checked(tmp_path, found))
    assert [row[:2] for row in listed] == [("column:spec:current", "tt" if order[0] > 10 else "ss_hot"),
                                           ("budget:current", "ss_hot")]


@pytest.mark.parametrize("logic, listed", [(2.51, True), (2.49, False)])
def test_the_logic_line_of_2_5_ua_just_past_is_listed_at_ss_hot_only(tmp_path, logic, listed):
    # the other corners past the line, and the sums within 15 % of 9 uA
    found = records(transient=9.0)
    for name, value in (("tt", 2.6), ("ss_hot", logic), ("ff_cold", 2.6)):
        found["logic"]["corners"][name]["current_ua"] = value
    expected = [("budget:current", "ss_hot", "logic and switch drive", logic, 2.5)] if listed else []
    assert current.misses(checked(tmp_path, found)) == expected


# ---------------------------------------------------------------- bad records


@pytest.mark.parametrize("name, text, message", [
    ("column", None, "cannot read the column's predictions"),
    ("logic", None, "check it first with kakapo-sizer logic"),
    ("main", "{", "main comparator's predictions .* is not JSON"),
    ("sinks", json.dumps({"corners": {}}), "gives no corners.tt.current_ua"),
    ("logic", json.dumps({"corners": {name: {"current_ua": 0.5} for name in CORNERS}}), "raw_ff"),
    ("common", json.dumps({"corners": {name: {"current_ua": "high"} for name in CORNERS}}), "current_ua"),
    ("common", json.dumps({"corners": {name: {"current_ua": float("nan")} for name in CORNERS}}),
     "not a positive number"),
    ("common", json.dumps({"corners": {name: {"current_ua": True} for name in CORNERS}}), "current_ua"),
])
def test_a_missing_or_garbled_record_is_refused(tmp_path, name, text, message):
    found = records()
    found[name] = text
    with pytest.raises(KakapoError, match=message):
        current.parts(written(tmp_path, found))


def test_the_command_writes_nothing_on_a_refusal(tmp_path):
    paths = written(tmp_path, records(transient=3.0))
    words = ["current", "--out", str(tmp_path / "build")]
    for option, name in (("--column", "column"), ("--comparator", "main"), ("--common-mode", "common"),
                         ("--sinks", "sinks"), ("--logic", "logic"), ("--reference", "reference")):
        words += [option, str(paths[name])]
    result = CliRunner().invoke(main, words)
    assert result.exit_code == 1 and "sum to 2.500 times the transient" in result.output
    assert not (tmp_path / "build" / "current").exists()

    (tmp_path / "column.json").write_text(json.dumps(records(transient=7.5)["column"]))
    result = CliRunner().invoke(main, words)
    assert result.exit_code == 0, result.output
    assert sorted(path.name for path in (tmp_path / "build" / "current").iterdir()) == ["current.json",
                                                                                       "current.txt"]


def test_the_transient_swaps_the_ladder_for_the_cells_share_by_hand(tmp_path):
    # 9 uA measured with a 0.8 uA ladder, and a share of 0.3 uA: 8.5 uA
    found = records(transient=9.0)
    for name in CORNERS:
        found["reference"]["corners"][name]["share_ua"] = 0.3
    result = checked(tmp_path, found)
    assert result["corners"]["tt"]["transient_ua"] == pytest.approx(8.5)
    assert result["corners"]["tt"]["measured_ua"] == pytest.approx(9.0)
    assert result["corners"]["tt"]["parts_ua"]["references"] == pytest.approx(0.3)


def test_a_missing_reference_record_is_refused(tmp_path):
    found = records()
    found["reference"] = None
    with pytest.raises(KakapoError, match="size it first with kakapo-sizer reference"):
        current.parts(written(tmp_path, found))
