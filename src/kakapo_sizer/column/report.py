# =============================================================================
# report.py  sizes, predictions and tables of the column sizer
# =============================================================================

import json

import numpy as np

from . import design, packets, predict, sizer, switches


# ---------------------------------------------------------------- rows

# predicted figure, the row it is judged against, and its limits
ROWS = (
    ("gain_error_pct",   "column:spec:gain",    -sizer.GAIN_LIMIT,   sizer.GAIN_LIMIT),
    ("bow_lsb",          "column:spec:inl",      None,               sizer.INL_LIMIT),
    ("current_ua",       "column:spec:current",  None,               sizer.CURRENT_LIMIT * 1e6),
    ("leak_magnitude",   "budget:pfet_leak",     None,               sizer.LEAK_BUDGET),
    ("ladder_error_pct", "budget:ladder",       -sizer.LADDER_LIMIT, sizer.LADDER_LIMIT),
)


def corner_record(result):
    return {
        "gain_error_pct":   round(result.gain_error, 3),
        "gain":             round(result.gain, 2),
        "bow_lsb":          round(result.bow, 3),
        "window_top_v":     result.top,
        "tail_lsb":         round(result.tail, 3),
        "step_fc":          round(result.step * 1e15, 3),
        "drawn_step_fc":    round(result.drawn_step * 1e15, 4),
        "slope_ff":         round(result.slope * 1e15, 4),
        "step_spread_pct":  round(result.step_spread / result.step * 100, 4),
        "leak":             float(f"{result.leak:.4g}"),
        "leak_magnitude":   float(f"{abs(result.leak):.4g}"),
        "leak_parts":       {name: float(f"{value:.4g}") for name, value in result.leak_parts.items()},
        "bucket_span_v":    [round(value, 4) for value in result.bucket_span],
        "packet_current_ua": round(result.packet_current * 1e6, 4),
        "current_ua":       round(result.current * 1e6, 4),
        "ladder_error_pct": round(result.ladder_error, 4),
        "vref1_v":          round(result.vref1, 5),
        "dvref_mv":         round(float(result.dvref) * 1e3, 4),
        "vcm_v":            round(result.vcm, 5),
    }


SPREAD_LIMIT  = 0.5                 # %, sigma of the gain spread row
CURRENT_LIMIT = 10.0                # uA, the current row, the whole column
OFFSET_BUDGET = 3.0                 # LSB, loop mean + 3 sigma, 1 LSB of the row kept for layout

# the loop model's figures against the rows
LOOP_ROWS = (
    ("gain_error_pct",        "column:spec:gain",          -3.0,  3.0),
    ("worst_inl_lsb",         "column:spec:inl",           None,  2.0),
    ("worst_dnl_lsb",         "column:spec:dnl",           -0.9,  None),
    ("worst_missing_codes",   "column:spec:missing_codes", None,  0),
    ("offset_3sigma_lsb",     "column:spec:offset",        None,  4.0),
    ("offset_3sigma_lsb",     "budget:loop_offset",        None,  OFFSET_BUDGET),
    ("gain_spread_pct",       "column:spec:gain_spread",   None,  SPREAD_LIMIT),
    ("spare_decisions",       "headroom:top_of_a_half",    1,     None),
)


def loop_record(found):
    return {
        "gain_error_pct":      round(float(found.gain_error), 3),
        "inl_lsb":             round(found.inl, 3),
        "dnl_lsb":             round(found.dnl, 3),
        "missing_codes":       found.missing,
        "offset_lsb":          round(found.offset, 3),
        "code_at_0v":          found.lowest,
        "code_at_full_scale":  found.highest,
        "gain_spread_pct":     round(found.gain_spread, 4),
        "offset_mean_lsb":     round(found.offset_mean, 3),
        "offset_sigma_lsb":    round(found.offset_sigma, 3),
        "offset_3sigma_lsb":   round(abs(found.offset_mean) + 3 * found.offset_sigma, 3),
        "worst_inl_lsb":       round(found.worst_inl, 3),
        "worst_dnl_lsb":       round(found.worst_dnl, 3),
        "worst_missing_codes": found.worst_missing,
        "spare_decisions":     found.spare,
        "offset_parts_lsb":    {part: {"mean": round(mean, 3), "sigma": round(sigma, 3),
                                       "mean_3sigma": round(abs(mean) + 3 * sigma, 3)}
                                for part, (mean, sigma) in found.offset_parts.items()},
    }


