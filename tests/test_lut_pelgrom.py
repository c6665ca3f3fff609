# =============================================================================
# test_lut_pelgrom.py  pair extraction, fit, diode check, seed
# =============================================================================

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from kakapo_sizer import kit, spice
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.lut import devices, pelgrom, sweep


LVT    = devices.Device("pfet_01v8_lvt", "p", "plowvt_model", 0.35, 4.0, 1.0)
GATE   = np.round(np.arange(181) * 0.01, 6)
DRAWS  = 400


# ---------------------------------------------------------------- synthetic pairs
# Each device draws its own VT and beta; the pair difference has sqrt(2) of that


def ekv(gate, vt, beta):
    softplus = np.logaddexp(0, (gate - vt) / (2 * 1.3 * 0.02585))
    return 2 * 1.3 * beta * 0.02585 ** 2 * softplus ** 2


def synthetic_currents(device_vt_sigma, device_beta_sigma, seed=3):
    random = np.random.default_rng(seed)
    currents = np.empty((DRAWS, len(pelgrom.AREAS), 2, len(GATE)))
    for index, area in enumerate(pelgrom.AREAS):
        width, length = pelgrom.geometry(LVT, area)
        for draw in range(DRAWS):
            for side in range(2):
                vt = 0.4 + random.normal() * device_vt_sigma / math.sqrt(width * length)
                beta = 100e-6 * width / length * (1 + random.normal() * device_beta_sigma / math.sqrt(width * length))
                currents[draw, index, side] = ekv(GATE, vt, beta)
    return currents


def test_a_vt_is_that_of_the_pair_difference():
    # 10 mV um a device is 14.14 mV um for the difference of two
    rows = pelgrom.pair_sigmas(LVT, GATE, synthetic_currents(10e-3, 0.0))
    a_vt = pelgrom.fit([row["area_um2"] for row in rows], [row["sigma_vt_v"] for row in rows])
    assert a_vt == pytest.approx(math.sqrt(2) * 10e-3, rel=0.06)


def test_a_beta_is_that_of_the_pair_difference():
    rows = pelgrom.pair_sigmas(LVT, GATE, synthetic_currents(5e-3, 0.01))
    a_beta = pelgrom.fit([row["area_um2"] for row in rows], [row["sigma_beta"] for row in rows])
    assert a_beta == pytest.approx(math.sqrt(2) * 0.01, rel=0.06)


def test_a_pure_vt_mismatch_gives_no_beta():
    rows = pelgrom.pair_sigmas(LVT, GATE, synthetic_currents(10e-3, 0.0))
    assert max(row["sigma_beta"] for row in rows) < 1e-3


# ---------------------------------------------------------------- fit


def test_fit_by_hand():
    # sigma = 12 mV um / sqrt(area) at 1, 4 and 16 um2
    assert pelgrom.fit([1, 4, 16], [12e-3, 6e-3, 3e-3]) == pytest.approx(12e-3, rel=1e-12)
    # x = 1, 0.5, 0.25; sum xy = 0.0135 + 0.0035 + 0.001 = 0.018; sum xx = 1.3125
    assert pelgrom.fit([1, 4, 16], [13.5e-3, 7e-3, 4e-3]) == pytest.approx(0.018 / 1.3125, rel=1e-12)


def test_fit_refuses_too_few_or_bad_sigmas():
    for areas, sigmas in (([1, 4], [1e-2, 5e-3]), ([1, 4, 16], [1e-2, math.nan, 1e-3]), ([1, 4, 16], [1e-2, -1e-3, 1e-3])):
        with pytest.raises(KakapoError, match="three or more finite"):
            pelgrom.fit(areas, sigmas)


# ---------------------------------------------------------------- diode check


def diode_spread(sigma, count=2000, seed=5):
    random = np.random.default_rng(seed)
    values = random.normal(size=(count, 2))
    values = (values - values.mean(axis=0)) / values.std(axis=0, ddof=1)
    # two independent columns of unit spread give a difference of sqrt(2)
    difference = (values[:, 0] - values[:, 1])
    difference = difference / np.std(difference, ddof=1) * sigma
    return np.column_stack([difference, np.zeros(count)])


