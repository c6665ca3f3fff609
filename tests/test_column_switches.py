# =============================================================================
# test_column_switches.py  bucket block, switch figures and choices
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from kakapo_sizer import kit as kits
from kakapo_sizer.column import design, switches
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.lut.table import Table


ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LUT = ROOT / "build" / "lut"


@pytest.fixture(scope="module")
def kit():
    return kits.resolve("sky130A")


def widths(value=1.0, **changes):
    return {key: changes.get(key, value) for key in switches.CANDIDATES}


# ---------------------------------------------------------------- bucket block


def test_bucket_block_holds_its_ports_and_kit_devices_only():
    text = switches.buckets_netlist(414, switches.switch_set(widths()))
    assert re.search(r"^\.subckt buckets bucket_left bucket_right straight cross reset vcm_high vcm_low vss$",
                     text, re.M)
    assert " m=" not in text and " mult=" not in text
    assert set(re.findall(r"sky130_fd_pr__(\w+)", text)) == {"nfet_01v8", "cap_mim_m3_1"}
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*.+"]
    assert elements and all(line.startswith("X") for line in elements), "no element but a kit subcircuit"
    assert len(re.findall(r"^XCBUCKL_\d+ +plate_left +vss ", text, re.M)) == 414
    assert len(re.findall(r"^XCBUCKR_\d+ +plate_right +vss ", text, re.M)) == 414


def test_the_crossbar_and_the_reset_join_the_right_nodes():
    text = switches.buckets_netlist(2, switches.switch_set(widths()))
    for pattern in (r"^XMSTRAIGHTL +bucket_left +straight +plate_left +vss ",
                    r"^XMSTRAIGHTR +bucket_right +straight +plate_right +vss ",
                    r"^XMCROSSL +bucket_left +cross +plate_right +vss ",
                    r"^XMCROSSR +bucket_right +cross +plate_left +vss ",
                    r"^XMRESETL +plate_left +reset +vcm_high +vss ",
                    r"^XMRESETR +plate_right +reset +vcm_low +vss "):
        assert re.search(pattern, text, re.M), pattern

    # the reset taps never follow slt: no plate reaches the other tap
    assert not re.search(r"plate_left +reset +vcm_low", text) and not re.search(r"plate_right +reset +vcm_high", text)


def test_a_wide_switch_is_drawn_as_fingers():
    text = switches.buckets_netlist(2, switches.switch_set(widths(exchange=8.0)))
    fingers = re.findall(r"^XMSTRAIGHTL_\d+ .* w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58$", text, re.M)
    assert len(fingers) == 2


@pytest.mark.parametrize("units", [0, -3, 2.5, "414"])
def test_a_bucket_that_is_not_a_whole_count_is_refused(units):
    with pytest.raises(KakapoError, match="not a whole positive count"):
        switches.buckets_netlist(units, switches.switch_set(widths()))


def test_a_broken_bucket_template_is_refused():
    with pytest.raises(KakapoError, match="the buckets template failed"):
        switches.buckets_netlist(2, switches.switch_set(widths()), template="{{ nothing.here }}")


def test_a_bucket_block_without_its_switches_is_refused():
    with pytest.raises(KakapoError, match="needs the switch 'exchange'"):
        switches.buckets_netlist(2, {"reset": switches.device("nfet_01v8", 1.0)})


# ---------------------------------------------------------------- sizes


@pytest.mark.parametrize("total, fingers, finger", [(0.5, 1, 0.5), (4.0, 1, 4.0), (4.01, 2, 2.005), (32.0, 8, 4.0)])
def test_a_switch_splits_into_fingers_of_at_most_four_um(total, fingers, finger):
    size = switches.device("nfet_01v8", total)
    assert (size["fingers"], size["w"], size["l"]) == (fingers, pytest.approx(finger), 0.15)
    assert switches.width(size) == pytest.approx(total, abs=1e-3)


@pytest.mark.parametrize("total", [0.41, 0.0, -1.0, math.nan, "1"])
def test_a_switch_below_the_kit_width_is_refused(total):
    with pytest.raises(KakapoError, match="narrower than the kit's 0.42 um or not a width"):
        switches.device("nfet_01v8", total)


def test_the_gate_switches_pair_an_nfet_with_a_pfet():
    found = switches.switch_set(widths(gate=8.0))
    assert found["gate_n"]["kind"] == "nfet_01v8" and found["gate_p"]["kind"] == "pfet_01v8"
    assert switches.width(found["gate_n"]) == switches.width(found["gate_p"]) == 8.0
    assert found["precharge"]["kind"] == "pfet_01v8" and found["steer_n"]["kind"] == "nfet_01v8"


def test_a_missing_or_unknown_switch_is_refused():
    given = widths()
    del given["reset"]
    with pytest.raises(KakapoError, match="no width for the switches reset"):
        switches.switch_set(given)
    with pytest.raises(KakapoError, match="unknown switch 'bypass'"):
        switches.switch_set(widths() | {"bypass": 1.0})


def test_the_base_keeps_the_transfer_gates():
    base = {"transfer_n": {"kind": "nfet_01v8_lvt", "w": 3.0, "l": 0.15, "fingers": 1}}
    assert switches.switch_set(widths(), base)["transfer_n"] == base["transfer_n"]


