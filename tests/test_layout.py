# =============================================================================
# test_layout.py  comparator layout script and floor plan
# =============================================================================

import re

import pytest

from kakapo_sizer import comparator, kit
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.layout import comparator_layout as layout
from kakapo_sizer.layout import guard_ring
from kakapo_sizer.layout.magic import Rect


DEVICES = sum(1 for line in comparator.netlist().splitlines() if line.startswith("X"))


# ---------------------------------------------------------------- build once


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    plan = layout.build(kit.resolve("sky130A"), folder)
    return folder, plan


def test_layout_script_is_written_and_run(built):
    folder, _ = built
    script = (folder / "comparator.tcl").read_text()
    assert script.count("magic::gencell sky130::sky130_fd_pr__") == DEVICES
    assert (folder / "comparator.gds").stat().st_size > 0


def test_every_port_is_labelled_on_metal(built):
    folder, _ = built
    script = (folder / "comparator.tcl").read_text()
    labels = re.findall(r"(?m)^label (\S+) c (metal\d)$", script)
    assert [name for name, _ in labels] == list(comparator.PORTS)
    ports = re.findall(r"(?m)^port make (\d+)$", script)
    assert ports == [str(index) for index in range(1, 8)]


def test_rings_enclose_every_device(built):
    _, plan = built
    devices = [bounds for _, bounds in plan.uses]
    taps = [rect for layer, rect in plan.paint if layer == "psd"]
    tap_box = union(taps)
    wells = [rect for layer, rect in plan.paint if layer == "nsd" and not tap_box.overlaps(rect)]
    well_box = union(wells)
    assert len(taps) == 4 and len(wells) == 4
    for device in devices:
        assert tap_box.x1 < device.x1 and device.x2 < tap_box.x2
        assert tap_box.y1 < device.y1 and device.y2 < tap_box.y2
    assert well_box.x1 < tap_box.x1 and tap_box.x2 < well_box.x2
    assert well_box.y1 < tap_box.y1 and tap_box.y2 < well_box.y2


def test_built_layout_passes_the_guard_ring_check(built):
    folder, _ = built
    result = guard_ring.check(folder / "comparator.gds")
    assert result.passed, result.failures
    assert result.devices == DEVICES


def test_risers_and_tracks_keep_their_spacing(built):
    _, plan = built
    for metal, space in (("metal2", 0.14), ("metal3", 0.3)):
        wires = [rect for layer, rect in plan.paint if layer == metal]
        for index, one in enumerate(wires):
            for other in wires[index + 1:]:
                grown = Rect(one.x1 - space + 1e-6, one.y1 - space + 1e-6, one.x2 + space - 1e-6, one.y2 + space - 1e-6)
                if grown.overlaps(other) and not one.overlaps(other):
                    pytest.fail(f"{metal} pieces {one} and {other} are closer than {space} um")


def union(rects):
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


# ---------------------------------------------------------------- symmetry


def mirrored(plan):
    """Painted pieces with a net whose mirror piece, on the twin net, is missing."""
    pieces = {(layer, rect, net) for (layer, rect), net in zip(plan.paint, plan.nets) if net}
    return sorted(((layer, rect, net) for layer, rect, net in pieces
                   if (layer, Rect(-rect.x2, rect.y1, -rect.x1, rect.y2), layout.mirror_net(net)) not in pieces),
                  key=str)


def test_layout_is_mirror_symmetric_but_where_twins_cross(built):
    _, plan = built
    crossing = {"latch_inp", "latch_inn", "outp", "outn"}
    assert {net for _, _, net in mirrored(plan)} <= crossing


def test_the_mirror_check_sees_a_moved_piece(built):
    _, plan = built
    moved = layout.Plan(paint=list(plan.paint), nets=list(plan.nets))
    index = next(index for index, net in enumerate(moved.nets) if net == "drain_inp")
    layer, rect = moved.paint[index]
    moved.paint[index] = (layer, rect.moved(0.005, 0.0))
    assert {net for _, _, net in mirrored(moved)} >= {"drain_inp", "drain_inn"}


def test_rows_put_twins_at_mirror_places():
    placed = layout.parse(comparator.netlist())
    first, second = layout.halves(layout.PMOS_LEFT[1:], placed)
    assert len(first) == len(second)
    for name, twin in zip(first, reversed(second)):
        assert layout.MIRROR_DEVICES.get(layout.base(name), layout.base(name)) == layout.base(twin)


def test_odd_fingers_on_the_axis_or_unequal_twins_are_refused():
    placed = layout.parse(comparator.netlist())
    odd = {name: device for name, device in placed.items() if name != "XMTAIL_2"}
    with pytest.raises(KakapoError, match="even"):
        layout.halves(("XMTAIL",), odd)
    unequal = {name: device for name, device in placed.items() if name != "XMINN_4"}
    with pytest.raises(KakapoError, match="different finger counts"):
        layout.halves(("XMINP",), unequal)


# ---------------------------------------------------------------- track packing


def test_packing_shares_a_track_only_with_room():
    apart = layout.pack([[[(0.0, 1.0, "a")]], [[(1.3, 2.0, "b")]]])
    close = layout.pack([[[(0.0, 1.0, "a")]], [[(1.29, 2.0, "b")]]])
    assert len(apart) == 1
    assert len(close) == 2


def test_packing_is_the_same_in_either_order():
    items = [[[(0.0, 5.0, "long")]], [[(0.5, 1.0, "short")]], [[(6.0, 7.0, "late")]]]
    forward = layout.pack(items)
    backward = layout.pack(list(reversed(items)))
    assert forward == backward
    assert len(forward) == 2


def test_packing_keeps_an_item_on_neighbouring_tracks():
    items = [[[(0.0, 1.0, "a")]], [[(-1.0, 3.0, "x/shield")], [(0.0, 2.0, "p")], [(-1.0, 3.0, "x/shield")]]]
    tracks = layout.pack(items)
    rows = {net: index for index, track in enumerate(tracks) for _, _, net in track}
    assert tracks[rows["p"] - 1][0][2] == tracks[rows["p"] + 1][0][2] == "x/shield"


# ---------------------------------------------------------------- netlist reading


def test_a_garbled_netlist_line_is_refused():
    text = comparator.netlist().replace("sky130_fd_pr__nfet_01v8 w=1 l=0.15", "sky130_fd_pr__nfet_01v8 w=1", 1)
    with pytest.raises(KakapoError, match="not understood"):
        layout.parse(text)


def test_a_missing_device_is_refused():
    text = "\n".join(line for line in comparator.netlist().splitlines() if not line.startswith("XMCLKN"))
    with pytest.raises(KakapoError, match="differ"):
        layout.parse(text)
