# ---------------------------------------------------------------------------
# model_plots.py
# Datasheet plots from a model bench record
# ---------------------------------------------------------------------------
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from agrelta import model, spectrum  # noqa: E402

MODES = {"fast": ("fast mode, 3.2 MHz", 3.2e6), "low_power": ("low-power mode, 0.8 MHz", 0.8e6)}


def spectrum_plot(record, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, (mode, (title, clock)) in zip(axes, MODES.items()):
        loop = model.loop_from_record(record[mode]["nominal"])
        sndr, _, codes = model.tone_sndr(loop)
        power = spectrum.power_spectrum(model.code_levels(codes[:, 0]))
        frequency = np.arange(power.size) * clock / spectrum.POINTS
        level = 10 * np.log10(np.maximum(power, 1e-30) / (model.FULL_SCALE ** 2 / 2))
        axis.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
        axis.axvline(clock / (2 * model.OSR), color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(f"{title}, SNDR {sndr[0]:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-160, 5)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("power per bin (dBFS)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def level_plot(record, output):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for mode, (title, _) in MODES.items():
        axis.plot(record[mode]["sweep_dbfs"], record[mode]["sweep_sndr_db"], marker="o", markersize=3, label=title)
    axis.axhline(74, color="tab:red", linewidth=0.8, linestyle="--", label="specification, 74 dB")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def histogram_plot(record, output):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), sharex=True)
    bins = np.linspace(-0.5, 0.5, 101)
    for row, (mode, (title, _)) in enumerate(MODES.items()):
        loop = model.loop_from_record(record[mode]["nominal"])
        amplitude = model.FULL_SCALE * 10 ** (-3 / 20)
        inputs = spectrum.tone(amplitude, length=spectrum.POINTS + model.WARM_UP, start=-model.WARM_UP)
        _, states = model.run(loop, inputs)
        for column, name in enumerate(("v1", "v2")):
            values = states[model.WARM_UP:, column, 0]
            axis = axes[row, column]
            axis.hist(values, bins=bins, color="tab:blue")
            for edge in (-0.4, 0.4):
                axis.axvline(edge, color="tab:red", linewidth=0.8, linestyle="--")
            axis.set_title(f"{name}, {title}, peak {np.max(np.abs(values)):.3f} V", fontsize=9)
            axis.set_yticks([])
    for axis in axes[1]:
        axis.set_xlabel("differential output at the sampling edge (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(folder, output_folder):
    record = json.loads((pathlib.Path(folder) / "model.json").read_text())
    output_folder = pathlib.Path(output_folder)
    spectrum_plot(record, output_folder / "model_spectrum.png")
    level_plot(record, output_folder / "model_sndr_level.png")
    histogram_plot(record, output_folder / "model_histograms.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_plots.py MODEL_RUN_FOLDER OUTPUT_FOLDER")
    sys.exit(main(sys.argv[1], sys.argv[2]))
