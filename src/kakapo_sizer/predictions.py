# =============================================================================
# predictions.py  sizer predictions against the sign-off measurements
# =============================================================================

import csv
import fnmatch
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .errors import KakapoError


# ---------------------------------------------------------------- conditions

LIMIT = 0.30
PREFIX = "kakapo:prediction:"

# the delay bench strobes at 50 MHz and prints its supply current over one period
DELAY_PERIOD = 20e-9

CORNERS = ("tt", "ss_hot", "ff_cold")


@dataclass
class Item:
    name: str                  # as a pending row names it, FIGURE/CORNER
    unit: str
    predicted: float
    measured: float

    @property
    def ratio(self):
        return self.predicted / self.measured

    @property
    def holds(self):
        return abs(self.ratio - 1) <= LIMIT


# ---------------------------------------------------------------- inputs


def read_json(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KakapoError(f"no {what} {path}") from None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KakapoError(f"the {what} {path} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise KakapoError(f"the {what} {path} is garbled: it is not a table")
    return data


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KakapoError(f"{where} is {value!r}, not a positive number")
    return float(value)


def measured_rows(report_path):
    """{(row, where): value} from signoff's values.csv beside a report whose spec check ran."""
    report = read_json(report_path, "sign-off report")
    status = report.get("checks", {}).get("spec", {}).get("status") if isinstance(report.get("checks"), dict) else None
    if status not in ("pass", "fail"):
        raise KakapoError(f"the sign-off report {report_path} has no spec check that ran (status {status!r})")
    return read_values(Path(report_path).parent / "spec" / "values.csv")


def read_values(values):
    """{(row, corner): value} of signoff's spec/values.csv, where names the corner first."""
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise KakapoError(f"no {values}: run signoff on the cell first") from None
    found = {}
    for row in rows:
        try:
            key, value = (row["row"], row["where"].split(",")[0].strip()), float(row["value"])
        except (KeyError, AttributeError, TypeError, ValueError):
            raise KakapoError(f"{values} holds a row that is not row, where and a number, so it gives no number: "
                              f"{row}") from None
        if not math.isfinite(value):
            raise KakapoError(f"{values} gives {key} no finite value")
        if key in found and found[key] != value:
            raise KakapoError(f"{values} gives {key} twice")
        found[key] = value
    return found


def delay_charge(report_path, corner):
    """Charge a decision from the delay bench's supply current at one corner, in fC."""
    log = Path(report_path).parent / "spec" / "comparator_delay" / corner / "run.log"
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise KakapoError(f"the delay bench left no {log}") from None
    current = spice.figures(text, ["current_ua"])["current_ua"]
    return number(current, f"the delay bench's current at {corner}") * DELAY_PERIOD * 1e9


# ---------------------------------------------------------------- comparison


def items(predictions_path, report_path):
    predictions = read_json(predictions_path, "predictions")
    measured = measured_rows(report_path)
    corners = predictions.get("corners")
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        raise KakapoError(f"the predictions {predictions_path} do not hold the corners {', '.join(CORNERS)}")

    def measure(row, where):
        if (row, where) not in measured:
            raise KakapoError(f"signoff's values hold no {row} at {where}")
        return number(measured[row, where], f"the measured {row} at {where}")

    found = [Item("offset_sigma/tt", "mV", number(predictions.get("offset_mv"), "the predicted offset"),
                  measure("offset_sigma", "tt"))]
    for corner in CORNERS:
        entry = corners[corner]
        if not isinstance(entry, dict):
            raise KakapoError(f"the predictions at {corner} are not a table")
        found += [
            Item(f"decision_time/{corner}", "ns", number(entry.get("t_decide_ns"), f"t_decide_ns at {corner}"),
                 measure("decision_time", corner)),
            Item(f"input_noise/{corner}", "uV", number(entry.get("noise_uv"), f"noise_uv at {corner}"),
                 measure("input_noise", corner)),
            Item(f"charge/{corner}", "fC", number(entry.get("charge_fc"), f"charge_fc at {corner}"),
                 delay_charge(report_path, corner)),
        ]
    return found


def pending_rows(path):
    """The kakapo:prediction: rows of the pending list, as item patterns."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KakapoError(f"no pending list {path}") from None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(PREFIX):
            rows.append(words[0][len(PREFIX):])
    return rows


def judge(found, rows):
    """Failures: a miss that no row lists, and a row under which nothing misses."""
    failures = []
    for item in found:
        if not item.holds and not any(fnmatch.fnmatchcase(item.name, row) for row in rows):
            failures.append(f"{item.name} misses by {(item.ratio - 1) * 100:+.1f} % and stands on no "
                            f"{PREFIX} row of the pending list")
    for row in rows:
        if not any(fnmatch.fnmatchcase(item.name, row) and not item.holds for item in found):
            failures.append(f"nothing misses under the pending row {PREFIX}{row}; remove the row")
    return failures


def table(found):
    lines = [f"  {'prediction':<22}{'predicted':>11}{'ngspice':>11}{'unit':>6}{'ratio':>8}  status"]
    for item in found:
        lines.append(f"  {item.name:<22}{item.predicted:>11.4g}{item.measured:>11.4g}{item.unit:>6}"
                     f"{item.ratio:>8.3f}  {'holds' if item.holds else 'misses'}")
    return lines
