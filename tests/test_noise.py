# =============================================================================
# test_noise.py  sinc squared weighting against hand calculations
# =============================================================================

import math

import numpy as np
import pytest

from kakapo_sizer import noise
from kakapo_sizer.errors import KakapoError


T_INT = 1e-9
FREQUENCY = np.geomspace(1e3, 1e12, 181)


# ---------------------------------------------------------------- hand calculations


def test_white_density_gives_its_noise_bandwidth():
    # 10 nV/rtHz over 1 ns: sqrt(1e-16 / 2e-9) = 223.6 uV
    density = np.full_like(FREQUENCY, 1e-16)
    assert noise.weighted_rms(FREQUENCY, density, T_INT) == pytest.approx(223.607e-6, rel=2e-3)


def test_white_result_scales_as_one_over_root_time():
    density = np.full_like(FREQUENCY, 1e-16)
    ratio = noise.weighted_rms(FREQUENCY, density, T_INT) / noise.weighted_rms(FREQUENCY, density, 4 * T_INT)
    assert ratio == pytest.approx(2, rel=2e-3)


def test_flicker_density_gives_its_logarithm():
    # K/f from f1 weighted by sinc^2(f T) integrates to K (3/2 - gamma - ln(2 pi f1 T)) for f1 T << 1
    frequency, k, lowest = np.geomspace(1, 1e12, 241), 1e-12, 1.0
    expected = math.sqrt(k * (1.5 - np.euler_gamma - math.log(2 * math.pi * lowest * T_INT)))
    assert noise.weighted_rms(frequency, k / frequency, T_INT) == pytest.approx(expected, rel=2e-3)


def test_flicker_and_white_add_in_power():
    frequency, k, white = np.geomspace(1, 1e12, 241), 1e-12, 1e-16
    expected = math.sqrt(k * (1.5 - np.euler_gamma - math.log(2 * math.pi * T_INT)) + white / (2 * T_INT))
    assert noise.weighted_rms(frequency, k / frequency + white, T_INT) == pytest.approx(expected, rel=2e-3)


# ---------------------------------------------------------------- refusals


@pytest.mark.parametrize("frequency, density, words", [
    ([], [], "0 points"),
    (FREQUENCY, np.full(180, 1e-16), "pair up"),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1e-16), "nan"),
    (FREQUENCY[::-1], np.full_like(FREQUENCY, 1e-16), "rising"),
    (np.r_[FREQUENCY[:5], FREQUENCY[3], FREQUENCY[5:]], np.full(182, 1e-16), "rising"),
    (FREQUENCY, np.where(FREQUENCY > 1e9, -1e-16, 1e-16), "must be positive"),
    (np.geomspace(1e3, 1e9, 121), np.full(121, 1e-16), "must reach"),
])
def test_a_bad_spectrum_is_refused(frequency, density, words):
    with pytest.raises(KakapoError, match=words):
        noise.weighted_rms(frequency, density, T_INT)


@pytest.mark.parametrize("t_int", [0, -1e-9, math.nan, True])
def test_a_bad_integration_time_is_refused(t_int):
    with pytest.raises(KakapoError, match="integration time"):
        noise.weighted_rms(FREQUENCY, np.full_like(FREQUENCY, 1e-16), t_int)


# ---------------------------------------------------------------- transient source


def amplitude(line):
    return float(line.split("trnoise(")[1].split()[0])


def test_trnoise_on_a_sample_keeps_its_rms():
    # strobe on a sample point: the value is one sample, NA = rms
    line = noise.trnoise("Vnoise", "inp", "bucket", 150e-6, 200e-9, 400e-9)
    assert amplitude(line) == pytest.approx(150e-6)
    assert "trnoise(0.00015 2e-07 0 0)" in line


def test_trnoise_half_way_is_raised_by_root_two():
    # half way: (x1 + x2) / 2 has rms NA / sqrt(2), so NA = sqrt(2) rms
    line = noise.trnoise("Vnoise", "inp", "bucket", 150e-6, 200e-9, 100e-9)
    assert amplitude(line) == pytest.approx(150e-6 * math.sqrt(2), rel=1e-5)


def test_trnoise_a_quarter_way_by_hand():
    # (0.75^2 + 0.25^2) = 0.625, NA = rms / sqrt(0.625)
    line = noise.trnoise("Vnoise", "a", "b", 1e-4, 200e-9, 250e-9)
    assert amplitude(line) == pytest.approx(1e-4 / math.sqrt(0.625), rel=1e-5)


def test_trnoise_refuses_bad_figures():
    for rms, period, strobe in ((0, 2e-7, 0), (1e-4, -2e-7, 0), (1e-4, 2e-7, -1e-9), (float("nan"), 2e-7, 0)):
        with pytest.raises(KakapoError):
            noise.trnoise("V", "a", "b", rms, period, strobe)


def test_comparator_noise_reads_its_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ninput_noise,tt,127.6,uV,layout\n"
                      "input_noise,ss_hot,143.9,uV,layout\noffset_sigma,\"tt, sigma of 40 samples\",1.7,mV,layout\n")
    assert noise.comparator_noise(values, "ss_hot") == pytest.approx(143.9e-6)
    assert noise.comparator_noise(values, "tt") == pytest.approx(127.6e-6)
    with pytest.raises(KakapoError, match="0 times at ff_cold"):
        noise.comparator_noise(values, "ff_cold")
    values.write_text("row,where,value,unit,netlist\ninput_noise,tt,lots,uV,layout\n")
    with pytest.raises(KakapoError, match="no number"):
        noise.comparator_noise(values, "tt")
    with pytest.raises(KakapoError, match="run signoff"):
        noise.comparator_noise(tmp_path / "absent.csv", "tt")