@pytest.mark.parametrize("ratio, passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_diode_check_just_inside_and_past_its_limit(ratio, passed):
    width, length = pelgrom.geometry(LVT, pelgrom.DIODE_AREA)
    a_vt = 14e-3
    spread = diode_spread(ratio * a_vt / math.sqrt(width * length))
    check = pelgrom.diode_check(LVT, spread, pelgrom.Coefficients("pfet_01v8_lvt", a_vt, 0.0, 0.0), 20.0)
    assert check["ratio"] == pytest.approx(ratio, rel=1e-9)
    assert check["passed"] is passed


def test_diode_check_catches_a_root_two():
    width, length = pelgrom.geometry(LVT, pelgrom.DIODE_AREA)
    spread = diode_spread(14e-3 / math.sqrt(width * length))
    for a_vt in (14e-3 / math.sqrt(2), 14e-3 * math.sqrt(2)):
        coefficients = pelgrom.Coefficients("pfet_01v8_lvt", a_vt, 0.0, 0.0)
        assert not pelgrom.diode_check(LVT, spread, coefficients, 20.0)["passed"]


def test_diode_check_without_spread_fails():
    with pytest.raises(KakapoError, match="no spread"):
        pelgrom.diode_check(LVT, np.zeros((10, 2)), pelgrom.Coefficients("pfet_01v8_lvt", 14e-3, 0.0, 0.0), 20.0)


# ---------------------------------------------------------------- files


def test_a_garbled_draws_file_is_refused(tmp_path):
    path = tmp_path / "draws.txt"
    path.write_text("0.0 1e-9 garbage\n")
    with pytest.raises(KakapoError, match="not numbers"):
        pelgrom.read(path, 1)


def test_a_short_draws_file_is_refused(tmp_path):
    path = tmp_path / "draws.txt"
    path.write_text("0.0 " + " ".join(["1e-9"] * 10) + "\n")
    with pytest.raises(KakapoError, match="not 181 finite rows"):
        pelgrom.read(path, 1)


def test_a_missing_draws_file_is_refused(tmp_path):
    with pytest.raises(KakapoError, match="left no"):
        pelgrom.read(tmp_path / "draws.txt", 1)


def test_coefficients_load_and_refuse(tmp_path):
    path = pelgrom.path(tmp_path, "pfet_01v8_lvt")
    with pytest.raises(KakapoError, match="kakapo-sizer lut"):
        pelgrom.load(tmp_path, "sky130A", "pfet_01v8_lvt")
    path.write_text("{ not json")
    with pytest.raises(KakapoError, match="garbled"):
        pelgrom.load(tmp_path, "sky130A", "pfet_01v8_lvt")
    path.write_text('{"format": 1, "kit": "sky130A", "device": "nfet_01v8", "a_vt_v_um": 0.01, "a_beta_um": 0.001}')
    with pytest.raises(KakapoError, match="built for device"):
        pelgrom.load(tmp_path, "sky130A", "pfet_01v8_lvt")
    path.write_text('{"format": 1, "kit": "sky130A", "device": "pfet_01v8_lvt", "a_vt_v_um": "x", "a_beta_um": 0.001}')
    with pytest.raises(KakapoError, match="not finite numbers"):
        pelgrom.load(tmp_path, "sky130A", "pfet_01v8_lvt")
    path.write_text('{"format": 1, "kit": "sky130A", "device": "pfet_01v8_lvt", "a_vt_v_um": 0.0138, '
                    '"a_beta_um": 0.013, "correlation": 1.5}')
    with pytest.raises(KakapoError, match="in range"):
        pelgrom.load(tmp_path, "sky130A", "pfet_01v8_lvt")
    path.write_text('{"format": 1, "kit": "sky130A", "device": "pfet_01v8_lvt", "a_vt_v_um": 0.0138, '
                    '"a_beta_um": 0.013, "correlation": 0.5}')
    found = pelgrom.load(tmp_path, "sky130A", "pfet_01v8_lvt")
    assert found.sigma_vt(2, 2) == pytest.approx(0.0069)


def test_offset_by_hand():
    # 4 um2: sigma VT 6 mV, sigma beta 1 %; at gm/ID 10 the beta part is 1 mV
    coefficients = pelgrom.Coefficients("pfet_01v8_lvt", 12e-3, 0.02, 0.5)
    assert coefficients.sigma_offset(2, 2, 10) == pytest.approx(math.sqrt(36 + 1 - 6) * 1e-3, rel=1e-12)
    assert pelgrom.Coefficients("x", 12e-3, 0.02, -0.5).sigma_offset(2, 2, 10) == pytest.approx(math.sqrt(43) * 1e-3)


# ---------------------------------------------------------------- seed, in ngspice


def monte_carlo(folder, seed):
    process = kit.resolve("sky130A")
    device = devices.mos_devices(process)["nfet_01v8"]
    spice.run(pelgrom.deck(process, device, 100, seed), folder, "pelgrom", files={".spiceinit": sweep.SPICEINIT})
    found = pelgrom.result(process, device, *pelgrom.read(folder / "draws.txt", 100), seed)
    return found["a_vt_v_um"], found["a_beta_um"]


def test_the_same_seed_gives_the_same_coefficients(tmp_path):
    with ThreadPoolExecutor(max_workers=3) as pool:
        first, second, other = pool.map(monte_carlo, [tmp_path / "a", tmp_path / "b", tmp_path / "c"], [11, 11, 12])
    assert first == second
    assert first != other
