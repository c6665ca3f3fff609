# =============================================================================
# plots.py  gm/ID design charts of one table
# =============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt                     # noqa: E402
import numpy as np                                  # noqa: E402


# ---------------------------------------------------------------- charts

LENGTHS = (0.15, 0.35, 0.5, 1.0, 4.0)               # um, those in the table
VDS = 0.9
VSB = 0.0


def chart(table, path):
    """gm/ID against current density, gm/gds and fT against gm/ID, for a few lengths."""
    figure, axes = plt.subplots(1, 3, figsize=(13, 4.2))
    header = table.header
    figure.suptitle(f"{header['device']}  {header['corner']}  {header['temperature']:g} C  "
                    f"VDS = {VDS} V  VSB = {VSB} V  W = {header['width_um']:g} um a finger")
    for length in [length for length in LENGTHS if np.any(np.isclose(table.lengths, length))]:
        density = table.curve("id_w", length, VDS, VSB)
        gm_id = table.curve("gm_id", length, VDS, VSB)
        gm_gds = table.curve("gm_gds", length, VDS, VSB)
        ft = table.curve("ft", length, VDS, VSB)
        # above 1 nA/um, where the leakage floor ends
        shown = density > 1e-9
        label = f"L = {length:g} um"
        axes[0].semilogx(density[shown] * 1e6, gm_id[shown], label=label)
        axes[1].plot(gm_id[shown], gm_gds[shown], label=label)
        axes[2].semilogy(gm_id[shown], ft[shown], label=label)
    axes[0].set_xlabel("ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("gm/gds")
    axes[2].set_xlabel("gm/ID (1/V)")
    axes[2].set_ylabel("fT (Hz)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
