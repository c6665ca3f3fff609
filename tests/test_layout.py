# =============================================================================
# test_layout.py  comparator layout script and floor plan
# =============================================================================

import copy
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kakapo_sizer import comparator, kit
from kakapo_sizer.errors import KakapoError
from kakapo_sizer.layout import comparator_layout as layout
from kakapo_sizer.layout import guard_ring, magic
from kakapo_sizer.layout.magic import Rect


CASES = Path(__file__).parent / "cases"


def sizes(name):
    if name == "starting":
        return comparator.STARTING_SIZES
    with open(CASES / f"comparator_{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def count(text):
    return sum(1 for line in text.splitlines() if line.startswith("X"))


# ---------------------------------------------------------------- build once per size set


@pytest.fixture(scope="module", params=["starting", "small", "long", "sized"])
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"comparator_{request.param}")
    text = comparator.netlist(sizes(request.param))
    plan = layout.build(kit.resolve("sky130A"), folder, text)
    return folder, plan, text


def test_layout_script_is_written_and_run(built):
    folder, _, text = built
    script = (folder / "comparator.tcl").read_text()
    assert script.count("magic::gencell sky130::sky130_fd_pr__") == count(text)
    assert (folder / "comparator.gds").stat().st_size > 0


def test_every_port_is_labelled_on_metal(built):
    folder, _, _ = built
    script = (folder / "comparator.tcl").read_text()
    labels = re.findall(r"(?m)^label (\S+) c (metal\d)$", script)
    assert [name for name, _ in labels] == list(comparator.PORTS)
    ports = re.findall(r"(?m)^port make (\d+)$", script)
    assert ports == [str(index) for index in range(1, 8)]


def test_rings_enclose_every_device(built):
    _, plan, _ = built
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
    folder, _, text = built
    result = guard_ring.check(folder / "comparator.gds")
    assert result.passed, result.failures
    assert result.devices == count(text)


def test_risers_and_tracks_keep_their_spacing(built):
    _, plan, _ = built
    for metal, space in (("metal2", 0.14), ("metal3", 0.3)):
        wires = [rect for layer, rect in plan.paint if layer == metal]
        for index, one in enumerate(wires):
            for other in wires[index + 1:]:
                grown = Rect(one.x1 - space + 1e-6, one.y1 - space + 1e-6, one.x2 + space - 1e-6, one.y2 + space - 1e-6)
                if grown.overlaps(other) and not one.overlaps(other):
                    pytest.fail(f"{metal} pieces {one} and {other} are closer than {space} um")


def test_metal_keeps_clear_of_the_cell_edge(built):
    _, plan, _ = built
    inside = Rect(plan.bounds.x1 + layout.EDGE_CLEAR - 1e-6, plan.bounds.y1 + layout.EDGE_CLEAR - 1e-6,
                  plan.bounds.x2 - layout.EDGE_CLEAR + 1e-6, plan.bounds.y2 - layout.EDGE_CLEAR + 1e-6)
    for layer, rect in plan.paint:
        if layer.startswith("metal"):
            assert inside.union(rect) == inside, f"{layer} {rect} reaches within {layout.EDGE_CLEAR} um of the edge"


def union(rects):
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


# ---------------------------------------------------------------- size


def gds_size(path):
    reader = db.Layout()
    reader.read(str(path))
    box = reader.top_cells()[0].dbbox()
    return box.width(), box.height()


def test_cell_size_matches_the_built_gds(built):
    folder, _, text = built
    width, height = layout.cell_size(kit.resolve("sky130A"), text)
    gds_width, gds_height = gds_size(folder / "comparator.gds")
    assert width == pytest.approx(gds_width, abs=layout.GRID)
    assert height == pytest.approx(gds_height, abs=layout.GRID)


def test_cell_fits_the_column_pitch(built):
    _, plan, _ = built
    assert plan.bounds.width <= layout.CELL_WIDTH + 1e-6


def test_every_group_takes_one_to_sixteen_fingers_within_the_pitch():
    process = kit.resolve("sky130A")
    small = sizes("small")
    for group in small:
        for fingers in (1, 2, 3, 5, 16):
            if group == "input" and fingers % 2:
                continue
            changed = copy.deepcopy(small)
            changed[group]["fingers"] = fingers
            width, _ = layout.cell_size(process, comparator.netlist(changed))
            assert width <= layout.CELL_WIDTH + 1e-6, f"{group} with {fingers} fingers is {width} um wide"


