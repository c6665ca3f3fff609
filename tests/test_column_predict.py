# =============================================================================
# test_column_predict.py  inputs of the loop predictions
# =============================================================================

import json

import pytest

from kakapo_sizer.column import predict
from kakapo_sizer.errors import KakapoError


CORNERS = ("tt", "ss_hot", "ff_cold")


def sinks_record(**changes):
    corner = {"charge_fc": {"0.2": 316.1, "0.22": 315.0}, "slope_fc_per_v": 1.24, "pair_sigma_booster_fc": 6.0}
    corner |= changes
    return {"corners": {name: dict(corner) for name in ("tt", "ss", "ff")}}


# ---------------------------------------------------------------- sinks


def test_the_sinks_record_is_read_by_process_corner(tmp_path):
    record = sinks_record()
    record["corners"]["ss"]["slope_fc_per_v"] = -4.14
    path = tmp_path / "sinks.json"
    path.write_text(json.dumps(record))
    found = predict.sink_figures(path, CORNERS)
    assert found["tt"] == pytest.approx((315e-15, 1.24e-15, 6e-15))
    assert found["ss_hot"][1] == pytest.approx(-4.14e-15)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("{", "gives no charge"),
    (json.dumps({"corners": {}}), "gives no charge"),
    (json.dumps(sinks_record(charge_fc={"0.2": 316.1})), "gives no charge"),
    (json.dumps(sinks_record(slope_fc_per_v="steep")), "gives no charge"),
    (json.dumps(sinks_record(pair_sigma_booster_fc=0.0)), "not positive"),
    (json.dumps(sinks_record(charge_fc={"0.22": -1.0})), "not positive"),
])
def test_a_missing_or_garbled_sinks_record_is_refused(tmp_path, text, message):
    path = tmp_path / "sinks.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KakapoError, match=message):
        predict.sink_figures(path, CORNERS)


# ---------------------------------------------------------------- common-mode comparator


def common_mode_check(*met):
    return json.dumps({"limits": [{"figure": f"figure {index}", "met": value} for index, value in enumerate(met)]})


def test_the_common_mode_offset_is_read_in_volts(tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps({"offset_mv": 6.5}))
    (tmp_path / "common_mode.json").write_text(common_mode_check(True, True))
    assert predict.common_offset(path) == pytest.approx(6.5e-3)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the common-mode comparator's check"),
    ("{", "gives no met of each limit"),
    ('{"limits": [{"figure": "decision time"}]}', "gives no met of each limit"),
    (common_mode_check(), "since it holds none"),
    (common_mode_check(True, False), "does not meet figure 1"),
    (common_mode_check(False, True), "does not meet figure 0"),
    (common_mode_check(True, "yes"), "does not meet figure 1"),
])
def test_a_missing_garbled_or_missed_common_mode_check_is_refused(tmp_path, text, message):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps({"offset_mv": 6.5}))
    if text is not None:
        (tmp_path / "common_mode.json").write_text(text)
    with pytest.raises(KakapoError, match=message):
        predict.common_offset(path)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"), ("[]", "no offset_mv"), ('{"offset_mv": "large"}', "no offset_mv"),
    ('{"offset_mv": 0}', "not positive"), ('{"offset_mv": NaN}', "not positive")])
def test_a_missing_or_garbled_common_mode_offset_is_refused(tmp_path, text, message):
    path = tmp_path / "predictions.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KakapoError, match=message):
        predict.common_offset(path)