def test_every_candidate_list_doubles_and_has_one_length():
    assert {len(values) for values in switches.CANDIDATES.values()} == {switches.LEVELS}
    for values in switches.CANDIDATES.values():
        assert all(later == pytest.approx(2 * earlier) for earlier, later in zip(values, values[1:]))


# ---------------------------------------------------------------- corners


def test_restricted_candidates_hold_one_width_of_each_search():
    widths = {key: values[2] for key, values in switches.CANDIDATES.items()}
    assert switches.restricted(widths) == {key: (value,) for key, value in widths.items()}


@pytest.mark.parametrize("change, message", [
    ({"precharge": 3.0}, "the precharge switch of 3 um is not one of the search's"),
    ({"reset": 16.0}, "the reset switch of 16 um is not one of the search's"),
    ({"spare": 1.0}, "must give a width for each of"),
])
def test_restricted_refuses_a_width_off_the_search_or_an_unknown_switch(change, message):
    widths = {key: values[0] for key, values in switches.CANDIDATES.items()} | change
    with pytest.raises(KakapoError, match=message):
        switches.restricted(widths)


def test_restricted_refuses_a_missing_switch():
    widths = {key: values[0] for key, values in switches.CANDIDATES.items() if key != "gate"}
    with pytest.raises(KakapoError, match="must give a width for each of"):
        switches.restricted(widths)


def test_sizing_refuses_unequal_candidate_lists(tmp_path):
    choices = dict(switches.CANDIDATES) | {"gate": (1.0, 2.0)}
    with pytest.raises(KakapoError, match="as many widths for each"):
        switches.size(None, tmp_path, None, 401, None, choices=choices)
    assert list(tmp_path.iterdir()) == []


def test_each_corner_loads_its_passives(kit):
    text = "\n".join(switches.models(kit, "ss_hot"))
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "parameters_cap_high.spice" in text and ".temp 85" in text
    text = "\n".join(switches.models(kit, "ff_cold"))
    assert "parameters_res_low.spice" in text and ".temp -40" in text
    with pytest.raises(KakapoError, match="unknown corner 'sf'"):
        switches.models(kit, "sf")


def test_the_mim_unit_of_each_corner_by_hand(kit):
    # 2 fF/um2 + 0.23 and 0.15 um + 0.095 of edge at the high corner
    assert switches.mim_unit(kit, "ss_hot") == pytest.approx(2.23e-15 * 5.245 ** 2, rel=1e-6)
    assert switches.mim_unit(kit, "tt") == pytest.approx(2.0e-15 * 5.15 ** 2, rel=1e-6)
    assert switches.mim_unit(kit, "tt") == pytest.approx(design.mim_unit(kit), rel=1e-9)
    assert switches.mim_unit(kit, "ff_cold") == pytest.approx(1.78e-15 * 5.055 ** 2, rel=1e-6)


def test_a_passive_parameter_that_is_garbled_is_refused(tmp_path):
    folder = tmp_path / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*x}\n")
    fake = kits.Kit("sky130A", tmp_path)
    with pytest.raises(KakapoError, match="gives no sw_cap_mim_ca"):
        switches.corner_parameter(fake, "tt", "cap", "sw_cap_mim_ca")
    with pytest.raises(KakapoError, match="cannot read"):
        switches.corner_parameter(fake, "tt", "res", "sw_sky130_fd_pr__res_xhigh_po_rs")


# ---------------------------------------------------------------- ladder by hand


def test_the_ladder_by_hand_of_two_bodies():
    text = (CASES / "switches_ladder.spice").read_text()
    taps, resistances = switches.ladder_by_hand(text, 2000.0, 1.0)
    effective = 2.85 - 0.056
    head = 188.2 / (effective + 1.41)
    top = 2 * head + 2000.0 * (50 - 0.0592) / effective
    bottom = 2 * head + 2000.0 * (25 - 0.0592) / effective
    assert taps["tap"] == pytest.approx(1.8 * bottom / (top + bottom))
    assert resistances["tap"] == pytest.approx(top * bottom / (top + bottom))
    assert switches.count_units(text, "ladder", "XCTAPTAP") == 1


def test_the_drawn_ladder_by_hand_against_its_segments(kit):
    units = {"packet": 2, "reference": 4, "bucket": 414}
    unit = design.mim_unit(kit)
    ladder = design.ladder(kit, 0.4255, 0.000514, unit, current=3e-6)
    text = switches.renderer(design.Sizes(12, 24, units, ladder, (3.0, 3.0)))(switches.level(0))
    taps, resistances = switches.ladder_by_hand(text, design.sheet(kit), 1.0)
    rs = design.sheet(kit)
    above = sum(segment.resistance(rs) for segment in ladder.segments[:3])
    below = sum(segment.resistance(rs) for segment in ladder.segments[3:])
    assert resistances["vcm_high"] == pytest.approx(above * below / (above + below), rel=1e-6)
    assert taps["vref1"] == pytest.approx(0.95, abs=2e-3)
    assert taps["vcm"] == pytest.approx(0.22, abs=1e-3)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "holds no ladder subcircuit"),
    (".subckt ladder a vdd vss\nXC a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends ladder\n", "no res_xhigh_po body"),
    (".subckt ladder a vdd vss\nXR vdd a vss sky130_fd_pr__res_xhigh_po l=5\n.ends ladder\n", "gives no w and l"),
])
def test_a_ladder_that_cannot_be_read_is_refused(text, message):
    with pytest.raises(KakapoError, match=message):
        switches.ladder_by_hand(text, 2000.0, 1.0)