def misses(record):
    """(row, corner, figure, value, limit) of every prediction past its limit."""
    found = []
    if record.get("gain_sigma_pct", 0) > SPREAD_LIMIT:
        found.append(("column:spec:gain_spread", "all", "gain_sigma_pct", record["gain_sigma_pct"],
                      (None, SPREAD_LIMIT)))
    for rows, part in ((ROWS, record["corners"]), (LOOP_ROWS, record.get("loop", {}))):
        for corner, figures in part.items():
            for figure, row, low, high in rows:
                value = figures[figure]
                if (low is not None and value < low) or (high is not None and value > high):
                    found.append((row, corner, figure, value, (low, high)))

    # settling rules of the switches, but for the narrowest ones, which miss by design
    for row in record.get("switches", {}).get("limits", []):
        if row["met"] is not True and row["switch"] not in switches.NARROWEST:
            found.append(("budget:switch_settling", row["corner"], f"{row['switch']} {row['figure']}", row["value"],
                          (None, row["limit"])))

    # the whole column's supply in its transient at each corner
    for corner, transient in record.get("transient", {}).items():
        supply = transient["supply_ua"]
        if supply > CURRENT_LIMIT:
            found.append(("column:spec:current", corner, "transient supply_ua", supply, (None, CURRENT_LIMIT)))
    return found


def record(result):
    spec = result.spec
    return {
        "spec": {"bits": spec.bits, "fs": spec.fs, "fclk": spec.fclk, "mode": spec.mode, "pdk": spec.pdk,
                 "gain": round(spec.gain, 3), "gate_window_v": [round(value, 4) for value in spec.gate_window]},
        "sizes": sizes(result),
        "corners": {name: corner_record(corner) for name, corner in result.corners.items()},
        "loop": {name: loop_record(found) for name, found in result.loop.items()},
        "transient": result.transient,
        "switches": switches.serial(result.switch_record) if result.switch_record else {},
        "screen": {f"m5_{fingers}_switch_{switch[0]:g}_{switch[1]:g}": {name: round(bow, 3)
                                                                       for name, bow in bows.items()}
                   for (fingers, switch), bows in result.screen.items()},
        "sigma_offset_mv": round(result.sigma_offset * 1e3, 3),
        "headroom_counts": round(result.headroom, 2),
        "headroom_of_candidates": {f"m5_{count}": round(value, 2) for count, value in result.margins.items()},
        "pedestal_counts": result.pedestal,
        "gain_sigma_pct": round(result.gain_sigma * 100, 4),
        "fine_leak": {"gate_v": result.fine_leak["gate"], "slope_ff": round(result.fine_leak["slope"] * 1e15, 4),
                      "tables_slope_ff": round(result.corners["tt"].leak_at_gate * 1e15, 4),
                      "difference": round(result.fine_leak["difference"], 4)},
    }


# ---------------------------------------------------------------- sizes


