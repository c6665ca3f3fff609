# =============================================================================
# column_paths.py  source reset of M14 and transfer switch bow
# =============================================================================

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kakapo_sizer import kit as kits
from kakapo_sizer import spice
from kakapo_sizer.column import design, packets, sizer
from kakapo_sizer.column.spec import ColumnSpec


# ---------------------------------------------------------------- conditions
# The sized paths of doc/column.rst at tt, with ideal taps and 6 pF buckets.

FINGERS  = 12
SWITCH   = (3.0, 3.0)
UNITS    = {"packet": 2, "reference": 4, "bucket": 241}
FOLDER   = Path(sys.argv[1] if len(sys.argv) > 1 else "column_paths")
IDEAL    = ("Sideal store source transfer vss ideal_switch\n"
            ".model ideal_switch sw vt=0.9 vh=0 ron=1000 roff=1e15")


def paths(kit, spec):
    unit = design.mim_unit(kit)
    ladder = design.ladder(kit, design.step_voltage(spec), 0.9e-3, unit)
    return design.netlist(design.Sizes(FINGERS, 2 * FINGERS, UNITS, ladder, SWITCH))


# ---------------------------------------------------------------- variants


def reference_variants(text):
    """The source of M14 tied to its gate in the load phases, sent to vss instead, or left floating."""
    return {"gate": text,
            "vss": re.sub(r"^(XMSOURCE\S*\s+source\s+precharge\s+)gate", r"\1vss", text, flags=re.M),
            "none": re.sub(r"^XMSOURCE.*$", "", text, flags=re.M)}


def signal_variants(text):
    """The sized transfer gate, and an ideal 1 kOhm switch in its place."""
    ideal = re.sub(r"^XMTRN .*$", IDEAL, text, count=1, flags=re.M)
    return {"transfer gate": text, "ideal switch": re.sub(r"^XMTRP .*$", "", ideal, count=1, flags=re.M)}


def reference_run(kit, spec, name, text):
    step = design.step_voltage(spec)
    deck = packets.reference_deck(kit, "tt", 27.0, text, design.VREF1, design.VREF1 - step, design.VCM, 0.25)
    log = spice.run(deck, FOLDER / f"reference_{name}", "reference",
                    files={".spiceinit": packets.SPICEINIT, "paths.spice": text})
    return packets.cycles(log, packets.SETTLE + len(packets.PATTERN))


def signal_run(kit, spec, name, text):
    table = packets.signal_table(kit, "tt", 27.0, text, FOLDER / f"signal_{name.replace(' ', '_')}",
                                 gates=spec.gates, buckets=(0.25,))
    slope, bow = sizer.chord(table["gates"], table["charge"][0], *spec.gate_window)
    return abs(slope), bow / (abs(slope) / spec.gain)


# ---------------------------------------------------------------- study


def main():
    kit = kits.resolve("sky130A")
    spec = ColumnSpec().checked()
    text = paths(kit, spec)
    with ThreadPoolExecutor(max_workers=2) as pool:
        references = {name: pool.submit(reference_run, kit, spec, name, variant)
                      for name, variant in reference_variants(text).items()}
        signals = {name: pool.submit(signal_run, kit, spec, name, variant)
                   for name, variant in signal_variants(text).items()}

        print(f"K of each decision of 1 at tt, fC, M14 {2 * FINGERS} x 1/1 um on {UNITS['reference']} units")
        print(f"{'source of M14':<14}" + "".join(f"{index:>8}" for index in range(len(packets.PATTERN))))
        print(f"{'decision':<14}" + "".join(f"{value:>8}" for value in packets.PATTERN))
        for name, future in references.items():
            rows = future.result()[packets.SETTLE:]
            cells = "".join(f"{(row[3] - row[2]) * 1e15:8.2f}" if row[1] else f"{'':>8}" for row in rows)
            steps = np.array([row[3] - row[2] for row in rows if row[1]])
            print(f"{name:<14}{cells}   range {np.ptp(steps) / np.mean(steps) * 100:.2f} %")

        print()
        print(f"bow of a signal packet at tt over {spec.gate_window[0]:.2f} to {spec.gate_window[1]:.2f} V, "
              f"M5 {FINGERS} x 1/1 um")
        for name, future in signals.items():
            slope, bow = future.result()
            print(f"{name:<14} slope {slope * 1e15:7.2f} fF   bow {bow:5.2f} LSB")


if __name__ == "__main__":
    main()
