# =============================================================================
# cli.py  kakapo-sizer command line
# =============================================================================

import os
import re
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
PDK   = click.option("--pdk", default="sky130A", show_default=True, help="process kit under PDK_ROOT")
LUT   = click.option("--lut", "lut_folder", default=None, help="folder of the lut build (default: OUT/lut)")
OUT   = click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False),
                     help="build folder")
JOBS  = click.option("-j", "--jobs", type=int, default=None,
                     help="ngspice runs at once (default: every core this process may use)")


# ---------------------------------------------------------------- lut


USED_DEVICES = "nfet_01v8,pfet_01v8,nfet_01v8_lvt,pfet_01v8_lvt"


@main.command()
@PDK
@click.option("--devices", "device_list", default=USED_DEVICES, show_default=True,
              help="1.8 V MOS devices of the kit, joined by commas")
@click.option("--corners", "corner_list", default="tt,ss,ff", show_default=True, help="MOS corners, joined by commas")
@click.option("--temp", type=float, default=None,
              help="temperature in C for every corner (default: tt 27, ss 85, ff -40, sf and fs 27)")
@OUT
@JOBS
@click.option("--seed", type=int, default=11, show_default=True, help="seed of the Pelgrom Monte Carlo")
def lut(pdk, device_list, corner_list, temp, out, jobs, seed):
    """gm/ID tables and Pelgrom coefficients into OUT/lut."""
    from .lut import build, devices
    try:
        process = kit.resolve(pdk)
        chosen = devices.chosen_devices(process, device_list)
        corners = devices.chosen_corners(corner_list)
        jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
        build.build(process, chosen, corners, temp, out, jobs, seed=seed, echo=click.echo)
    except KakapoError as error:
        fail(error)
    click.echo(f"wrote {Path(out) / 'lut'}")


# ---------------------------------------------------------------- comparator


@main.command("comparator")
@click.option("--topology", default="strongarm", show_default=True, help="comparator topology")
@click.option("--sigma-os", default="3m", show_default=True, help="input offset sigma, V")
@click.option("--t-decide", default="10n", show_default=True, help="decision time, s")
@click.option("--cload", default="15f", show_default=True, help="load on each output, F")
@click.option("--cm", default="0.22", show_default=True, help="input common mode, V")
@click.option("--overdrive", default="1m", show_default=True, help="overdrive of the decision time, V")
@click.option("--fclk", default="5meg", show_default=True, help="clock rate of the current figure, Hz")
@click.option("--noise", default="300u", show_default=True, help="input noise, V rms")
@click.option("--name", default="comparator", show_default=True, help="folder under OUT for this sizing")
@click.option("--common-mode", "common_mode", is_flag=True,
              help="check the form with split inputs in ngspice at three corners, into OUT/NAME")
@PDK
@LUT
@OUT
def comparator_command(topology, sigma_os, t_decide, cload, cm, overdrive, fclk, noise, name, common_mode, pdk,
                       lut_folder, out):
    """Size the StrongARM comparator from the lut into OUT/NAME."""
    import json
    from . import comparator_sizer as sizer
    from .units import parse
    try:
        checked_name(name)
        values = {key: parse(text, f"--{key.replace('_', '-')}") for key, text in
                  (("sigma_os", sigma_os), ("t_decide", t_decide), ("cload", cload), ("cm", cm),
                   ("overdrive", overdrive), ("fclk", fclk), ("noise", noise))}
        spec = sizer.ComparatorSpec(topology=topology, pdk=pdk, lut=lut_folder or str(Path(out) / "lut"), **values)
        result = sizer.size_comparator(spec)
        process = kit.resolve(pdk)
        cell = sizer.cell_size(process, result.sizes)
        with staged(Path(out) / name) as scratch:
            (scratch / "sizes.toml").write_text(sizer.sizes_toml(result.sizes))
            (scratch / "predictions.json").write_text(json.dumps(sizer.record(result, cell), indent=2) + "\n")
            (scratch / "sizing.txt").write_text(sizer.report(result, cell))
            checked = common_mode_check(process, result, scratch) if common_mode else ""
    except KakapoError as error:
        fail(error)
    click.echo(sizer.report(result, cell), nl=False)
    click.echo(checked, nl=False)
    click.echo(f"wrote {Path(out) / name}")