def test_the_reset_by_hand():
    found = switches.reset_by_hand(70e3, 25e-12, (0.2205, 0.2195), decoupling=3e-12)
    tau = 70e3 * 53e-12
    assert found["tau_common_us"] == pytest.approx(tau * 1e6)
    assert found["coupled_us"] == pytest.approx(tau * math.log(0.03 / 1e-4) * 1e6)
    assert found["alone_us"] == pytest.approx(70e3 * 25e-12 * math.log((0.38 - 0.2205) / 1e-4) * 1e6)


# ---------------------------------------------------------------- waves

NAMES = ["v(a)", "v(b)", "@m.xs.xm1.msky130_fd_pr__nfet_01v8[id]"]


def written(tmp_path, *changes):
    text = (CASES / "switches_waves.txt").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_waves_are_read_by_name(tmp_path):
    waves = switches.read_waves(written(tmp_path), NAMES, stop=4e-9)
    assert waves["time"][-1] == pytest.approx(4e-9)
    assert waves["v(b)"][2] == pytest.approx(0.165)
    assert switches.at(waves, "v(b)", 1.5e-9) == pytest.approx(0.1375)


@pytest.mark.parametrize("changes, names, stop, message", [
    ((), NAMES + ["v(c)"], None, "lack v\\(c\\)"),
    ((("1.65000000e-01", "1.6500x000e-01"),), NAMES, None, "not a number"),
    ((("1.65000000e-01", "nan"),), NAMES, None, "not finite"),
    ((("1.65000000e-01", "inf"),), NAMES, None, "not finite"),
    ((("1.65000000e-01  5.50000000e-05", "5.50000000e-05"),), NAMES, None, "holds 3 values, not 4"),
    ((("2.00000000e-09  2.20000000e-01", "0.50000000e-09  2.20000000e-01"),), NAMES, None, "does not rise"),
    ((), NAMES, 5e-9, "end at 4.0 ns, before 5.0 ns"),
    ((("time ", "tim "),), NAMES, None, "not a time column"),
])
def test_bad_waves_are_refused(tmp_path, changes, names, stop, message):
    with pytest.raises(KakapoError, match=message):
        switches.read_waves(written(tmp_path, *changes), names, stop)


def test_missing_or_empty_waves_are_refused(tmp_path):
    with pytest.raises(KakapoError, match="cannot read the waves"):
        switches.read_waves(tmp_path / "none.txt", NAMES)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(KakapoError, match="are empty"):
        switches.read_waves(tmp_path / "empty.txt", NAMES)


def test_a_time_outside_the_run_is_refused(tmp_path):
    waves = switches.read_waves(written(tmp_path), NAMES)
    with pytest.raises(KakapoError, match="lies outside the run"):
        switches.at(waves, "v(a)", 5e-9)


# ---------------------------------------------------------------- figures of an event
# a linear switch of R onto C from 0.6 V towards vdd, its drain on the far
# node, then a step of the floating node after it opens

R, C, STEP_DOWN = 20.0e3, 250e-15, -3e-3
WINDOW = (2.5e-9, 47.5e-9)
SIZES = {"precharge": switches.device("pfet_01v8", 1.0)}
EVENT = switches.Event("precharge", "test", (("xs.xm1", "precharge"),), -1, "vdd", "store", WINDOW,
                       load="store", floating="store")
PROBE = "@m.xs.xm1.msky130_fd_pr__pfet_01v8[id]"


def settling(r=R, c=C, sign=-1):
    t = np.linspace(0.0, 60e-9, 60001)
    tau = r * c
    far = np.where(t < WINDOW[0], 0.6, 1.8 - 1.2 * np.exp(-(t - WINDOW[0]) / tau))
    flowing = np.where((t >= WINDOW[0]) & (t <= WINDOW[1]), (1.8 - far) / r, 0.0)
    end = 1.8 - 1.2 * math.exp(-(WINDOW[1] - WINDOW[0]) / tau)
    far = np.where(t > WINDOW[1], end + STEP_DOWN * np.clip((t - WINDOW[1]) / 1e-9, 0, 1), far)
    return {"time": t, "v(vdd)": np.full_like(t, 1.8), "v(store)": far, PROBE: sign * flowing}


def test_the_figures_of_a_settling_switch_by_hand():
    found = switches.measure(settling(), EVENT, SIZES)
    assert found.peak == pytest.approx(1.2, rel=1e-3) and found.rise == pytest.approx(1.2, rel=1e-3)
    assert found.residue == pytest.approx(1.2 * math.exp(-45e-9 / (R * C)), rel=1e-3)
    assert found.residue > 1e-4
    assert found.r_on == pytest.approx(R, rel=1e-3)
    assert found.tau == pytest.approx(R * C, rel=1e-3)
    assert found.load == pytest.approx(C, rel=1e-3)
    assert found.injection == pytest.approx(STEP_DOWN, rel=1e-6)


