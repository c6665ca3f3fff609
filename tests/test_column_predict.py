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


# ---------------------------------------------------------------- main comparator


def main_record(sigma=4.0, time=15.0, times=(10.0, 13.0, 8.0), offset=3.1):
    corners = {name: {"noise_uv": 120.0 + index, "t_decide_ns": value}
               for index, (name, value) in enumerate(zip(CORNERS, times))}
    return {"spec": {"sigma_os_mv": sigma, "t_decide_ns": time}, "offset_mv": offset, "corners": corners}


def main_figures(tmp_path, record):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps(record))
    return predict.comparator_figures(path, CORNERS)


def test_the_main_comparator_at_the_column_limits_is_taken(tmp_path):
    offset, noise = main_figures(tmp_path, main_record())
    assert offset == pytest.approx(3.1e-3)
    assert noise == pytest.approx({"tt": 120e-6, "ss_hot": 121e-6, "ff_cold": 122e-6})


@pytest.mark.parametrize("record, message", [
    (main_record(sigma=4.01), "sized for 4.01 mV and 15 ns, looser than the column's 4 mV and 15 ns"),
    (main_record(time=15.01), "sized for 4 mV and 15.01 ns, looser"),
    (main_record(times=(10.0, 15.01, 8.0)), "decides past the column's 15 ns at ss_hot 15.010 ns"),
    (main_record(times=(15.01, 13.0, 8.0)), "decides past the column's 15 ns at tt 15.010 ns"),
])
def test_a_main_comparator_just_past_a_column_limit_is_refused(tmp_path, record, message):
    with pytest.raises(KakapoError, match=message):
        main_figures(tmp_path, record)


def test_a_missing_or_garbled_main_comparator_is_refused(tmp_path):
    with pytest.raises(KakapoError, match="size it first with kakapo-sizer comparator --name comparator_main"):
        predict.comparator_figures(tmp_path / "absent.json", CORNERS)
    record = main_record()
    del record["spec"]
    with pytest.raises(KakapoError, match="or no spec"):
        main_figures(tmp_path, record)
    record = main_record()
    record["corners"]["ff_cold"]["t_decide_ns"] = "slow"
    with pytest.raises(KakapoError, match="t_decide_ns of each corner"):
        main_figures(tmp_path, record)
    with pytest.raises(KakapoError, match="not positive"):
        main_figures(tmp_path, main_record(offset=0.0))
