# =============================================================================
# test_lut_table.py  gm/ID table lookups, files and branches
# =============================================================================

import math

import numpy as np
import pytest

from kakapo_sizer.errors import KakapoError
from kakapo_sizer.lut import table as lut_table
from kakapo_sizer.lut.table import Table


# ---------------------------------------------------------------- synthetic table
# An EKV-shaped device whose values are known in closed form

THERMAL   = 0.02585
SLOPE     = 1.3
LENGTHS   = np.array([0.5, 1.0, 2.0])
DRAIN     = np.array([0.1, 0.5, 0.9])
BODY      = np.array([0.0, 0.3])
GATE      = np.round(np.arange(181) * 0.01, 6)


def threshold(body):
    return 0.4 + 0.2 * (np.sqrt(0.7 + body) - math.sqrt(0.7))


def synthetic(kit="sky130A", device="pfet_01v8_lvt", corner="tt", temperature=27.0):
    shape = (len(LENGTHS), len(DRAIN), len(BODY), len(GATE))
    length, drain, body, gate = np.meshgrid(LENGTHS, DRAIN, BODY, GATE, indexing="ij")
    beta = 100e-6 / length
    argument = (gate - threshold(body)) / (2 * SLOPE * THERMAL)
    softplus = np.logaddexp(0, argument)
    current = 2 * SLOPE * beta * THERMAL ** 2 * softplus ** 2 * (1 + 0.1 * drain)
    gm = 2 * beta * THERMAL * softplus / (1 + np.exp(-argument)) * (1 + 0.1 * drain)
    values = {
        "id_w":  current,
        "gm_w":  gm,
        "gds_w": current * 0.1 / (1 + 0.1 * drain),
        "gmb_w": gm * 0.2,
        "cgg_w": np.full(shape, 1e-15) * length,
        "cgs_w": np.full(shape, 0.7e-15) * length,
        "cgd_w": np.full(shape, 0.2e-15) * length,
        "cbd_w": np.full(shape, 0.5e-15),
        "cbs_w": np.full(shape, 0.6e-15),
        "vth":   threshold(body) + 0 * gate,
        "vdsat": np.full(shape, 0.1),
    }
    header = {"format": 1, "kit": kit, "device": device, "corner": corner, "temperature": temperature,
              "width_um": 1.0, "units": {}}
    grid = (LENGTHS, DRAIN, BODY, GATE)
    return Table(header, grid, values, lut_table.threshold_voltages(LENGTHS, GATE, current))


@pytest.fixture(scope="module")
def table():
    return synthetic()


# ---------------------------------------------------------------- lookups


def test_grid_point_gives_the_stored_value(table):
    stored = table.values["id_w"][1, 2, 0, 60]
    assert table.look("id_w", 1.0, 0.9, 0.0, vgs=0.6) == pytest.approx(stored, rel=1e-9)


def test_between_gate_points_follows_the_curve(table):
    # closed form at 0.555 V, off the 10 mV grid
    argument = (0.555 - 0.4) / (2 * SLOPE * THERMAL)
    expected = 2 * SLOPE * 100e-6 * THERMAL ** 2 * math.log1p(math.exp(argument)) ** 2 * 1.05
    assert table.look("id_w", 1.0, 0.5, 0.0, vgs=0.555) == pytest.approx(expected, rel=2e-3)


def test_gm_id_lookup_inverts_to_the_gate(table):
    gm_id = table.look("gm_id", 1.0, 0.5, 0.0, vgs=0.47)
    assert table.look("vgs", 1.0, 0.5, 0.0, gm_id=gm_id) == pytest.approx(0.47, abs=1e-4)


def test_current_density_lookup_inverts_to_the_gate(table):
    density = table.look("id_w", 2.0, 0.1, 0.3, vgs=0.83)
    assert table.look("vgs", 2.0, 0.1, 0.3, id_w=density) == pytest.approx(0.83, abs=1e-4)


def test_derived_quantities_follow_their_definition(table):
    at = dict(l=0.5, vds=0.9, vsb=0.0, vgs=0.7)
    ft = table.look("gm_w", **at) / (2 * math.pi * table.look("cgg_w", **at))
    assert table.look("ft", **at) == pytest.approx(ft, rel=1e-6)


def test_threshold_is_the_gate_at_100_nA_times_w_over_l(table):
    vt = table.threshold(1.0, 0.5, 0.0)
    assert table.look("id_w", 1.0, 0.5, 0.0, vgs=vt) == pytest.approx(100e-9, rel=1e-2)


def test_one_step_outside_each_bound_is_refused(table):
    cases = [
        dict(l=LENGTHS[0] - 0.5, vds=0.5, vsb=0.0, vgs=0.5),
        dict(l=LENGTHS[-1] + 1.0, vds=0.5, vsb=0.0, vgs=0.5),
        dict(l=1.0, vds=DRAIN[0] - 0.4, vsb=0.0, vgs=0.5),
        dict(l=1.0, vds=DRAIN[-1] + 0.4, vsb=0.0, vgs=0.5),
        dict(l=1.0, vds=0.5, vsb=BODY[0] - 0.3, vgs=0.5),
        dict(l=1.0, vds=0.5, vsb=BODY[-1] + 0.3, vgs=0.5),
        dict(l=1.0, vds=0.5, vsb=0.0, vgs=GATE[0] - 0.01),
        dict(l=1.0, vds=0.5, vsb=0.0, vgs=GATE[-1] + 0.01),
    ]
    for at in cases:
        with pytest.raises(KakapoError, match="outside|not a length"):
            table.look("id_w", **at)