def test_a_device_drawn_the_other_way_gives_the_same_figures():
    # drain at near: the same current reads with the opposite sign of [id]
    turned = switches.Event(*[getattr(EVENT, name) for name in ("switch", "name", "devices")], 1,
                            *[getattr(EVENT, name) for name in ("near", "far", "window")], load="store",
                            floating="store")
    found = switches.measure(settling(sign=1), turned, SIZES)
    assert found.r_on == pytest.approx(R, rel=1e-3) and found.load == pytest.approx(C, rel=1e-3)


def test_a_far_node_above_the_near_one_peaks_but_does_not_rise():
    waves = settling()
    waves["v(store)"] = 3.6 - waves["v(store)"]
    waves[PROBE] = -waves[PROBE]
    found = switches.measure(waves, EVENT, SIZES)
    assert found.peak == pytest.approx(1.2, rel=1e-3) and found.rise == pytest.approx(found.residue, rel=1e-6)
    assert found.rise == pytest.approx(-1.2 * math.exp(-45e-9 / (R * C)), rel=1e-3)
    assert found.r_on == pytest.approx(R, rel=1e-3)


def test_a_switch_that_never_settles_through_the_probe_reads_nan_not_zero():
    found = switches.measure(settling(r=100e3), EVENT, SIZES)
    assert math.isnan(found.r_on) and math.isnan(found.tau)
    assert found.residue > switches.PROBE


def test_fingers_add_their_currents():
    sizes = {"precharge": switches.device("pfet_01v8", 8.0)}
    waves = settling()
    flowing = waves.pop(PROBE)
    for finger in (1, 2):
        waves[f"@m.xs.xm1_{finger}.msky130_fd_pr__pfet_01v8[id]"] = flowing / 2
    assert switches.measure(waves, EVENT, sizes).r_on == pytest.approx(R, rel=1e-3)


def test_a_window_without_points_is_refused():
    waves = {name: values[::20000] for name, values in settling().items()}
    with pytest.raises(KakapoError, match="too few points in the window of test"):
        switches.measure(waves, EVENT, SIZES)


def test_the_events_cover_every_switch_and_each_phase_once():
    found = switches.events()
    assert {event.switch for event in found} == set(switches.CANDIDATES) - {"reset"}
    names = [event.name for event in found]
    assert len(names) == len(set(names))

    # the drain reset after the 0 of cycle 2, the dump in cycle 2 only
    assert "drain to VCM in PHI1 of cycle 3" in names
    assert [name for name in names if "vss" in name] == ["drain to vss in PHI2 of cycle 2",
                                                         "drain to vss in PHI4 of cycle 2"]

    # after the half switch each bucket goes through its cross switch
    crossing = [event for event in found if event.switch == "exchange" and "cycle 4" in event.name]
    assert crossing and all("cross" in event.devices[0][0] for event in crossing)
    assert all(event.far == "xbuckets.plate_right" for event in crossing if event.near == "bucket_left")


# ---------------------------------------------------------------- choices and limits


def judged(values, limit=0.01):
    return [switches.Judgement("precharge", "test", value, limit, "LSB", str(index))
            for index, value in enumerate(values)]


@pytest.mark.parametrize("values, index, met", [
    ((0.03, 0.009, 0.004), 1, True),
    ((0.009, 0.03, 0.004), 0, True),
    ((0.03, 0.02, 0.015), 2, False),
    ((0.015, 0.02, 0.03), 0, False),
    ((math.nan, 0.02, 0.03), 1, False),
])
def test_the_smallest_candidate_that_meets_else_the_least(values, index, met):
    assert switches.choose(judged(values)) == (index, met)


def test_no_candidate_is_refused():
    with pytest.raises(KakapoError, match="no candidate was judged"):
        switches.choose([])


@pytest.mark.parametrize("values, expected", [((1.0, 3.0, 2.0), 3.0), ((3.0, 1.0, 2.0), 3.0), ((1.0, math.nan), math.nan)])
def test_the_worst_is_the_largest_and_nan_is_worst(values, expected):
    found = switches.worst(list(values))
    assert found == expected or (math.isnan(found) and math.isnan(expected))


def figures_of(residue, load=C, switch="precharge", name="test"):
    event = switches.Event(switch, name, (("xs.xm1", switch),), -1, "vdd", "store", WINDOW, load="store",
                           floating="store")
    return switches.Figures(event, 1.0, residue, R, R * C, load, 1.0, 0.0)


@pytest.mark.parametrize("share, met", [(0.0099, True), (0.0101, False)])
def test_a_residue_charge_just_past_the_limit_fails(share, met):
    residue = share * switches.LSB_CHARGE / C
    judgement = switches.judge("precharge", [figures_of(residue / 2, name="small"), figures_of(-residue)])
    assert judgement.value == pytest.approx(share) and judgement.met is met and judgement.worst == "test"


def test_each_residue_takes_the_load_of_its_own_node():
    big = switches.Event("precharge", "C_REF", (("xs.xm1", "precharge"),), -1, "vdd", "store", WINDOW,
                         load="store", floating="store")
    small = switches.Event("precharge", "C_LEFT", (("xt.xm1", "precharge"),), -1, "vdd", "left", WINDOW,
                           load="left", floating="left")
    residue = 0.005 * switches.LSB_CHARGE / C
    found = [switches.Figures(small, 1.0, 1.5 * residue, R, R * C, C / 2, 1.0, 0.0),
             switches.Figures(big, 1.0, residue, R, R * C, C, 1.0, 0.0)]
    charges = dict((name, value) for value, name in switches.residue_charges(found, "precharge"))
    assert charges == pytest.approx({"C_LEFT": 0.0075 / 2, "C_REF": 0.005})
    assert switches.judge("precharge", list(reversed(found))).worst == "C_REF"