def common_mode_check(process, result, scratch):
    """The split-input form's figures as text.  Past a limit they are shown and nothing is written."""
    import json
    from .column import common_mode as check
    spec = result.spec
    conditions = check.Conditions(vcm=spec.cm, overdrive=spec.overdrive, decision_limit=spec.t_decide)
    corners, checks = check.characterise(process, result.sizes, spec.cload, result.sigma_os, spec.lut,
                                         scratch / "runs", conditions=conditions)
    found = check.record(corners, checks, result.sigma_os, spec.cload, conditions)
    text = "\nCommon-mode form in ngspice\n" + check.table(found)
    if not all(met for *_, met in checks):
        click.echo(text, nl=False)
        check.refuse(checks)
    (scratch / "common_mode_comparator.spice").write_text(comparator.netlist(result.sizes, common_mode=True))
    (scratch / "common_mode.json").write_text(json.dumps(found, indent=2) + "\n")
    (scratch / "common_mode.txt").write_text(text.lstrip())
    return text


# folders that other steps write under OUT
TAKEN_NAMES = ("lut", "column", "sinks", "logic", "current", "reference", "signoff", "ci", "studies")


def checked_name(name):
    """A sizing's folder name, one plain path part that no other step writes."""
    if not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_-]*", name):
        raise KakapoError(f"--name {name!r} is not a folder name of letters, digits, _ and -")
    if name in TAKEN_NAMES:
        raise KakapoError(f"--name {name!r} is a folder that another step writes under OUT; choose another")
    return name


# ---------------------------------------------------------------- column


def read_comparator_sizes(predictions_path, out):
    """The comparator's sizes.toml beside its predictions."""
    folder = Path(predictions_path).parent if predictions_path else Path(out) / comparator.MAIN_CELL
    return read_sizes(folder / "sizes.toml")


@main.command("column")
@click.option("--bits", default="10", show_default=True, help="resolution, N = 2^bits cycles")
@click.option("--fs", default="0.8", show_default=True, help="full-scale differential input, V")
@click.option("--fclk", default="20e6", show_default=True, help="master clock, Hz")
@click.option("--mode", default="gain-offset", show_default=True, help="gain-offset or gain-only")
@PDK
@LUT
@click.option("--comparator", "comparator_path", default=None,
              help="the main comparator's predictions (default: OUT/comparator_main/predictions.json)")
@click.option("--common-mode", "common_path", default=None,
              help="the common-mode comparator's predictions (default: OUT/comparator_cm/predictions.json)")
@click.option("--sinks", "sinks_path", default=None,
              help="the sinks' record (default: OUT/sinks/sinks.json)")
@click.option("--m5-fingers", default=None, help="M5 and M6 fingers of 1/1 um, one of the search's (default: search)")
@click.option("--transfer-gate", default=None, help="transfer gate width in um, one of the search's (default: search)")
@click.option("--ladder-current", default=None, help="ladder current in A, one of the search's (default: search)")
@click.option("--switch-widths", default=None,
              help="switch=um for each switch, comma separated, each one of the search's (default: search)")
