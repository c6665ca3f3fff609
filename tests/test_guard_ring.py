# =============================================================================
# test_guard_ring.py  tap ring and well ring check
# =============================================================================

import klayout.db as db
import pytest

from kakapo_sizer.errors import KakapoError
from kakapo_sizer.layout import guard_ring


# ---------------------------------------------------------------- drawing, um

def frame(cell, layer, outer, width, gap=None):
    """A square loop; gap cuts a slot of that width through its right side."""
    x1, y1, x2, y2 = outer
    loop = db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(x1 + width, y1 + width, x2 - width, y2 - width))
    if gap:
        middle = (y1 + y2) // 2
        loop -= db.Region(db.Box(x2 - width - 10, middle, x2 + 10, middle + gap))
    cell.shapes(layer).insert(loop)


def drawn(tmp_path, tap_gap=None, well_gap=None, well_tap=True, gates=((0, 0),), name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    layer = {key: layout.layer(*value) for key, value in guard_ring.LAYERS.items()}
    for x, y in gates:
        cell.shapes(layer["diff"]).insert(db.Box(x - 500, y - 300, x + 500, y + 300))
        cell.shapes(layer["poly"]).insert(db.Box(x - 75, y - 500, x + 75, y + 500))
    frame(cell, layer["tap"], (-3000, -3000, 3000, 3000), 600, tap_gap)
    frame(cell, layer["nwell"], (-5000, -5000, 5000, 5000), 1000, well_gap)
    if well_tap:
        frame(cell, layer["tap"], (-4800, -4800, 4800, 4800), 600)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# ---------------------------------------------------------------- cases


def test_closed_rings_pass(tmp_path):
    result = guard_ring.check(drawn(tmp_path))
    assert result.passed, result.failures
    assert result.devices == 1


def test_a_five_nm_slot_in_the_tap_ring_fails(tmp_path):
    result = guard_ring.check(drawn(tmp_path, tap_gap=5))
    assert not result.passed
    assert "outside every closed substrate-tap loop" in result.failures[0]


def test_a_five_nm_slot_in_the_well_ring_fails(tmp_path):
    result = guard_ring.check(drawn(tmp_path, well_gap=5))
    assert any("n-well loop" in failure for failure in result.failures)


def test_a_well_ring_without_its_tap_fails(tmp_path):
    result = guard_ring.check(drawn(tmp_path, well_tap=False))
    assert any("n-tap loop" in failure for failure in result.failures)


def test_a_gate_just_past_the_ring_edge_fails(tmp_path):
    inside = guard_ring.check(drawn(tmp_path, gates=((0, 0), (2325, 0)), name="inside"))
    past = guard_ring.check(drawn(tmp_path, gates=((0, 0), (2330, 0)), name="past"))
    assert inside.passed, inside.failures
    assert not past.passed


def test_one_gate_outside_fails_in_either_order(tmp_path):
    first = guard_ring.check(drawn(tmp_path, gates=((0, 0), (8000, 0)), name="first"))
    second = guard_ring.check(drawn(tmp_path, gates=((8000, 0), (0, 0)), name="second"))
    assert not first.passed and not second.passed
    assert first.failures == second.failures


# ---------------------------------------------------------------- bad input


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(KakapoError, match="no layout"):
        guard_ring.check(tmp_path / "absent.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage")
    with pytest.raises(KakapoError, match="no readable layout"):
        guard_ring.check(path)


def test_a_layout_without_gates_fails(tmp_path):
    result = guard_ring.check(drawn(tmp_path, gates=()))
    assert not result.passed
    assert "no transistor gates" in result.failures[0]
