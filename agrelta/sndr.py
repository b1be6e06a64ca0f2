# ---------------------------------------------------------------------------
# sndr.py
# Model SNDR of both modes at a corner
# ---------------------------------------------------------------------------
import argparse
import json
import sys
import time

import numpy as np

from agrelta import blocks, deck, model, ngspice, spectrum

SWEEP_DBFS = [-70, -60, -50, -40, -30, -20, -12, -6, -4, -3, -2, -1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="model SNDR at the corner, from its own block runs")
    parser.add_argument("--samples", type=int, default=blocks.SAMPLES)
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    values = deck.corner()

    log, cpu = blocks.characterise(values, samples=options.samples, workers=options.workers)
    print(f"cpu_blocks_s = {cpu:.1f}")
    loops = blocks.loops(values, log, samples=options.samples)

    record = {}
    for mode, found in loops.items():
        started = time.process_time()
        nominal, peaks, codes = model.tone_sndr(found["nominal"])
        comparators, comparator_peaks, _ = model.tone_sndr(found["comparators"])
        ladder, ladder_peaks, _ = model.tone_sndr(found["ladder"])
        worst_index, worst = spectrum.worst(comparators)
        ladder_index, ladder_worst = spectrum.worst(ladder)
        sweep = model.level_sweep(found["nominal"], SWEEP_DBFS)

        print(f"sndr_{mode}_db = {worst:.2f}")
        print(f"sndr_{mode}_ladder_mismatch_db = {ladder_worst:.2f}")
        print(f"sndr_nominal_{mode}_db = {nominal[0]:.2f}")
        print(f"worst_seed_{mode} = {worst_index + 1}")
        print(f"worst_ladder_seed_{mode} = {ladder_index + 1}")
        print(f"v1_peak_{mode}_v = {max(peaks[0, 0], np.max(comparator_peaks[0])):.4f}")
        print(f"v2_peak_{mode}_v = {max(peaks[1, 0], np.max(comparator_peaks[1])):.4f}")
        for name, figure in found["noise"].items():
            print(f"{name.replace('_uv', '')}_{mode}_uv = {figure:.2f}")
        print(f"in_band_noise_{mode}_uv = {found['noise']['input_rms_uv'] / np.sqrt(model.OSR):.2f}")
        print(f"cpu_model_{mode}_s = {time.process_time() - started:.1f}")

        np.savetxt(values["folder"] / f"codes_{mode}.txt", codes[:, 0], fmt="%d")
        record[mode] = {"nominal": model.loop_record(found["nominal"]),
                        "worst": model.loop_record(model.Loop(found["comparators"].thresholds[worst_index:worst_index + 1],
                                                              found["comparators"].dac_levels[worst_index:worst_index + 1],
                                                              found["nominal"].first, found["nominal"].second,
                                                              found["nominal"].input_noise,
                                                              found["nominal"].second_noise)),
                        "sndr_samples_db": comparators.tolist(), "sndr_ladder_samples_db": ladder.tolist(),
                        "sweep_dbfs": SWEEP_DBFS, "sweep_sndr_db": sweep.tolist(),
                        "noise": found["noise"], "summer_gain": found["summer_gain"]}
    (values["folder"] / "model.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.RecordError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