def test_an_odd_input_count_is_refused():
    odd = copy.deepcopy(sizes("small"))
    odd["input"]["fingers"] = 3
    with pytest.raises(KakapoError, match="even count"):
        layout.cell_size(kit.resolve("sky130A"), comparator.netlist(odd))


# ---------------------------------------------------------------- common centroid


def instance_centres(path):
    """Centre of each instance's box in the built .mag, um."""
    text = Path(path).read_text()
    unit = magic.unit(text)
    uses = re.findall(r"(?m)^use \S+\s+(\S+)\ntimestamp \S+\ntransform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n"
                      r"box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text)
    centres = {}
    for name, *numbers in uses:
        a, b, c, d, e, f, x1, y1, x2, y2 = (int(value) for value in numbers)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        centres[name] = ((a * x + b * y + c) * unit, (d * x + e * y + f) * unit)
    return centres


def centroid(centres, group):
    points = [point for name, point in centres.items() if layout.base(name) == group]
    assert points, f"no fingers of {group}"
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def test_input_pair_shares_its_centroid(built):
    folder, _, _ = built
    centres = instance_centres(folder / "comparator.mag")
    positive, negative = centroid(centres, "XMINP"), centroid(centres, "XMINN")
    assert positive[0] == pytest.approx(negative[0], abs=layout.GRID)
    assert positive[1] == pytest.approx(negative[1], abs=layout.GRID)


def test_the_centroid_check_sees_one_moved_finger(built):
    folder, _, _ = built
    centres = instance_centres(folder / "comparator.mag")
    name = next(name for name in centres if layout.base(name) == "XMINP")
    centres[name] = (centres[name][0] + 0.1, centres[name][1])
    assert centroid(centres, "XMINP")[0] != pytest.approx(centroid(centres, "XMINN")[0], abs=layout.GRID)


def test_each_side_holds_fingers_of_both_inputs(built):
    _, plan, _ = built
    rows = [row for row in plan.rows if any(layout.base(name) == "XMINP" for name in row.names)]
    assert len(rows) % 2 == 0
    assert {layout.base(name) for row in rows for name in row.first} == {"XMINP", "XMINN"}


# ---------------------------------------------------------------- symmetry


def mirrored(plan):
    """Painted pieces with a net whose mirror piece, on the twin net, is missing."""
    pieces = {(layer, rect, net) for (layer, rect), net in zip(plan.paint, plan.nets) if net}
    return sorted(((layer, rect, net) for layer, rect, net in pieces
                   if (layer, Rect(-rect.x2, rect.y1, -rect.x1, rect.y2), layout.mirror_net(net)) not in pieces),
                  key=str)


def test_layout_is_mirror_symmetric_but_where_twins_cross(built):
    _, plan, _ = built
    for layer, rect, net in mirrored(plan):
        allowed = [(low, high) for name, low, high in plan.unmirrored if name == net and rect.y1 < high and low < rect.y2]
        assert allowed, f"{layer} {rect} of {net} has no mirror piece outside the channels where it may lack one"


def test_twin_nets_carry_equal_metal(built):
    _, plan, _ = built
    area = {}
    for (layer, rect), net in zip(plan.paint, plan.nets):
        if net and layer.startswith("metal"):
            area[(layer, net)] = area.get((layer, net), 0.0) + rect.width * rect.height
    for net in layout.PAIR_NETS:
        for metal in ("metal1", "metal2", "metal3"):
            twin = layout.mirror_net(net)
            assert area.get((metal, net), 0.0) == pytest.approx(area.get((metal, twin), 0.0), abs=1e-4), \
                f"{net} and {twin} differ on {metal}"


def test_via2s_stack_on_via1s_or_keep_clear(built):
    _, plan, _ = built
    def centres(kind):
        return [((rect.x1 + rect.x2) / 2, (rect.y1 + rect.y2) / 2, net)
                for (layer, rect), net in zip(plan.paint, plan.nets) if layer == kind and net]
    lower = centres("via1")
    for x, y, net in centres("via2"):
        for other_x, other_y, other in lower:
            if other == net and abs(other_y - y) < 1e-6:
                gap = abs(other_x - x)
                assert gap < 1e-6 or gap >= layout.RISER_CLEAR - 1e-6, f"via2 of {net} at ({x}, {y}) part overlaps"


def test_the_mirror_check_sees_a_moved_piece(built):
    _, plan, _ = built
    moved = layout.Plan(paint=list(plan.paint), nets=list(plan.nets))
    index = next(index for index, net in enumerate(moved.nets) if net == "drain_inp")
    layer, rect = moved.paint[index]
    moved.paint[index] = (layer, rect.moved(0.005, 0.0))
    assert {net for _, _, net in mirrored(moved)} >= {"drain_inp", "drain_inn"}


def test_rows_put_twins_at_mirror_places(built):
    _, plan, _ = built
    for row in plan.rows:
        assert len(row.first) == len(row.second)
        for name, twin in zip(row.first, reversed(row.second)):
            if (name, twin) in layout.mixed(row):
                assert layout.base(name) not in layout.MIRROR_DEVICES and layout.base(twin) not in layout.MIRROR_DEVICES
                assert layout.base(name) != layout.base(twin)
            else:
                assert layout.MIRROR_DEVICES.get(layout.base(name), layout.base(name)) == layout.base(twin)


def untwinned(row, devices):
    return all(layout.mirror_net(net) == net for name in row.names
               for net in (devices[name].drain, devices[name].gate, devices[name].source))


def test_a_place_that_is_no_mirror_image_takes_a_lone_row_at_the_end(built):
    _, plan, _ = built
    devices = {device.name: device for device, _ in plan.uses}
    bounds = {device.name: box for device, box in plan.uses}
    twin_metal = [rect for (layer, rect), net in zip(plan.paint, plan.nets)
                  if layer.startswith("metal") and net and layout.mirror_net(net) != net]
    lone = [index for index, row in enumerate(plan.rows) if row.centre or layout.mixed(row)]
    for index in lone:
        row = plan.rows[index]
        outside = plan.rows[:index + 1] if row.kind == "pmos" else plan.rows[index:]
        assert all(untwinned(each, devices) for each in outside), f"row {index} or one beyond it holds a twin net"
        if row.kind == "pmos":
            bottom = min(bounds[name].y1 for name in row.names)
            assert all(rect.y2 < bottom for rect in twin_metal), f"twin metal reaches the lone row {index}"
        else:
            top = max(bounds[name].y2 for name in row.names)
            assert all(rect.y1 > top for rect in twin_metal), f"twin metal reaches the lone row {index}"

    # lone rows only for odd untwinned groups
    odd = any(sum(1 for name in devices if layout.base(name) == group) % 2 for group in ("XMTAIL", "XMCLKP", "XMCLKN"))
    assert bool(lone) == odd


def test_crossing_twins_take_the_near_track_in_turn(built):
    _, plan, _ = built
    for net in layout.PAIR_NETS:
        nearest = [near for _, near, far in plan.crossings if net in (near, far)]
        assert all(twin == net for twin in nearest[0::2]) and all(twin != net for twin in nearest[1::2]), \
            f"{net} and its twin do not take the near track in turn: {nearest}"


def test_an_odd_group_on_the_axis_puts_its_last_finger_there():
    placed = layout.parse(comparator.netlist())
    odd = {name: device for name, device in placed.items() if name != "XMTAIL_2"}
    assert layout.pairs(("XMTAIL",), odd) == [("XMTAIL_1", None)]
    row = layout.joined(layout.Row("pmos"), "XMTAIL_1", None)
    assert row.centre == "XMTAIL_1" and layout.joined(row, "XMCLKP_1", None) is None


def test_odd_fingers_of_two_groups_share_a_row():
    placed = layout.parse(comparator.netlist())
    odd = {name: device for name, device in placed.items() if name not in ("XMTAIL_2", "XMCLKP_2")}
    assert layout.pairs(("XMTAIL", "XMCLKP"), odd) == [("XMTAIL_1", "XMCLKP_1")]
    three = {name: device for name, device in placed.items() if name != "XMTAIL_2"}
    three["XMCLKP_3"] = layout.Device("XMCLKP_3", placed["XMCLKP_1"].kind, "clock_bar", "clk", "vdd")
    assert layout.pairs(("XMTAIL", "XMCLKP"), three) == [("XMTAIL_1", "XMCLKP_3"), ("XMCLKP_1", "XMCLKP_2")]


def test_unequal_twins_are_refused():
    placed = layout.parse(comparator.netlist())
    unequal = {name: device for name, device in placed.items() if name != "XMINN_4"}
    with pytest.raises(KakapoError, match="different finger counts"):
        layout.pairs(("XMINP",), unequal)


# ---------------------------------------------------------------- twin capacitance
# Each twin's capacitance to every other net, the supplies and each other's
# twins included, matches its mirror's within 1 % or 0.02 fF, the larger; at
# about 60 fF on a drain and gm/ID near 9, 0.3 fF is 0.5 mV of offset.

RELATIVE = 0.01
LEAST    = 0.02e-15


def unequal(found):
    """Each pair of nets whose capacitance differs from its mirror pair's by more than the bar, in words."""
    result = []
    for (net, other), value in sorted(found.items()):
        mirror = found.get(tuple(sorted((layout.mirror_net(net), layout.mirror_net(other)))), 0.0)
        if abs(value - mirror) > max(RELATIVE * max(value, mirror), LEAST):
            result.append(f"{net}-{other} {value * 1e15:.3f} fF against {mirror * 1e15:.3f} fF")
    return result


@pytest.mark.parametrize("name", ["starting", "small", "long", "sized"])
def test_twins_carry_equal_capacitance_to_every_net(name):
    found = layout.twin_capacitances(kit.resolve("sky130A"), comparator.netlist(sizes(name)))
    named = {net for pair in found for net in pair}
    assert set(layout.MIRROR_NETS) <= named
    assert not unequal(found), "; ".join(unequal(found))


def test_the_twin_check_sees_unequal_and_missing_pairs():
    found = {
        ("drain_inn", "vdd"):       22.652e-15,
        ("drain_inp", "vdd"):       22.335e-15,
        ("latch_inn", "vss"):       4.741e-15,
        ("latch_inp", "vss"):       4.704e-15,
        ("outp",      "tail"):      0.03e-15,
        ("drain_inn", "drain_inp"): 1.0e-15,
    }
    assert [line.split()[0] for line in unequal(found)] == ["drain_inn-vdd", "drain_inp-vdd", "outp-tail"]


# ---------------------------------------------------------------- latch-up


def test_every_pmos_finger_is_in_reach_of_an_n_tap_strip(built):
    _, plan, _ = built
    edge = plan.bounds
    well = next(rect for layer, rect in plan.paint if layer == "nwell"
                and edge.x1 < rect.x1 and rect.x2 < edge.x2 and edge.y1 < rect.y1 and rect.y2 < edge.y2)
    strips = sorted((rect.y1 + rect.y2) / 2 for layer, rect in plan.paint
                    if layer == "nsd" and well.union(rect) == well)
    assert strips
    for device, bounds in plan.uses:
        if device.kind.gate != "top":
            continue
        points = [bounds.y1, bounds.y2] + [(one + other) / 2 for one, other in zip(strips, strips[1:])
                                           if bounds.y1 < (one + other) / 2 < bounds.y2]
        far = max(min(abs(point - strip) for strip in strips) for point in points)
        assert far <= layout.TAP_REACH + layout.WELL_ENCLOSURE, f"{device.name} lies {far:.2f} um from an n-tap strip"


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


def block(one, other):
    shield = [(-2.0, 2.0, "vdd/shield")]
    return [shield, [(-1.0, 1.0, one)], [(-1.0, 1.0, other)], shield]


def test_two_shield_blocks_share_the_shield_between_them():
    tracks = layout.pack([block("a", "b"), block("c", "d")])
    assert len(tracks) == 7
    assert [net for _, _, net in tracks[3]] == ["vdd/shield", "vdd/shield"]


# ---------------------------------------------------------------- netlist reading


def test_a_garbled_netlist_line_is_refused():
    text = comparator.netlist().replace("sky130_fd_pr__nfet_01v8 w=1 l=0.15", "sky130_fd_pr__nfet_01v8 w=1", 1)
    with pytest.raises(KakapoError, match="not understood"):
        layout.parse(text)


def test_a_missing_device_is_refused():
    text = "\n".join(line for line in comparator.netlist().splitlines() if not line.startswith("XMCLKN"))
    with pytest.raises(KakapoError, match="differ"):
        layout.parse(text)
