# =============================================================================
# devices.py  kit device generators and their terminals
# =============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import KakapoError
from . import magic


# ---------------------------------------------------------------- device kinds


@dataclass(frozen=True)
class Kind:
    """One transistor drawn by the kit's generator, one finger, gate contact on one side."""
    model: str
    w: float
    l: float
    gate: str

    def gencell(self, instance):
        top, bottom = (1, 0) if self.gate == "top" else (0, 1)
        return (f"magic::gencell sky130::sky130_fd_pr__{self.model} {instance} "
                f"w {self.w:g} l {self.l:g} nf 1 full_metal 1 topc {top} botc {bottom} guard 0")

    @property
    def label(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}_{self.gate}".replace(".", "p")


@dataclass(frozen=True)
class Shape:
    """A generated device in its own coordinates, um."""
    bounds: magic.Rect
    gate: magic.Rect
    left: magic.Rect
    right: magic.Rect
    well: magic.Rect
    diffusion: magic.Rect


DIFFUSION_LAYERS = ("pdiff", "pdiffc", "pmos", "ndiff", "ndiffc", "nmos")


# ---------------------------------------------------------------- probe

# shapes already read, by kit folder and kind
PROBED = {}


def probe(kit, kinds, folder):
    """Draw each kind once and read where its terminals lie; a kind read before is not drawn again."""
    folder = Path(folder)
    kinds = sorted(set(kinds), key=lambda kind: kind.label)
    missing = [kind for kind in kinds if (kit.root, kind) not in PROBED]
    if missing:
        PROBED.update({(kit.root, kind): shape for kind, shape in drawn(kit, missing, folder).items()})
    return {kind: PROBED[(kit.root, kind)] for kind in kinds}


def drawn(kit, kinds, folder):
    """Shapes of kinds drawn in one Magic run in folder."""
    # a probe cell left in folder would be loaded and drawn over
    (folder / "probe.mag").unlink(missing_ok=True)
    lines = ["drc off", "load probe"]
    for kind in kinds:
        lines += ["box 0 0 0 0", kind.gencell(kind.label)]
    lines += ["save probe", "writeall force"]
    magic.run(kit, "\n".join(lines), folder, "probe")
    text = (folder / "probe.mag").read_text()
    unit = magic.unit(text)
    uses = re.findall(r"(?m)^use (\S+)\s+(\S+)\ntimestamp \S+\ntransform 1 0 (-?\d+) 0 1 (-?\d+)$", text)
    cells = {instance: (cell, int(dx) * unit, int(dy) * unit) for cell, instance, dx, dy in uses}
    shapes = {}
    for kind in kinds:
        if kind.label not in cells:
            raise KakapoError(f"magic drew no cell for {kind.label}")
        cell, dx, dy = cells[kind.label]
        shapes[kind] = shape(magic.read_mag(folder / f"{cell}.mag"), kind, (dx, dy))
    return shapes


def shape(drawing, kind, moved):
    """Terminals of one generated device: the gate pad and the two diffusion stripes on metal1."""
    bounds = drawing.bounds()
    if abs(bounds.x1 + moved[0]) > 1e-6 or abs(bounds.y1 + moved[1]) > 1e-6:
        raise KakapoError(f"{kind.label}: magic placed the cell off its lower-left corner")
    contacts = drawing.layers.get("polycont", [])
    gates, stripes = [], []
    for box, rects in drawing.pieces("metal1"):
        (gates if any(box.overlaps(contact) for contact in contacts) else stripes).append(box)
    if len(gates) != 1 or len(stripes) != 2:
        raise KakapoError(f"{kind.label}: expected one gate pad and two stripes on metal1, "
                          f"found {len(gates)} and {len(stripes)}")
    well = drawing.layers.get("nwell")
    well = well[0] if well else bounds
    pieces = [rect for layer in DIFFUSION_LAYERS for rect in drawing.layers.get(layer, [])]
    if not pieces:
        raise KakapoError(f"{kind.label}: the generated device has no diffusion")
    diffusion = pieces[0]
    for rect in pieces[1:]:
        diffusion = diffusion.union(rect)
    return Shape(bounds, gates[0], stripes[0], stripes[1], well, diffusion)
