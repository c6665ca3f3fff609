# =============================================================================
# kit.py  process kit lookup under PDK_ROOT
# =============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

from .errors import KakapoError


# ---------------------------------------------------------------- kit


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"


def resolve(name):
    """The sky130 kit of that name under PDK_ROOT; any other name is refused."""
    if not name.startswith("sky130") or "_fd_" in name:
        raise KakapoError(f"kit {name!r} is not a sky130 process kit; kakapo-sizer works on sky130 only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KakapoError("PDK_ROOT is not set, so the kit cannot be found")
    kit = Kit(name, Path(base) / name)
    for needed in (kit.models, kit.magicrc):
        if not needed.is_file():
            raise KakapoError(f"kit {name!r} is not installed under {base}: {needed} is missing")
    return kit
