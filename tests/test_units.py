# =============================================================================
# test_units.py  SPICE suffixes on the command line
# =============================================================================

import pytest

from kakapo_sizer import units
from kakapo_sizer.errors import KakapoError


# ---------------------------------------------------------------- good input


@pytest.mark.parametrize("text, value", [
    ("3m", 3e-3), ("10n", 10e-9), ("15f", 15e-15), ("20e6", 20e6), ("1meg", 1e6), ("1MEG", 1e6),
    ("2.5u", 2.5e-6), ("0.22", 0.22), (".5p", 0.5e-12), ("4k", 4e3), ("-1m", -1e-3), ("1e-3", 1e-3),
])
def test_suffixes_read_as_spice_reads_them(text, value):
    assert units.parse(text) == pytest.approx(value, rel=1e-12)


# ---------------------------------------------------------------- bad input


@pytest.mark.parametrize("text", ["3x", "", "m", "3 m", "3mm", "1e", "nan", "inf", "1e999", "3,5m"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(KakapoError, match="sigma-os"):
        units.parse(text, "sigma-os")
