# =============================================================================
# guard_ring.py  closed tap ring and well ring round devices
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import KakapoError


# ---------------------------------------------------------------- sky130 layers

LAYERS = {
    #  name      layer datatype
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "nwell":  (64, 20),
}


# ---------------------------------------------------------------- result


@dataclass
class Result:
    devices: int = 0
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


# ---------------------------------------------------------------- reading


def top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise KakapoError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KakapoError(f"{path} is no readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KakapoError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def holes(polygons):
    """The areas that each closed loop of a region encloses."""
    result = db.Region()
    for polygon in polygons.each_merged():
        for index in range(polygon.holes()):
            result.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return result


# ---------------------------------------------------------------- check


def check(path):
    """A p-tap loop round every gate, and an n-well loop with n-tap round that."""
    layout, cell = top_cell(path)
    gates = region(layout, cell, "diff") & region(layout, cell, "poly")
    wells = region(layout, cell, "nwell")
    taps = region(layout, cell, "tap")
    result = Result(devices=gates.count())
    if gates.is_empty():
        result.failures.append("the layout has no transistor gates")
        return result

    # p-tap loop
    substrate_taps = taps - wells
    inside = holes(substrate_taps)
    outside = gates - inside
    if not outside.is_empty():
        box = outside.bbox()
        result.failures.append(f"{outside.count()} gates lie outside every closed substrate-tap loop, "
                               f"first near ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um")
        return result
    guard = db.Region()
    for polygon in substrate_taps.each_merged():
        if polygon.holes() and (gates - holes(db.Region(polygon))).is_empty():
            guard.insert(polygon)
    guard_hull = guard + holes(guard)

    # n-well loop with n-tap, outside the p-tap loop
    for name, loops in (("n-well", wells), ("n-tap", taps & wells)):
        if not (guard_hull - holes(loops)).is_empty():
            result.failures.append(f"no closed {name} loop encloses the substrate-tap ring")
    well_ring = db.Region([polygon for polygon in wells.each_merged() if polygon.holes()])
    if not (well_ring & guard_hull).is_empty():
        result.failures.append("the n-well ring overlaps the substrate-tap ring or what it encloses")
    return result