def test_gm_id_beyond_the_curve_is_refused(table):
    curve = table.curve("gm_id", 1.0, 0.5, 0.0)
    for value in (curve.max() * 1.01, curve.min() * 0.99):
        with pytest.raises(KakapoError, match="gm_id lies outside"):
            table.look("id_w", 1.0, 0.5, 0.0, gm_id=value)


def test_current_beyond_the_curve_is_refused(table):
    curve = table.curve("id_w", 1.0, 0.5, 0.0)
    for value in (curve.max() * 1.01, curve.min() * 0.99):
        with pytest.raises(KakapoError, match="id_w lies outside"):
            table.look("vgs", 1.0, 0.5, 0.0, id_w=value)


def test_a_length_between_grid_points_is_refused(table):
    with pytest.raises(KakapoError, match="not a length of the table"):
        table.look("id_w", 0.75, 0.5, 0.0, vgs=0.5)


def test_a_lookup_needs_exactly_one_abscissa(table):
    with pytest.raises(KakapoError, match="exactly one"):
        table.look("id_w", 1.0, 0.5, 0.0)
    with pytest.raises(KakapoError, match="exactly one"):
        table.look("id_w", 1.0, 0.5, 0.0, vgs=0.5, gm_id=10)


def test_an_unknown_quantity_is_refused(table):
    with pytest.raises(KakapoError, match="unknown quantity"):
        table.look("gmoverid", 1.0, 0.5, 0.0, vgs=0.5)


# ---------------------------------------------------------------- branches


def test_falling_branch_ends_at_the_last_value_in_both_orders():
    assert lut_table.falling_branch(np.array([1.0, 3.0, 2.0, 1.0])) == (1, 4)
    assert lut_table.falling_branch(np.array([3.0, 1.0, 2.0, 1.0])) == (2, 4)


def test_rising_branch_ends_at_the_last_value_in_both_orders():
    assert lut_table.rising_branch(np.array([2.0, 1.0, 2.0, 3.0])) == (1, 4)
    assert lut_table.rising_branch(np.array([1.0, 2.0, 1.5, 3.0])) == (2, 4)


def test_a_current_that_never_reaches_the_threshold_is_refused():
    current = np.full((1, 1, 1, len(GATE)), 1e-12)
    current[..., -1] = 2e-12
    with pytest.raises(KakapoError, match="never crosses"):
        lut_table.threshold_voltages(np.array([1.0]), GATE, current)


# ---------------------------------------------------------------- files


def test_a_saved_table_loads_whole(tmp_path, table):
    path = tmp_path / "pfet_01v8_lvt_tt.npz"
    table.save(path)
    again = Table.load(path, "sky130A", "pfet_01v8_lvt", "tt", 27.0)
    assert again.look("gm_id", 1.0, 0.5, 0.1, vgs=0.61) == pytest.approx(table.look("gm_id", 1.0, 0.5, 0.1, vgs=0.61))
    assert np.array_equal(again.threshold_cc, table.threshold_cc)


@pytest.mark.parametrize("key, value", [("kit", "nokit"), ("device", "nfet_01v8"), ("corner", "ss"),
                                        ("temperature", 85.0)])
def test_a_table_of_another_build_is_refused(tmp_path, key, value):
    path = tmp_path / "table.npz"
    synthetic(**{key: value}).save(path)
    with pytest.raises(KakapoError, match=f"built for {key}"):
        Table.load(path, "sky130A", "pfet_01v8_lvt", "tt", 27.0)


def test_a_missing_table_names_the_command_that_builds_it(tmp_path):
    with pytest.raises(KakapoError, match="kakapo-sizer lut"):
        Table.load(tmp_path / "absent.npz", "sky130A", "pfet_01v8_lvt", "tt")


def test_a_garbled_table_is_refused(tmp_path):
    path = tmp_path / "table.npz"
    path.write_bytes(b"PK\x03\x04 this is not an archive")
    with pytest.raises(KakapoError, match="garbled"):
        Table.load(path, "sky130A", "pfet_01v8_lvt", "tt")


def test_a_table_with_a_hole_is_refused(tmp_path):
    broken = synthetic()
    broken.values["gm_w"] = broken.values["gm_w"].copy()
    broken.values["gm_w"][0, 0, 0, 5] = np.nan
    path = tmp_path / "table.npz"
    broken.save(path)
    with pytest.raises(KakapoError, match="gm_w does not fill the grid"):
        Table.load(path, "sky130A", "pfet_01v8_lvt", "tt")


def test_a_table_without_a_quantity_is_refused(tmp_path, table):
    path = tmp_path / "table.npz"
    table.save(path)
    with np.load(path) as data:
        kept = {name: data[name] for name in data.files if name != "cgg_w"}
    np.savez_compressed(path, **kept)
    with pytest.raises(KakapoError, match="garbled"):
        Table.load(path, "sky130A", "pfet_01v8_lvt", "tt")


# ---------------------------------------------------------------- charts


def test_chart_is_written(tmp_path, table):
    from kakapo_sizer.lut import plots
    plots.chart(table, tmp_path / "chart.png")
    assert (tmp_path / "chart.png").read_bytes()[:4] == b"\x89PNG"
