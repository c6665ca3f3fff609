# =============================================================================
# build.py  the lut command: sweeps, Monte Carlo, checks
# =============================================================================

import json
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..errors import KakapoError
from ..files import staged
from . import devices as grid
from . import opcheck, pelgrom, plots, sweep
from .table import Table


# ---------------------------------------------------------------- names


def table_name(device, corner, temperature=None):
    """File of one table; a temperature other than the corner's own is named in it."""
    if temperature is None or temperature == grid.CORNER_TEMPERATURE[corner]:
        return f"{device}_{corner}.npz"
    return f"{device}_{corner}_{temperature:g}C.npz".replace("-", "m")


def open_table(folder, kit, device, corner, temperature=None):
    """A built table, checked against the kit, device, corner and temperature asked for."""
    if corner not in grid.CORNER_TEMPERATURE:
        raise KakapoError(f"unknown corner {corner!r}: the MOS corners of the kit are {', '.join(grid.CORNER_TEMPERATURE)}")
    wanted = grid.CORNER_TEMPERATURE[corner] if temperature is None else float(temperature)
    return Table.load(Path(folder) / table_name(device, corner, temperature), kit, device, corner, wanted)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- runs


def sweep_one(kit, device, corner, temperature, scratch):
    folder = scratch / "runs" / f"sweep_{device.name}_{corner}"
    spice.run(sweep.deck(kit, device, corner, temperature), folder, "sweep", files={".spiceinit": sweep.SPICEINIT})
    raw = sweep.read(folder, device)
    table = Table.from_sweep(kit, device, corner, temperature, device.lengths, grid.VDS, grid.VSB,
                             sweep.gate_voltages(), raw)
    table.save(scratch / table_name(device.name, corner, temperature))
    # the text files are large and the table holds them
    for index in range(len(grid.VDS)):
        (folder / sweep.output(index)).unlink()
    points = len(device.lengths) * len(grid.VSB) * len(grid.VDS) * len(sweep.gate_voltages())
    return table, points


def monte_carlo_one(kit, device, draws, seed, scratch):
    folder = scratch / "runs" / f"pelgrom_{device.name}"
    spice.run(pelgrom.deck(kit, device, draws, seed), folder, "pelgrom", files={".spiceinit": sweep.SPICEINIT})
    found = pelgrom.result(kit, device, *pelgrom.read(folder / "draws.txt", draws), seed)
    (folder / "draws.txt").unlink()
    pelgrom.path(scratch, device.name).write_text(json.dumps(found, indent=2) + "\n")
    points = draws * (len(sweep.gate_voltages()))
    return found, points


# ---------------------------------------------------------------- build


def build(kit, chosen, corners, temperature, out, jobs, draws=pelgrom.DRAWS, seed=pelgrom.SEED, echo=print):
    """Tables of every device and corner, the Pelgrom coefficients and their checks, into out/lut."""
    if draws < 100:
        raise KakapoError(f"the Pelgrom fit needs at least 100 draws an area, not {draws}")
    if temperature is not None and not -55.0 <= temperature <= 150.0:
        raise KakapoError(f"--temp {temperature:g} C lies outside the -55 to 150 C that the kit's models cover")
    if jobs < 1:
        raise KakapoError(f"-j {jobs} leaves no core to run on")
    start_children, start_own = children_cpu(), own_cpu()
    temperatures = {corner: grid.CORNER_TEMPERATURE[corner] if temperature is None else float(temperature)
                    for corner in corners}
    with staged(Path(out) / "lut") as scratch:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            sweeps = {(device.name, corner): pool.submit(sweep_one, kit, device, corner, temperatures[corner], scratch)
                      for device in chosen for corner in corners}
            carlos = {device.name: pool.submit(monte_carlo_one, kit, device, draws, seed, scratch) for device in chosen}
            tables = {key: future.result() for key, future in sweeps.items()}
            mismatch = {key: future.result() for key, future in carlos.items()}

            checks = {corner: pool.submit(opcheck.run, kit, corner, temperatures[corner],
                                          [(device, tables[device.name, corner][0]) for device in chosen],
                                          scratch / "runs" / f"opcheck_{corner}", sweep.SPICEINIT)
                      for corner in corners}
            checks = {corner: future.result() for corner, future in checks.items()}

        for (name, corner), (table, _) in tables.items():
            plots.chart(table, scratch / table_name(name, corner, temperatures[corner]).replace(".npz", ".png"))

        points = sum(count for _, count in tables.values()) + sum(count for _, count in mismatch.values())
        cpu_children, cpu_own = children_cpu() - start_children, own_cpu() - start_own
        summary = {
            "kit": kit.name,
            "devices": [device.name for device in chosen],
            "corners": {corner: temperatures[corner] for corner in corners},
            "grid": {"vgs_step_v": grid.VGS_STEP, "vgs_top_v": grid.VGS_TOP, "vds_v": list(grid.VDS),
                     "vsb_v": list(grid.VSB), "lengths_um": {device.name: list(device.lengths) for device in chosen},
                     "width_um": {device.name: device.width for device in chosen}},
            "pelgrom": {name: {key: found[key] for key in ("a_vt_v_um", "a_beta_um", "correlation", "a_vt_cc_v_um", "check")}
                        for name, (found, _) in mismatch.items()},
            "opcheck": checks,
            "operating_points": points,
            "cpu_ngspice_s": round(cpu_children, 2),
            "cpu_python_s": round(cpu_own, 2),
            "points_per_cpu_s": round(points / max(cpu_children + cpu_own, 1e-9), 1),
            "seed": seed,
            "draws": draws,
            "jobs": jobs,
        }
        report = lines(summary, mismatch)
        (scratch / "lut.json").write_text(json.dumps(summary, indent=2, default=float) + "\n")
        (scratch / "lut.txt").write_text("\n".join(report) + "\n")
        for line in report:
            echo(line)
        failed = failures(summary)
        if failed:
            raise KakapoError("the lut checks failed, so build/lut is left as it was: " + "; ".join(failed))
    return summary


