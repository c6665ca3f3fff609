# =============================================================================
# magic.py  batch Magic runs and .mag geometry
# =============================================================================

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import KakapoError


# ---------------------------------------------------------------- batch run

DONE = "KAKAPO-MAGIC-DONE"
FAILED = "KAKAPO-MAGIC-ERROR"


def wrapped(body):
    """Script text that reports a Tcl error and marks a clean end, so a silent stop is seen."""
    return (f"if {{[catch {{\n{body}\n}} message]}} {{\n"
            f"    puts \"{FAILED}: $message\"\n"
            f"}} else {{\n"
            f"    puts \"{DONE}\"\n"
            f"}}\nquit -noprompt\n")


def run(kit, script, folder, name, minutes=10):
    """Run a Magic Tcl body in folder; the log is folder/name.log."""
    folder = Path(folder)
    path = folder / f"{name}.tcl"
    path.write_text(wrapped(script))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), path.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise KakapoError("magic is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise KakapoError(f"magic did not finish {path.name} within {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.startswith(FAILED)]
    if failed:
        raise KakapoError(f"magic failed in {path.name}: {failed[0][len(FAILED) + 2:]}")
    if DONE not in log:
        raise KakapoError(f"magic stopped before the end of {path.name} (exit {done.returncode}); see {name}.log")
    return log


# ---------------------------------------------------------------- geometry


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def overlaps(self, other):
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


@dataclass
class Drawing:
    layers: dict = field(default_factory=dict)

    def bounds(self, skip=("checkpaint",)):
        rects = [rect for layer, found in self.layers.items() if layer not in skip for rect in found]
        if not rects:
            raise KakapoError("the cell has no geometry")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def pieces(self, layer):
        """Connected pieces of one layer, each as its bounding box and rectangles."""
        rects = list(self.layers.get(layer, []))
        groups = []
        for rect in rects:
            joined = [group for group in groups if any(rect.touches(other) for other in group)]
            merged = [rect]
            for group in joined:
                merged += group
                groups.remove(group)
            groups.append(merged)
        result = []
        for group in groups:
            box = group[0]
            for rect in group[1:]:
                box = box.union(rect)
            result.append((box, group))
        return sorted(result, key=lambda item: (item[0].x1, item[0].y1))


def unit(text):
    """Size of one .mag unit in um: a lambda of 10 nm, over magscale."""
    found = re.search(r"(?m)^magscale (\d+) (\d+)$", text)
    return 0.01 * int(found[1]) / int(found[2]) if found else 0.01


def read_mag(path):
    """Layers of a .mag file in um."""
    text = Path(path).read_text()
    if not text.startswith("magic"):
        raise KakapoError(f"{path} is not a Magic layout")
    scale = unit(text)
    drawing, layer = Drawing(), None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(word) * scale for word in line.split()[1:5])
            drawing.layers.setdefault(layer, []).append(Rect(round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)))
    return drawing
