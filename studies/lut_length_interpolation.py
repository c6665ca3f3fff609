# =============================================================================
# lut_length_interpolation.py  length interpolation against the kit's bins
# =============================================================================

import sys

import numpy as np

from kakapo_sizer.lut.build import open_table


# ---------------------------------------------------------------- study
# Predict one grid length from its two neighbours, as a lookup between grid
# points would, and compare with the stored curve.

DEVICE  = "pfet_01v8_lvt"
CORNER  = "tt"
VDS     = 0.9
GATES   = (0.3, 1.2)
FOLDER  = sys.argv[1] if len(sys.argv) > 1 else "../lut"


def main():
    table = open_table(FOLDER, "sky130A", DEVICE, CORNER)
    shown = (table.vgs >= GATES[0]) & (table.vgs <= GATES[1])
    drain = int(np.flatnonzero(np.isclose(table.vds, VDS))[0])
    print(f"{DEVICE} {CORNER}, VDS = {VDS} V, VSB = 0, VGS {GATES[0]} to {GATES[1]} V")
    print(f"{'left um':>8}{'right um':>9}{'target um':>10}{'worst ID error':>16}")
    for middle in range(1, len(table.lengths) - 1):
        left, right = middle - 1, middle + 1
        fraction = (table.lengths[middle] - table.lengths[left]) / (table.lengths[right] - table.lengths[left])
        logarithm = np.log(table.values["id_w"][:, drain, 0, :])
        guess = (1 - fraction) * logarithm[left] + fraction * logarithm[right]
        error = np.exp(guess - logarithm[middle]) - 1
        worst = error[shown][np.argmax(np.abs(error[shown]))]
        print(f"{table.lengths[left]:>8g}{table.lengths[right]:>9g}{table.lengths[middle]:>10g}{worst * 100:>15.1f}%")


main()
