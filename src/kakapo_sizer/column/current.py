# =============================================================================
# current.py  column current part by part against its transient
# =============================================================================

import json
import math
from pathlib import Path

from ..errors import KakapoError
from .predict import SINK_CORNERS
from .report import CURRENT_LIMIT


# ---------------------------------------------------------------- conditions

CORNERS       = ("tt", "ss_hot", "ff_cold")
AGREEMENT     = 0.15                # sum of the parts against the transient, judged and listed
GROSS         = 2.0                 # sum or transient a factor off, which ends the command

# architecture section 4.4, binding at ss_hot, in uA; the logic's line is
# set from the 225 fC a cycle that the switch gates and kick capacitors take
BUDGET_CORNER = "ss_hot"
BUDGET = {
    "packets":                3.2,
    "references":             0.8,
    "main comparator":        2.2,
    "common-mode comparator": 0.65,
    "sinks":                  0.95,
    "logic and switch drive": 2.5,
}
LAYOUT = 1.0                        # uA, kept for the wiring that layout adds


# ---------------------------------------------------------------- records


def read(path, what, how):
    """A JSON record; a missing or garbled file is refused with the step that writes it."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise KakapoError(f"cannot read the {what} {path}: {error.strerror}; {how}") from None
    except ValueError as error:
        raise KakapoError(f"the {what} {path} is not JSON: {error}") from None


def figure(record, keys, what, path):
    """record[keys[0]][keys[1]]... as a finite positive number."""
    value = record
    try:
        for key in keys:
            value = value[key]
        if isinstance(value, bool):
            raise TypeError
        value = float(value)
    except (KeyError, TypeError, ValueError, IndexError):
        raise KakapoError(f"the {what} {path} gives no {'.'.join(keys)}") from None
    if not math.isfinite(value) or value <= 0:
        raise KakapoError(f"the {what} {path} gives {'.'.join(keys)} = {value!r}, not a positive number")
    return value


# ---------------------------------------------------------------- parts


def parts(paths, corners=CORNERS):
    """{corner: {part: uA}} of every consumer from its own record, the transient and the loads.

    paths maps column, main, common, sinks, logic and reference to their records.
    The transient ran with the column's own ladder, so each corner's figure
    takes the ladder out and the reference cell's share a column in.
    """
    column = read(paths["column"], "column's predictions", "run kakapo-sizer column first")
    main = read(paths["main"], "main comparator's predictions",
                "size it first with kakapo-sizer comparator --name comparator_main")
    common = read(paths["common"], "common-mode comparator's check",
                  "run kakapo-sizer comparator --name comparator_cm --common-mode")
    sinks = read(paths["sinks"], "sinks' record", "characterise them first with kakapo-sizer sinks")
    logic = read(paths["logic"], "logic's record", "check it first with kakapo-sizer logic")
    cell = read(paths["reference"], "reference cell's record", "size it first with kakapo-sizer reference")

    # one decision a cycle of four master periods
    rate = figure(column, ("spec", "fclk"), "column's predictions", paths["column"]) / 4
    ladder = figure(column, ("sizes", "ladder", "current_ua"), "column's predictions", paths["column"])
    found, transients, loads, measured = {}, {}, {}, {}
    for name in corners:
        share = figure(cell, ("corners", name, "share_ua"), "reference cell's record", paths["reference"])
        found[name] = {
            "packets":                figure(column, ("corners", name, "packet_current_ua"),
                                             "column's predictions", paths["column"]),
            "references":             share,
            "main comparator":        figure(main, ("corners", name, "charge_fc"), "main comparator's predictions",
                                             paths["main"]) * 1e-15 * rate * 1e6,
            "common-mode comparator": figure(common, ("corners", name, "current_ua"),
                                             "common-mode comparator's check", paths["common"]),
            "sinks":                  figure(sinks, ("corners", SINK_CORNERS[name], "current_ua"), "sinks' record",
                                             paths["sinks"]),
            "logic and switch drive": figure(logic, ("corners", name, "current_ua"), "logic's record",
                                             paths["logic"]),
        }
        measured[name] = figure(column, ("transient", name, "supply_ua"), "column's predictions", paths["column"])
        if ladder >= measured[name]:
            raise KakapoError(f"the column's transient at {name} draws {measured[name]:g} uA, no more than its "
                              f"{ladder:g} uA ladder")
        transients[name] = measured[name] - ladder + share
        loads[name] = figure(logic, ("corners", name, "raw_ff"), "logic's record", paths["logic"])
    cload = figure(main, ("spec", "cload_ff"), "main comparator's predictions", paths["main"])
    return found, transients, loads, cload, measured


# ---------------------------------------------------------------- checks


def record(found, transients, loads, cload, measured=None):
    """Parts, sums and their agreement with the transient, the budget and the current row."""
    measured = measured or transients
    result = {"corners": {}, "agreement": [], "budget": [], "current": []}
    for name, corner in found.items():
        total = sum(corner.values())
        ratio = total / transients[name]
        result["corners"][name] = {"parts_ua": {part: round(value, 4) for part, value in corner.items()},
                                   "sum_ua": round(total, 4), "transient_ua": round(transients[name], 4),
                                   "measured_ua": round(measured[name], 4),
                                   "sum_over_transient": round(ratio, 4), "raw_ff": round(loads[name], 3)}
        result["agreement"].append({"corner": name, "value": round(ratio - 1, 4), "limit": AGREEMENT,
                                    "met": abs(ratio - 1) <= AGREEMENT})
        result["current"].append({"corner": name, "value": round(transients[name], 4), "limit": CURRENT_LIMIT,
                                  "met": transients[name] <= CURRENT_LIMIT})

    # the budget binds where the packets and sinks draw most
    if BUDGET_CORNER in found:
        for part, limit in BUDGET.items():
            value = found[BUDGET_CORNER][part]
            result["budget"].append({"part": part, "corner": BUDGET_CORNER, "value": round(value, 4),
                                     "limit": limit, "met": value <= limit})

    # the comparator must have been sized for the load that the logic puts on it
    heaviest = max(loads, key=loads.get)
    result["load"] = {"corner": heaviest, "raw_ff": round(loads[heaviest], 3), "cload_ff": round(cload, 3),
                      "met": loads[heaviest] <= cload}
    return result


def refusals(result):
    """What ends the command: a sum a factor off its transient, or a comparator sized for a lighter load."""
    found = [f"the parts at {row['corner']} sum to {row['value'] + 1:.3f} times the transient, a factor of "
             f"{GROSS:g} or more off" for row in result["agreement"]
             if not 1 / GROSS < row["value"] + 1 < GROSS]
    load = result["load"]
    if not load["met"]:
        found.append(f"the logic's raw input of {load['raw_ff']:g} fF at {load['corner']} exceeds the "
                     f"{load['cload_ff']:g} fF that the main comparator was sized for")
    return found


def misses(result):
    """(row, corner, figure, value, limit) of the current row, the agreement and the budget lines past their limits."""
    found = [("column:spec:current", row["corner"], "transient supply_ua", row["value"], row["limit"])
             for row in result["current"] if not row["met"]]
    found += [("kakapo:miss:column_current_parts", row["corner"], "sum over transient less 1", row["value"],
               row["limit"]) for row in result["agreement"] if not row["met"]]
    found += [("budget:current", row["corner"], row["part"], row["value"], row["limit"])
              for row in result["budget"] if not row["met"]]
    return found


# ---------------------------------------------------------------- text


def table(result):
    names = list(result["corners"])
    first = result["corners"][names[0]]["parts_ua"]
    lines = [f"{'consumer, uA':28s}" + "".join(f"{name:>10s}" for name in names) + f"{'budget':>10s}"]
    for part in first:
        budget = f"{BUDGET[part]:>10g}" if part in BUDGET else ""
        lines.append(f"{part:28s}" + "".join(f"{result['corners'][name]['parts_ua'][part]:>10.3f}"
                                             for name in names) + budget)
    for key, label in (("sum_ua", "sum of the parts"), ("measured_ua", "transient, own ladder"),
                       ("transient_ua", "transient, cell's share"),
                       ("sum_over_transient", "sum over transient"), ("raw_ff", "raw input, fF")):
        lines.append(f"{label:28s}" + "".join(f"{result['corners'][name][key]:>10.3f}" for name in names))
    load = result["load"]
    lines += ["", f"main comparator sized for {load['cload_ff']:g} fF, raw input at most {load['raw_ff']:g} fF "
                  f"({load['corner']})"]
    past = misses(result)
    lines += ["", "Past a limit"] + ([f"  {row} {corner} {name} = {value:g} against {limit:g}"
                                      for row, corner, name, value, limit in past] or ["  none"])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- command


def main(paths, scratch):
    """Read every record, write current.json and current.txt; a refusal writes nothing."""
    result = record(*parts(paths))
    text = table(result)
    refused = refusals(result)
    if refused:
        raise KakapoError(text + "the current check failed: " + "; ".join(refused))
    (Path(scratch) / "current.json").write_text(json.dumps(result, indent=1) + "\n")
    (Path(scratch) / "current.txt").write_text(text)
    return text