# ---------------------------------------------------------------- report


def failures(summary):
    found = []
    for corner, result in summary["opcheck"].items():
        for device, entry in result.items():
            for row in entry["rows"]:
                if not row["passed"]:
                    found.append(f"{device} {corner} {row['quantity']} lookup off by {row['error'] * 100:+.2f} %")
    for device, entry in summary["pelgrom"].items():
        if not entry["check"]["passed"]:
            found.append(f"{device} diode pair sigma {entry['check']['ratio']:.3f} of the fit's offset")
    return found


def lines(summary, mismatch):
    text = ["Pelgrom coefficients, tt_mm 27 C, sigma of the difference of a matched pair",
            f"  {'device':<16}{'area um2':>10}{'W/L um':>12}{'sigma dVT mV':>14}{'fit mV':>9}"
            f"{'sigma dbeta %':>15}{'fit %':>8}"]
    for name, (found, _) in mismatch.items():
        for row in found["areas"]:
            text.append(f"  {name:<16}{row['area_um2']:>10.2f}{row['w_um']:>6g}/{row['l_um']:<5g}"
                        f"{row['sigma_vt_v'] * 1e3:>14.2f}{row['fit_sigma_vt_v'] * 1e3:>9.2f}"
                        f"{row['sigma_beta'] * 100:>15.3f}{row['fit_sigma_beta'] * 100:>8.3f}")
        check = found["check"]
        text.append(f"  {name:<16}A_VT = {found['a_vt_v_um'] * 1e3:.2f} mV um   A_beta = {found['a_beta_um'] * 100:.3f} % um"
                    f"   correlation {found['correlation']:+.2f}   A_VT at 100 nA W/L = {found['a_vt_cc_v_um'] * 1e3:.2f} mV um")
        text.append(f"  {'':<16}diode pair {check['w_um']:g}/{check['l_um']:g} at {check['current_a'] * 1e6:g} uA, "
                    f"gm/ID {check['gm_id']:.1f}: {check['sigma_dvgs_v'] * 1e3:.2f} mV against "
                    f"{check['predicted_v'] * 1e3:.2f} mV from the fit, ratio {check['ratio']:.3f} "
                    f"({'pass' if check['passed'] else 'FAIL'})")
    text.append("Operating point against the lookup, limit 2 %")
    for corner, result in summary["opcheck"].items():
        for device, entry in result.items():
            bias = entry["bias"]
            errors = "  ".join(f"{row['quantity']} {row['error'] * 100:+.2f} %{'' if row['passed'] else ' FAIL'}"
                               for row in entry["rows"])
            apart = "  ".join(f"{quantity} {error * 100:+.1f} %" for quantity, error in entry["fingers_error"].items())
            text.append(f"  {device:<16}{corner:<4} L {bias['l']:g} VGS {bias['vgs']:.4f} VDS {bias['vds']:g} "
                        f"VSB {bias['vsb']:g}   {errors}   ({entry['fingers']} fingers, not judged: {apart})")
    text.append(f"{summary['operating_points']} operating points, {summary['cpu_ngspice_s']:.1f} s ngspice CPU, "
                f"{summary['cpu_python_s']:.1f} s Python CPU, {summary['points_per_cpu_s']:.0f} points a CPU-second")
    return text
