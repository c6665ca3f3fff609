# =============================================================================
# reference_cell.py  the shared reference cell under 16 reference paths
# =============================================================================

import os
import sys
from pathlib import Path

# the package of this tree, installed or not
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from kakapo_sizer import kit as kits
from kakapo_sizer.column import design, reference, switches
from kakapo_sizer.errors import KakapoError


# ---------------------------------------------------------------- conditions

SIZES = ROOT / "build" / "column" / "sizes.toml"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise KakapoError(f"{name} is not set; run this bench through signoff")
    return value


# ---------------------------------------------------------------- bench


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        cell = Path(netlist).read_text()
    except OSError as error:
        raise KakapoError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    kit = kits.resolve("sky130A")
    paths = design.netlist(switches.read_sizes(SIZES))

    # this corner or sample with signoff's models, tt with the project's own,
    # since the line is dVREF against tt
    here = reference.bench(kit, "here", "tt", 27.0, paths, cell, folder / "here", models=[f".include {header}"])
    typical = reference.bench(kit, "tt", "tt", 27.0, paths, cell, folder / "tt")
    print(f"dvref_mv = {here.step * 1e3:.6g}")
    print(f"line_error_pct = {(here.step / typical.step - 1) * 100:.6g}")
    print(f"share_ua = {here.current / reference.COLUMNS * 1e6:.6g}")


def main():
    try:
        measure()
    except KakapoError as error:
        print(f"reference_cell: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
