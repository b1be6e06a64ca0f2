# ---------------------------------------------------------------------------
# histograms.py
# Integrator output histograms from whole-circuit runs
# ---------------------------------------------------------------------------
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

GAIN_ROW_RANGE = 0.4
MODES = {"fast": "fast mode, 3.2 MHz", "low_power": "low-power mode, 0.8 MHz"}


def load(folder, mode):
    """v1 and v2 of both input signs, one sample per clock."""
    columns = [np.loadtxt(folder / f"{mode}_{sign}.swing.csv", delimiter=",", skiprows=1, ndmin=2)
               for sign in ("pos", "neg")]
    both = np.vstack(columns)
    return both[:, 0], both[:, 1]


def main(folder, output):
    folder = pathlib.Path(folder)
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), sharex=True)
    bins = np.linspace(-0.5, 0.5, 51)
    for row, mode in enumerate(MODES):
        v1, v2 = load(folder, mode)
        for column, (name, values) in enumerate((("v1", v1), ("v2", v2))):
            axis = axes[row, column]
            axis.hist(values, bins=bins, color="tab:blue" if column == 0 else "tab:green")
            axis.axvspan(-0.5, -GAIN_ROW_RANGE, color="0.85")
            axis.axvspan(GAIN_ROW_RANGE, 0.5, color="0.85")
            axis.set_title(f"{name}, {MODES[mode]}", fontsize=9)
            axis.set_ylabel("clocks")
    for axis in axes[1]:
        axis.set_xlabel("differential output (V)")
    figure.suptitle("Integrator outputs, schematic, tt, inputs +0.5 V and -0.5 V, 128 clocks each after 32\n"
                    "shaded: outside the +-0.4 V range of the OTA gain rows", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: histograms.py RUN_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