def tap_waves(dvref=0.42):
    t = np.linspace(0.0, 1.2e-6, 121)
    return {"time": t, "v(vref1)": np.full_like(t, 0.95), "v(vref2)": np.full_like(t, 0.95 - dvref)}


@pytest.mark.parametrize("share, met", [(0.99e-4, True), (1.01e-4, False)])
def test_a_gate_just_past_its_tap_limit_fails(share, met):
    event = switches.Event("gate", "M15", (("xs.xm1", "gate_n"),), 1, "vref1", "gate", WINDOW)
    found = [switches.Figures(event, 0.4, -share * 0.42, 3e3, 1e-9, 1e-13, 0.4, 0.0)]
    judgement = switches.judge("gate", found, tap_waves())
    assert judgement.value == pytest.approx(share) and judgement.met is met


@pytest.mark.parametrize("share, met", [(0.0999, True), (0.1001, False)])
def test_a_reset_switch_just_past_its_share_fails(share, met):
    reset = switches.ResetFigures("w1", share * 70e3, 20e-6, 400, 25e-12, (0.2205, 0.2195), (0.0, 0.0), 0.16)
    assert switches.judge("reset", reset=reset, thevenin=70e3).met is met


def test_a_reset_without_the_ladder_is_refused():
    reset = switches.ResetFigures("w1", 3e3, 20e-6, 400, 25e-12, (0.2205, 0.2195), (0.0, 0.0), 0.16)
    with pytest.raises(KakapoError, match="without the ladder's Thevenin resistance"):
        switches.judge("reset", reset=reset, thevenin=None)


@pytest.mark.parametrize("share, met", [(0.0099, True), (0.0101, False)])
def test_a_series_change_just_past_the_limit_fails(share, met):
    changes = {1.0: (share * switches.LSB_CHARGE, -0.5 * share * switches.LSB_CHARGE)}
    judgement = switches.judge("exchange", changes=changes, width_um=1.0)
    assert judgement.value == pytest.approx(share) and judgement.met is met and judgement.worst.startswith("K,")

    # the image packet judged too, whichever is larger
    changes = {1.0: (0.5 * share * switches.LSB_CHARGE, -share * switches.LSB_CHARGE)}
    judgement = switches.judge("exchange", changes=changes, width_um=1.0)
    assert judgement.met is met and judgement.worst.startswith("image packet")


def test_the_drain_switches_take_the_larger_of_residue_and_series_change():
    event = switches.Event("steer_n", "drain reset", (("xs.xm1", "steer_n"),), -1, "vcm", "drain", WINDOW,
                           load="drain", floating="drain")
    drain = {1.0: 20e-15}
    residue = 0.02 * switches.LSB_CHARGE / 20e-15
    found = [switches.Figures(event, 0.2, residue, 1e3, 1e-10, 30e-15, 0.2, 0.0)]
    small = {1.0: (0.001 * switches.LSB_CHARGE, math.nan)}
    judgement = switches.judge("steer_n", found, changes=small, width_um=1.0, drain=drain)
    assert judgement.value == pytest.approx(0.02) and not judgement.met and judgement.worst == "drain reset"
    large = {1.0: (0.03 * switches.LSB_CHARGE, math.nan)}
    judgement = switches.judge("steer_n", found, changes=large, width_um=1.0, drain=drain)
    assert judgement.value == pytest.approx(0.03) and judgement.figure == "K against twice the width"
    with pytest.raises(KakapoError, match="no drain capacitance"):
        switches.judge("steer_n", found, changes=small, width_um=2.0, drain=drain)


def test_a_series_width_without_its_double_is_refused():
    with pytest.raises(KakapoError, match="against twice its width"):
        switches.judge("exchange", changes={1.0: (0.0, 0.0)}, width_um=2.0)
    with pytest.raises(KakapoError, match="gives no image packet"):
        switches.judge("exchange", changes={1.0: (0.0, math.nan)}, width_um=1.0)


def test_a_pair_of_copies_holds_each_series_switch_at_its_width_and_twice_it():
    copies = switches.pair(widths(steer_n=1.0, exchange=2.0))
    assert [(copy.label, copy.width) for copy in copies] == [("steer_n_1x", 1.0), ("steer_n_2x", 2.0),
                                                             ("exchange_1x", 2.0), ("exchange_2x", 4.0)]
    assert switches.width(copies[1].switches["steer_n"]) == 2.0 and switches.width(copies[1].switches["exchange"]) == 2.0
    found = {"steer_n_1x": (10e-18, 0, 0, math.nan), "steer_n_2x": (4e-18, 0, 0, math.nan),
             "exchange_1x": (3e-18, 0, 0, 2e-18), "exchange_2x": (1e-18, 0, 0, 3e-18)}
    changes = switches.changes_of(found, widths(steer_n=1.0, exchange=2.0))
    assert changes["steer_n"][1.0][0] == pytest.approx(6e-18) and math.isnan(changes["steer_n"][1.0][1])
    assert changes["exchange"][2.0] == pytest.approx((2e-18, -1e-18))