def sizes(result):
    switch_n, switch_p = result.switch
    reference_units = result.units["reference"] // result.units["packet"]
    return {
        "units": dict(result.units),
        "unit_ff": round(float(result.unit) * 1e15, 4),
        "m5": {"device": "pfet_01v8_lvt", "w": design.FINGER_W, "l": design.TRANSFER_L, "fingers": result.fingers},
        "m14": {"device": "pfet_01v8_lvt", "w": design.FINGER_W, "l": design.TRANSFER_L,
                "fingers": reference_units * result.fingers},
        "transfer_switch": {"n_device": design.TRANSFER_N, "p_device": design.TRANSFER_P, "n_w": switch_n,
                            "p_w": switch_p, "l": design.TRANSFER_SWITCH_L},
        "switches": {key: dict(value) for key, value in (result.switches or {}).items()},
        "step_voltage_mv": round(float(result.step_voltage) * 1e3, 4),
        "preload_mv": round(float(result.preload) * 1e3, 4),
        "ladder": {"current_ua": round(result.ladder.current * 1e6, 3),
                   "segments": [{"name": segment.name, "volts": round(float(segment.volts), 6),
                                 "width": float(segment.width), "length": float(segment.length),
                                 "pieces": int(segment.pieces), "parallel": int(segment.parallel)}
                                for segment in result.ladder.segments],
                   "tap_units": {tap.name: tap.units for tap in result.ladder.taps}},
    }


def toml_value(value):
    if isinstance(value, np.generic):
        value = value.item()
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


def sizes_toml(result):
    """The sizes as TOML, tables in the order of the netlist."""
    found = sizes(result)
    lines = ["# Generated by kakapo-sizer column (src/kakapo_sizer/column/report.py); do not edit.", ""]
    for name in ("units", "m5", "m14", "transfer_switch"):
        lines.append(f"[{name}]")
        lines += [f"{key:<10} = {toml_value(value)}" for key, value in found[name].items()]
        lines.append("")
    if found["switches"]:
        lines.append("[switches]")
        lines += [f"{key:<26} = {{ kind = {json.dumps(value['kind'])}, w = {value['w']!r}, l = {value['l']!r}, "
                  f"fingers = {value['fingers']!r} }}" for key, value in found["switches"].items()]
        lines.append("")
    lines += ["[reference]", f"step_voltage_mv = {found['step_voltage_mv']!r}",
              f"preload_mv      = {found['preload_mv']!r}", f"unit_ff         = {found['unit_ff']!r}", ""]
    lines += ["[ladder]", f"current_ua = {found['ladder']['current_ua']!r}", ""]
    for segment in found["ladder"]["segments"]:
        lines.append("[[ladder.segment]]")
        lines += [f"{key:<8} = {toml_value(value)}" for key, value in segment.items()]
        lines.append("")
    lines.append("[ladder.tap_units]")
    lines += [f"{key:<8} = {value!r}" for key, value in found["ladder"]["tap_units"].items()]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- tables


def tables(result):
    """Every measured table as lists, the sizer's input kept beside its output."""
    signal = {name: {key: np.asarray(value).tolist() for key, value in table.items()}
              for name, table in result.tables["signal"].items()}
    reference = {}
    for (name, levels), rows in result.tables["reference"].items():
        reference.setdefault(name, {})[f"{levels[0]:g}_{levels[1]:g}"] = [list(row) for row in rows]
    return {"pattern": list((1,) * packets.SETTLE + packets.PATTERN), "signal": signal, "reference": reference}


# ---------------------------------------------------------------- text


