# =============================================================================
# test_comparator.py  comparator template, sizes and refusals
# =============================================================================

import copy
import re

import pytest

from kakapo_sizer import comparator
from kakapo_sizer.errors import KakapoError


# ---------------------------------------------------------------- template


def test_template_renders_the_ports_in_order():
    text = comparator.netlist()
    header = re.search(r"(?m)^\.subckt comparator (.*)$", text)
    assert header[1].split() == ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]
    assert text.rstrip().endswith(".ends comparator")


def test_template_has_no_m_on_any_instance():
    for line in comparator.netlist().splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line


def test_template_draws_every_device_from_the_kit():
    devices = [line.split() for line in comparator.netlist().splitlines() if line.startswith("X")]
    assert len(devices) == expected_count()
    assert {words[5] for words in devices} == {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"}


def expected_count():
    """Devices of the topology: 21, each repeated once for each finger of its group."""
    per_group = {"clock_p": 1, "clock_n": 1, "tail": 1, "input": 2, "cross": 2, "latch": 2, "reset": 4,
                 "nor_p": 4, "nor_n": 4}
    assert sum(per_group.values()) == 21
    return sum(count * comparator.STARTING_SIZES[group].get("fingers", 1) for group, count in per_group.items())


def test_input_pair_carries_the_input_size():
    text = comparator.netlist()
    size = comparator.STARTING_SIZES["input"]
    for name in ("XMINP", "XMINN"):
        lines = re.findall(rf"(?m)^{name}_\d+ .*$", text)
        assert len(lines) == size["fingers"]
        assert all(f"w={size['w']:g} l={size['l']:g}" in line for line in lines)


def test_one_finger_keeps_the_plain_name():
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    sizes["input"]["fingers"] = 1
    text = comparator.netlist(sizes)
    assert re.search(r"(?m)^XMINP ", text) and not re.search(r"(?m)^XMINP_", text)


def test_a_changed_size_reaches_the_netlist():
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    sizes["cross"]["w"] = 2.5
    line = re.search(r"(?m)^XMCROSSP .*$", comparator.netlist(sizes))[0]
    assert "w=2.5 l=0.15" in line


# ---------------------------------------------------------------- refusals


def sizes_with(group, key, value):
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    if value is None:
        del sizes[group][key]
    else:
        sizes[group][key] = value
    return sizes


@pytest.mark.parametrize("value, words", [
    (None,   "missing"),
    ("six",  "not a number"),
    (True,   "not a number"),
    (float("nan"), "not a number"),
    (0.41,   "outside"),
    (100.005, "outside"),
    (6.0025, "grid"),
])
def test_a_missing_or_garbled_size_is_refused(value, words):
    with pytest.raises(KakapoError, match=words):
        comparator.netlist(sizes_with("input", "w", value))


def test_sizes_at_the_limits_are_taken():
    comparator.netlist(sizes_with("reset", "w", 0.42))
    comparator.netlist(sizes_with("reset", "l", 0.15))
    comparator.netlist(sizes_with("input", "w", 100.0))


@pytest.mark.parametrize("value", [0, 33, 2.5, True, "4"])
def test_a_garbled_finger_count_is_refused(value):
    with pytest.raises(KakapoError, match="fingers"):
        comparator.netlist(sizes_with("input", "fingers", value))


def test_a_missing_group_is_refused():
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    del sizes["latch"]
    with pytest.raises(KakapoError, match="latch"):
        comparator.netlist(sizes)


def test_an_unknown_group_or_key_is_refused():
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    sizes["spare"] = {"w": 1.0, "l": 0.15}
    with pytest.raises(KakapoError, match="spare"):
        comparator.netlist(sizes)
    with pytest.raises(KakapoError, match="unknown keys"):
        comparator.netlist(sizes_with("tail", "nf", 2))


def test_a_group_that_is_no_table_is_refused():
    sizes = copy.deepcopy(comparator.STARTING_SIZES)
    sizes["tail"] = 1.0
    with pytest.raises(KakapoError, match="not a table"):
        comparator.netlist(sizes)


def test_a_template_value_not_given_is_refused():
    template = ".subckt comparator {{ ports }}\nXM1 a b c d model w={{ sizes.tail.w }} l={{ sizes.tail.width }}\n"
    with pytest.raises(KakapoError, match="not given"):
        comparator.netlist(template=template)


def test_a_garbled_template_is_refused():
    with pytest.raises(KakapoError, match="garbled"):
        comparator.netlist(template=".subckt comparator {{ ports }\n")