@pytest.mark.parametrize("measured, hand, message", [
    (1.31, 1.0, "past 30%"), (0.69, 1.0, "past 30%"), (-1.0, 1.0, "no comparable values"),
    (math.nan, 1.0, "no comparable values"), (1.0, 0.0, "no comparable values"),
])
def test_a_figure_past_its_second_computation_is_refused(measured, hand, message):
    with pytest.raises(KakapoError, match=message):
        switches.agreement("test", measured, hand, 0.30)


def test_a_figure_inside_its_second_computation_passes():
    assert switches.agreement("test", 1.29, 1.0, 0.30) == pytest.approx(0.29)


# ---------------------------------------------------------------- renaming


def test_renamed_subcircuits_keep_their_instances_apart():
    text = ".subckt ladder a vdd vss\nXR a vdd vss r\n.ends ladder\n.subckt paths a\nX1 a b ladder\n.ends paths\n"
    found = switches.renamed(text, "w2")
    assert ".subckt ladder_w2 a vdd vss" in found and ".ends ladder_w2" in found
    assert "X1 a b ladder_w2" in found and ".subckt paths_w2 a" in found


def test_units_and_fingers_are_counted_inside_their_subcircuit():
    text = (".subckt reference_packet a\nXCREF_1 a vss c\nXCREF_2 a vss c\nXM14_1 a\nXM14_2 a\n.ends\n"
            ".subckt other a\nXCREF_3 a vss c\n.ends\n")
    assert switches.count_units(text, "reference_packet", "XCREF") == 2
    assert switches.count_fingers(text, "reference_packet", "XM14") == 2
    with pytest.raises(KakapoError, match="holds no XCPACKET units"):
        switches.count_units(text, "reference_packet", "XCPACKET")
    with pytest.raises(KakapoError, match="holds no subcircuit signal_packet"):
        switches.count_units(text, "signal_packet", "XCPACKET")


def test_a_device_of_one_finger_counts_as_a_finger_but_not_as_a_unit():
    text = ".subckt reference_packet a\nXM14 a b c d m\nXCREF_1 a vss c\n.ends\n"
    assert switches.count_fingers(text, "reference_packet", "XM14") == 1
    with pytest.raises(KakapoError, match="holds no XM14 units"):
        switches.count_units(text, "reference_packet", "XM14")


# ---------------------------------------------------------------- one switch in ngspice
# a 1/0.15 nfet from a step of 0.22 V onto 100 fF and onto 10 pF at ss_hot;
# each kind of figure of a run against the lut's tables or by hand

BENCH_NAMES = ["v(near)", "v(fast)", "v(slow)", "@m.xf.xm1.msky130_fd_pr__nfet_01v8[id]",
               "@m.xs.xm1.msky130_fd_pr__nfet_01v8[id]", "i(vgate)"]
RISE = 0.1e-9                       # s, of the step and of the gate's fall
BENCH_SIZES = {"steer_n": switches.device("nfet_01v8", 1.0)}


def bench_event(instance, far):
    return switches.Event("steer_n", far, ((f"{instance}.xm1", "steer_n"),), 1, "near", far, WINDOW, load=far,
                          floating=far)


@pytest.fixture(scope="module")
def bench(kit, tmp_path_factory):
    from kakapo_sizer.column import packets
    lines = ["* one switch onto bench capacitors", *switches.models(kit, "ss_hot"), switches.OPTIONS,
             ".subckt switch near far gate vss",
             "XM1 near gate far vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             ".ends switch",
             "Vnear near 0 pwl(0 0 2.5n 0 2.6n 0.22)", "Vgate gate 0 pwl(0 1.8 47.5n 1.8 47.6n 0)",
             "xf near fast gate 0 switch", "Cfast fast 0 100f", "xs near slow gate 0 switch", "Cslow slow 0 10p",
             ".save " + " ".join(BENCH_NAMES), ".control", "set wr_singlescale", "set wr_vecnames",
             "tran 0.01n 60n", "wrdata waves.txt " + " ".join(BENCH_NAMES), ".endc", ".end", ""]
    folder = tmp_path_factory.mktemp("switch")
    switches.run("\n".join(lines), folder, "switch", {".spiceinit": packets.SPICEINIT})
    waves = switches.read_waves(folder / "waves.txt", BENCH_NAMES, 60e-9)
    # the gate's charge as it falls, both switches alike
    released = switches.integral(waves["time"], waves["i(vgate)"], WINDOW[1], WINDOW[1] + switches.FLOAT_TIME) / 2
    return (switches.measure(waves, bench_event("xf", "fast"), BENCH_SIZES),
            switches.measure(waves, bench_event("xs", "slow"), BENCH_SIZES), released)


@pytest.fixture(scope="module")
def nfet():
    return Table.load(LUT / "nfet_01v8_ss.npz", "sky130A", "nfet_01v8", "ss", 85.0)


def test_r_on_of_the_run_against_the_lut(bench, nfet):
    # triode at the probe: the source on the capacitor 10 mV below the step,
    # the table's least VDS of 50 mV standing for 10 mV
    fast, _, _ = bench
    source = 0.22 - switches.PROBE
    hand = 0.05 / float(nfet.look("id_w", 0.15, 0.05, source, vgs=1.8 - source))
    assert fast.r_on == pytest.approx(hand, rel=0.15)