def report(result):
    record_found = record(result)
    reference_fingers = result.units["reference"] // result.units["packet"] * result.fingers
    lines = ["Column transfer paths sized from packet tables", "",
             f"M5, M6     pfet_01v8_lvt {result.fingers} x 1/1 um",
             f"M14        pfet_01v8_lvt {reference_fingers} x 1/1 um",
             f"transfer   {design.TRANSFER_N} {result.switch[0]:g}/{design.TRANSFER_SWITCH_L:g} and "
             f"{design.TRANSFER_P} {result.switch[1]:g}/{design.TRANSFER_SWITCH_L:g} um",
             f"units      C_LEFT {result.units['packet']}, C_RIGHT {result.units['packet']}, "
             f"C_REF {result.units['reference']}, C_BUCK {result.units['bucket']} each",
             f"dVREF      {result.step_voltage * 1e3:.3f} mV", f"preload    {result.preload * 1e3:.3f} mV", "",
             "Headroom at the top of a half, counts (third review, T4)",
             "  " + "  ".join(f"M5 {count} x 1/1 {value:+.2f}" for count, value in result.margins.items()), "",
             "Screen of the candidates with headroom, worst bow over corners in LSB"]
    for (fingers, switch), bows in result.screen.items():
        lines.append(f"  M5 {fingers} x 1/1  switch {switch[0]:g}/{switch[1]:g}  "
                     + "  ".join(f"{name} {bow:5.2f}" for name, bow in bows.items()))
    lines += ["", f"{'corner':<9}{'gain %':>9}{'bow LSB':>9}{'top V':>7}{'leak':>10}{'span V':>15}"
                  f"{'I uA':>8}{'ladder %':>10}{'VREF1 V':>9}{'VCM V':>8}"]
    for name, corner in result.corners.items():
        lines.append(f"{name:<9}{corner.gain_error:>+9.2f}{corner.bow:>9.2f}{corner.top:>7.2f}{corner.leak:>10.2e}"
                     f"{corner.bucket_span[0]:>8.3f}-{corner.bucket_span[1]:.3f}{corner.current * 1e6:>8.2f}"
                     f"{corner.ladder_error:>+10.3f}{corner.vref1:>9.4f}{corner.vcm:>8.4f}")
    if result.loop:
        lines += ["", f"Loop model, nominal column and {predict.SAMPLES} mismatch samples",
                  f"{'corner':<9}{'gain %':>8}{'INL':>7}{'DNL':>7}{'miss':>5}{'offset':>8}{'spread %':>9}"
                  f"{'off 3s':>8}{'INL max':>8}{'DNL min':>8}{'spare':>6}"]
        for name, found in result.loop.items():
            lines.append(f"{name:<9}{found.gain_error:>+8.2f}{found.inl:>7.2f}{found.dnl:>7.2f}{found.missing:>5d}"
                         f"{found.offset:>+8.2f}{found.gain_spread:>9.3f}"
                         f"{abs(found.offset_mean) + 3 * found.offset_sigma:>8.2f}{found.worst_inl:>8.2f}"
                         f"{found.worst_dnl:>8.2f}{found.spare:>6d}")
    for name, found in result.transient.items():
        lines += ["", f"Whole column transient at {name} against the loop model, {len(found['decisions'])} "
                      f"cycles, half switch after {len(found['decisions']) // 2}",
                  "  decisions  " + " ".join(str(value) for value in found["decisions"]),
                  "  model      " + " ".join(str(value) for value in found["model_decisions"]),
                  "  firings    " + " ".join(str(value) for value in found["firings"]),
                  "  model      " + " ".join(str(value) for value in found["model_firings"]),
                  f"  count difference {found['count_difference']:+d}, in the halves "
                  f"{found['half_differences'][0]:+d} and {found['half_differences'][1]:+d}, firing difference "
                  f"{found['firing_difference']:+d}, last state difference {found['state_difference']:+.3f} K",
                  f"  decisions out of order {found['out_of_order']}"
                  + (f", cycles {' '.join(str(cycle) for cycle in found['out_of_order_cycles'])}"
                     if found["out_of_order"] else ""),
                  f"  supply {found['supply_ua']:.3f} uA, transient analysis {found['cpu_s']:.1f} s CPU, "
                  f"{found['cpu_per_cycle_s']:.2f} s a cycle"]
    if result.switch_record:
        lines += ["", "Switches, sized for settling at ss_hot"] + \
            [f"  {line}" for line in switches.table(result.switch_record).splitlines()]
    lines += ["", "Equations"] + [f"  {line}" for line in result.equations]
    for name, corner in result.corners.items():
        lines += ["", f"Equations at {name}"] + [f"  {line}" for line in corner.equations]
    found = misses(record_found)
    lines += ["", "Predictions past a limit"]
    lines += [f"  {row} {corner} {figure} = {value}" for row, corner, figure, value, _ in found] or ["  none"]
    return "\n".join(lines) + "\n"
