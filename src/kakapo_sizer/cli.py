# =============================================================================
# cli.py  kakapo-sizer command line
# =============================================================================

import sys
import tomllib
from pathlib import Path

import click

from . import comparator, kit
from .errors import KakapoError
from .files import staged


CELLS = ("comparator",)


# ---------------------------------------------------------------- group


@click.group()
def main():
    """Sizes, draws and characterises the column delta-sigma converter."""


def fail(error):
    click.echo(f"kakapo-sizer: {error}", err=True)
    sys.exit(1)


def read_sizes(path):
    """Sizes from a TOML file of groups, or the starting sizes."""
    if path is None:
        return comparator.STARTING_SIZES
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise KakapoError(f"cannot read sizes from {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KakapoError(f"sizes file {path} is not valid TOML: {error}") from None


SIZES = click.option("--sizes", type=click.Path(dir_okay=False), default=None,
                     help="TOML file of device groups with w and l in um (default: the starting sizes)")


# ---------------------------------------------------------------- netlist


@main.command()
@click.argument("cell", type=click.Choice(CELLS))
@click.option("--pdk", default="sky130A", show_default=True, help="process kit under PDK_ROOT")
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False), help="build folder")
@SIZES
def netlist(cell, pdk, out, sizes):
    """Write the cell's SPICE netlist into OUT/CELL."""
    try:
        kit.resolve(pdk)
        text = comparator.netlist(read_sizes(sizes))
        with staged(Path(out) / cell) as scratch:
            (scratch / f"{cell}.spice").write_text(text)
    except KakapoError as error:
        fail(error)
    click.echo(f"wrote {Path(out) / cell / (cell + '.spice')}")


# ---------------------------------------------------------------- layout


@main.command()
@click.argument("cell", type=click.Choice(CELLS))
@click.option("--pdk", default="sky130A", show_default=True, help="process kit under PDK_ROOT")
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False), help="build folder")
@SIZES
def layout(cell, pdk, out, sizes):
    """Write the cell's Magic script and run it into OUT/CELL/CELL.gds."""
    from .layout import comparator_layout
    try:
        process = kit.resolve(pdk)
        text = comparator.netlist(read_sizes(sizes))
        with staged(Path(out) / cell) as scratch:
            comparator_layout.build(process, scratch, text)
    except KakapoError as error:
        fail(error)
    click.echo(f"wrote {Path(out) / cell / (cell + '.gds')}")


# ---------------------------------------------------------------- layout checks


@main.command("guard-ring")
@click.argument("gds", type=click.Path(dir_okay=False))
def guard_ring(gds):
    """Check that a substrate-tap loop and an n-well ring surround every device."""
    from .layout import guard_ring as check
    try:
        result = check.check(gds)
    except KakapoError as error:
        fail(error)
    for failure in result.failures:
        click.echo(f"fail {failure}")
    if not result.passed:
        fail(f"guard ring check failed on {gds}")
    click.echo(f"pass {result.devices} gates inside a closed substrate-tap loop with an n-well ring outside it")