def test_load_tau_peak_and_residue_of_the_run_by_hand(bench):
    fast, slow, _ = bench

    # 100 fF and the switch's own junction
    assert fast.load == pytest.approx(100e-15, rel=0.05)
    assert fast.tau == pytest.approx(fast.r_on * fast.load, rel=0.20)

    # a ramp of RISE into R C leaves at most V tau / RISE (1 - exp(-RISE / tau)) across
    tau = fast.r_on * fast.load
    assert fast.peak == pytest.approx(0.22 * tau / RISE * (1 - math.exp(-RISE / tau)), rel=0.15)
    assert slow.peak == pytest.approx(0.22, rel=0.01)

    # 10 pF settles over the phase on the R_on read near its end
    hand = 0.22 * math.exp(-(WINDOW[1] - WINDOW[0]) / (slow.r_on * 10e-12))
    assert slow.residue == pytest.approx(hand, rel=0.30)


def test_injection_of_the_run_by_hand(bench):
    # the gate gives its positive charge back to its source as it falls, and
    # a fast edge sends half of the opposite charge to each side of the switch
    fast, _, released = bench
    assert released > 0
    assert fast.injection * fast.load == pytest.approx(-released / 2, rel=0.40)


# ---------------------------------------------------------------- runs kept


def test_a_run_with_the_same_deck_and_files_is_kept(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(switches.spice, "run", lambda deck, folder, name, minutes, files: calls.append(name))
    (tmp_path / "column.sp").write_text("deck")
    (tmp_path / "paths.spice").write_text("paths")
    (tmp_path / "waves.txt").write_text("time\n")
    switches.run("deck", tmp_path, "column", {"paths.spice": "paths"})
    assert calls == []

    # another deck, another file or no waves run again
    switches.run("other deck", tmp_path, "column", {"paths.spice": "paths"})
    switches.run("deck", tmp_path, "column", {"paths.spice": "other paths"})
    (tmp_path / "waves.txt").unlink()
    switches.run("deck", tmp_path, "column", {"paths.spice": "paths"})
    assert calls == ["column"] * 3


# ---------------------------------------------------------------- reset figures
# both plates settle on their taps with tau; the reset opens RESET_TAIL before the end

TAU_RESET = 3e-6


def reset_waves(stop, tau=TAU_RESET, current=2e-6):
    t = np.linspace(0.0, stop, 20001)
    on = np.clip((t - switches.RESET_EDGE) / tau, 0, None)
    high, low = 0.2205, 0.2195
    sizes = switches.switch_set(widths())
    waves = {"time": t, "v(xbuckets_w1.plate_left)": high + 0.1595 * np.exp(-on),
             "v(xbuckets_w1.plate_right)": low - 0.0995 * np.exp(-on),
             "v(high_w1)": np.full_like(t, high), "v(low_w1)": np.full_like(t, low)}
    for side in ("l", "r"):
        name, = switches.probes(switches.reset_event("w1", side), sizes)
        waves[name] = np.full_like(t, current)
    return waves, sizes


def test_the_reset_settles_where_the_farther_plate_comes_within_its_error():
    stop = 40e-6
    waves, sizes = reset_waves(stop)
    found = switches.reset_figures(waves, "w1", sizes, stop)
    settle = TAU_RESET * math.log(0.1595 / switches.RESET_ERROR)
    assert found.settle == pytest.approx(settle, rel=1e-3)
    assert found.periods == math.ceil(settle / switches.MASTER)
    assert found.taps == pytest.approx((0.2205, 0.2195))


def test_a_reset_that_has_not_settled_before_it_opens_is_refused():
    stop = 20e-6
    waves, sizes = reset_waves(stop)
    with pytest.raises(KakapoError, match="leaves the plates .* from their taps"):
        switches.reset_figures(waves, "w1", sizes, stop)


def test_a_reset_switch_without_current_is_refused():
    waves, sizes = reset_waves(40e-6, current=0.0)
    with pytest.raises(KakapoError, match="carries no current"):
        switches.reset_figures(waves, "w1", sizes, 40e-6)


# ---------------------------------------------------------------- table


def record_of(value):
    row = {key: 1.0 for key in ("r_on_kohm", "load_ff", "phase_ns", "tau_ns", "residue_uv", "peak_mv", "rise_mv",
                                "injection_fc", "junction_ff")}
    corner = {switch: dict(row) for switch in switches.CANDIDATES}
    corner["exchange"]["tau_ns"] = math.nan
    corner["reset"] |= {"periods": 400, "settle_us": 20.0, "share": 0.05,
                        "hand": {"coupled_us": 19.5, "thevenin_kohm": 70.0}}
    corner["exchange"] |= {"swap_fc": {"left": 0.8, "right": 0.7}, "swap_k": 1e-3}
    corner |= {"k_fc": 94.0, "dvref_mv": 425.0}
    return {"chosen_um": widths(), "corners": {"ss_hot": corner},
            "limits": [{"corner": "ss_hot", "switch": "gate", "figure": "gate against its tap", "value": value,
                        "limit": 1e-4, "unit": "of dVREF", "met": value <= 1e-4}],
            "checks": [{"corner": "ss_hot", "check": "reset", "difference": 0.02, "limit": 0.25, "failure": None}]}


def test_the_table_marks_a_miss_and_a_figure_it_lacks():
    text = switches.table(record_of(2e-4))
    assert "MISSED" in text and "reset 400 master periods (20.00 us)" in text
    exchange = next(line for line in text.splitlines() if line.strip().startswith("exchange"))
    assert " - " in exchange
    assert "MISSED" not in switches.table(record_of(0.5e-4)).split("check")[0]


# ---------------------------------------------------------------- part 1's sizes


def sizes_text(*changes):
    text = (CASES / "switches_sizes.toml").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    return text


def test_part_one_sizes_render_the_paths_as_design_does(kit, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text())
    sizes = switches.read_sizes(path)
    assert [segment.name for segment in sizes.ladder.segments][:2] == ["vdd_vref1", "vref1_vref2"]
    assert sizes.ladder.current == pytest.approx(3e-6) and sizes.units["bucket"] == 414
    render = switches.renderer(sizes)
    assert render(design.switch_sizes(sizes)) == design.netlist(sizes)

    # the switches given replace part 1's, the transfer gates stay
    text = render(switches.switch_set(widths(precharge=2.0)))
    assert re.search(r"^XMPRE +store +precharge_b +vdd +vdd +sky130_fd_pr__pfet_01v8 w=2 ", text, re.M)
    assert re.search(r"^XMTRN +store +transfer +source .* w=3 l=0.15", text, re.M)


@pytest.mark.parametrize("changes, message", [
    ((('name     = "vref1_vref2"', 'name     = "vref2_vref1"'),), "holds vref2_vref1 where vref1_vref2 belongs"),
    ((("current_ua = 3.0\n", ""),), "lack 'current_ua'"),
    ((("fingers    = 24", "fingers    = "),), "garbled"),
])
def test_part_one_sizes_that_are_garbled_are_refused(tmp_path, changes, message):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text(*changes))
    with pytest.raises(KakapoError, match=message):
        switches.read_sizes(path)
    with pytest.raises(KakapoError, match="cannot read the sizes"):
        switches.read_sizes(tmp_path / "none.toml")