@OUT
@JOBS
def column_command(bits, fs, fclk, mode, pdk, lut_folder, comparator_path, common_path, sinks_path, m5_fingers,
                   transfer_gate, ladder_current, switch_widths, out, jobs):
    """Size the column from packet tables and write its whole netlist into OUT/column."""
    import json
    from .column import cell, design, predict, report, sizer, spec as column_spec
    from .units import parse
    try:
        try:
            resolution = int(bits)
        except ValueError:
            raise KakapoError(f"--bits {bits!r} is not a whole number") from None
        spec = column_spec.ColumnSpec(bits=resolution, fs=parse(fs, "--fs"), fclk=parse(fclk, "--fclk"), mode=mode,
                                      pdk=pdk, lut=lut_folder or str(Path(out) / "lut")).checked()
        process = kit.resolve(pdk)
        picks = sizer.Picks.parse(m5_fingers, transfer_gate, ladder_current, switch_widths)
        jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
        if jobs < 1:
            raise KakapoError(f"--jobs {jobs} is not a positive count")
        corners = [name for name, *_ in sizer.CORNERS]
        offset, noise = predict.comparator_figures(
            comparator_path or Path(out) / comparator.MAIN_CELL / "predictions.json", corners)
        comparator_sizes = read_comparator_sizes(comparator_path, out)
        common_path = common_path or Path(out) / "comparator_cm" / "predictions.json"
        common = predict.common_offset(common_path)
        common_sizes = read_sizes(Path(common_path).parent / "sizes.toml")
        sink_figures = predict.sink_figures(sinks_path or Path(out) / "sinks" / "sinks.json", corners)
        with staged(Path(out) / "column") as scratch:
            result = sizer.size_column(spec, scratch / "runs", jobs=jobs, picks=picks)
            mim_sigma = design.packet_ratio_sigma(design.MIM_SIDE, design.mim_parameters(process)[1],
                                                  design.mim_mismatch(process), result.units["packet"])
            result.loop = predict.predict(result, offset, noise, mim_sigma, sink_figures, common)
            text = cell.netlist(result, comparator_sizes, common_sizes)
            result.transient = cell.transients(process, scratch / "runs" / "column", result, text, sink_figures,
                                               sizer.CORNERS, jobs)
            found = report.record(result)
            (scratch / "column.spice").write_text(text)
            (scratch / "sizes.toml").write_text(report.sizes_toml(result))
            (scratch / "predictions.json").write_text(json.dumps(found, indent=2) + "\n")
            (scratch / "tables.json").write_text(json.dumps(report.tables(result)) + "\n")
            (scratch / "sizing.txt").write_text(report.report(result))
            (scratch / "column_paths.spice").write_text(result.paths)
    except KakapoError as error:
        fail(error)
    click.echo(report.report(result), nl=False)
    click.echo(f"wrote {Path(out) / 'column'}")


# ---------------------------------------------------------------- sinks


@main.command("sinks")
@PDK
@LUT
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False), help="build folder")
@click.option("--search", "choose", is_flag=True, help="choose the kick capacitor before the corners")
def sinks_command(pdk, lut_folder, out, choose):
    """Characterise the column's matched sinks at three corners into OUT/sinks."""
    from .column import sinks
    try:
        with staged(Path(out) / "sinks") as scratch:
            sinks.main(lut_folder or str(Path(out) / "lut"), scratch, pdk, choose)
    except KakapoError as error:
        fail(error)
    click.echo(f"wrote {Path(out) / 'sinks'}")


# ---------------------------------------------------------------- logic


@main.command("logic")
@PDK
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False), help="build folder")
@click.option("--search", "choose", is_flag=True, help="choose the delay stages before the corners")
@click.option("--column", default=None, type=click.Path(dir_okay=False),
              help="whole column netlist whose switch gates load the logic's outputs (default: OUT/column/column.spice)")
@LUT
def logic_command(pdk, out, choose, column, lut_folder):
    """Check the column's local logic at three corners into OUT/logic."""
    from .column import logic
    try:
        with staged(Path(out) / "logic") as scratch:
            logic.main(scratch, pdk, choose, column or Path(out) / "column" / "column.spice",
                       lut_folder or str(Path(out) / "lut"))
    except KakapoError as error:
        fail(error)
    click.echo(f"wrote {Path(out) / 'logic'}")


# ---------------------------------------------------------------- reference cell