# ---------------------------------------------------------------- review finds


def test_a_ladder_without_its_bottom_segment_is_refused(tmp_path):
    text = sizes_text()
    start = text.index('[[ladder.segment]]\nname     = "vcm_low_vss"')
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[text.index("[ladder.tap_units]"):])
    with pytest.raises(KakapoError, match="holds 5 segments, not the 6 from vdd to vss"):
        switches.read_sizes(path)


@pytest.mark.parametrize("start, fits", [((0.2201, 0.2200), False), ((0.2205, 0.2199), True)])
def test_a_reset_that_starts_within_its_target_of_the_taps_is_refused(start, fits):
    # taps' midpoint 0.22 V, target 0.1 mV
    if fits:
        assert switches.reset_by_hand(70e3, 25e-12, (0.2205, 0.2195), start=start)["coupled_us"] > 0
    else:
        with pytest.raises(KakapoError, match="give the reset no settling"):
            switches.reset_by_hand(70e3, 25e-12, (0.2205, 0.2195), start=start)


def test_sizing_refuses_empty_candidate_lists(tmp_path):
    with pytest.raises(KakapoError, match="as many widths for each"):
        switches.size(None, tmp_path, None, 401, None, choices={key: () for key in switches.CANDIDATES})


@pytest.mark.parametrize("r_on, met", [(4.9e3, True), (5.1e3, False)])
def test_the_final_reset_replaces_its_limit_row(tmp_path, monkeypatch, r_on, met):
    # R_th 50 kohm on the final ladder: 10 % is 5 kohm
    hand = {"thevenin_kohm": 50.0, "tau_common_us": 1.0, "coupled_us": 12.0, "alone_us": 1.0, "tau_alone_us": 1.0}
    final = switches.ResetFigures("chosen", r_on, 12e-6, 240, 21e-12, (0.2205, 0.2195), (1e-5, -1e-5), 0.15)
    monkeypatch.setattr(switches, "reset_run", lambda *arguments: ({"chosen": final}, hand))
    stale = {"corner": "tt", "switch": "reset", "figure": "R_on against the tap's Thevenin resistance",
             "value": 0.03, "limit": 0.1, "unit": "of R_th", "met": True, "worst": "w0p5"}
    record = {"corners": {corner: {"k_fc": 90.0, "reset": {"r_on_kohm": 3.0, "junction_ff": 0.3}}
                          for corner in switches.CORNERS},
              "limits": [dict(stale, corner=corner) for corner in switches.CORNERS], "checks": []}
    monkeypatch.setattr(switches, "table", lambda record: "")
    found = switches.reset_at(None, tmp_path, record, {}, "", 401)
    row = [limit for limit in found["limits"] if limit["corner"] == "tt"][0]
    assert row["value"] == pytest.approx(r_on / 50e3) and row["met"] is met and row["worst"] == "chosen"
    assert found["corners"]["tt"]["reset"]["r_on_kohm"] == pytest.approx(r_on / 1e3)
    assert found["corners"]["tt"]["reset"]["junction_ff"] == 0.3
    assert found["corners"]["tt"]["reset"]["share"] == pytest.approx(r_on / 50e3)