@main.command("reference")
@PDK
@click.option("--column", "column_path", default=None,
              help="the column's predictions (default: OUT/column/predictions.json)")
@click.option("--sizes", "sizes_path", default=None, help="the column's sizes (default: OUT/column/sizes.toml)")
@click.option("--jobs", default=3, show_default=True, type=click.IntRange(1, 8), help="ngspice runs at once")
@OUT
def reference_command(pdk, column_path, sizes_path, jobs, out):
    """Size the shared reference cell for 16 columns and characterise it into OUT/reference."""
    from .column import reference
    build = Path(out)
    try:
        kit_found = kit.resolve(pdk)
        with staged(build / "reference") as scratch:
            text = reference.main(kit_found, scratch, column_path or build / "column" / "predictions.json",
                                  sizes_path or build / "column" / "sizes.toml", jobs)
    except KakapoError as error:
        fail(error)
    click.echo(text, nl=False)
    click.echo(f"wrote {build / 'reference'}")


# ---------------------------------------------------------------- current


@main.command("current")
@click.option("--column", "column_path", default=None,
              help="the column's predictions (default: OUT/column/predictions.json)")
@click.option("--comparator", "main_path", default=None,
              help="the main comparator's predictions (default: OUT/comparator_main/predictions.json)")
@click.option("--common-mode", "common_path", default=None,
              help="the common-mode comparator's check (default: OUT/comparator_cm/common_mode.json)")
@click.option("--sinks", "sinks_path", default=None, help="the sinks' record (default: OUT/sinks/sinks.json)")
@click.option("--logic", "logic_path", default=None, help="the logic's record (default: OUT/logic/logic.json)")
@click.option("--reference", "reference_path", default=None,
              help="the reference cell's record (default: OUT/reference/reference.json)")
@OUT
def current_command(column_path, main_path, common_path, sinks_path, logic_path, reference_path, out):
    """Compare the column's current part by part with its transients into OUT/current."""
    from .column import current
    build = Path(out)
    paths = {"column": column_path or build / "column" / "predictions.json",
             "main": main_path or build / comparator.MAIN_CELL / "predictions.json",
             "common": common_path or build / "comparator_cm" / "common_mode.json",
             "sinks": sinks_path or build / "sinks" / "sinks.json",
             "logic": logic_path or build / "logic" / "logic.json",
             "reference": reference_path or build / "reference" / "reference.json"}
    try:
        with staged(build / "current") as scratch:
            text = current.main(paths, scratch)
    except KakapoError as error:
        fail(error)
    click.echo(text, nl=False)
    click.echo(f"wrote {build / 'current'}")


# ---------------------------------------------------------------- predictions


@main.command()
@click.option("--predictions", "predictions_path", default="build/comparator/predictions.json", show_default=True,
              type=click.Path(dir_okay=False), help="the comparator sizer's predictions")
@click.option("--report", "report_path", default="build/signoff/comparator/report.json", show_default=True,
              type=click.Path(dir_okay=False), help="signoff's report of the comparator")
@click.option("--pending", "pending_path", default="signoff/pending", show_default=True,
              type=click.Path(dir_okay=False), help="the pending list")
def predictions(predictions_path, report_path, pending_path):
    """Compare the comparator sizer's predictions with the sign-off measurements."""
    from . import predictions as check
    try:
        found = check.items(predictions_path, report_path)
        failures = check.judge(found, check.pending_rows(pending_path))
    except KakapoError as error:
        fail(error)
    click.echo(f"Predictions against ngspice, limit {check.LIMIT:.0%}")
    for line in check.table(found):
        click.echo(line)
    for failure in failures:
        click.echo(f"fail {failure}")
    if failures:
        fail("the prediction check failed")
    click.echo("PREDICTIONS PASS: every miss stands on the pending list")


# ---------------------------------------------------------------- netlist


@main.command()
@click.argument("cell", type=click.Choice(CELLS))
@PDK
@OUT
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
@PDK
@OUT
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
