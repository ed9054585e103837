#!/usr/bin/env python3
# ==========================================================================
# hold_yield.py  retention yield and the model against hold samples
# ==========================================================================
"""Usage: hold_yield.py MODEL_LOG SAMPLE_DIR...

MODEL_LOG is the output of the model testbench at one condition, and each
SAMPLE_DIR a mismatch run of the hold testbench at the same condition,
holding the post.log of harness/butterfly.py.
"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import blocks                                  # noqa: E402
import nunas_model as model                    # noqa: E402

ARRAYS = (("macro", 256), ("64k", 1 << 16), ("1M", 1 << 20))


def shape(values):
    """Sample skewness and excess kurtosis with their standard errors."""
    values = np.asarray(values, dtype=float)
    n = values.size
    if n < 8:
        raise blocks.BlockError(f"{n} samples are too few to judge a shape")
    centred = values - values.mean()
    m2, m3, m4 = (np.mean(centred ** k) for k in (2, 3, 4))
    skew = m3 / m2 ** 1.5
    kurtosis = m4 / m2 ** 2 - 3
    skew_se = math.sqrt(6 * n * (n - 1) / ((n - 2) * (n + 1) * (n + 3)))
    kurtosis_se = 2 * skew_se * math.sqrt((n * n - 1) / ((n - 3) * (n + 5)))
    return skew, skew_se, kurtosis, kurtosis_se


def main(arguments):
    if len(arguments) < 3:
        raise blocks.BlockError(__doc__.strip())
    figures = blocks.echoed(pathlib.Path(arguments[0]).read_text(),
                            ["hold_mean_mv", "hold_sigma_mv", "hold_lobe_q0_mv",
                             "hold_lobe_q0_sigma_mv", "hold_lobe_q1_mv", "hold_lobe_q1_sigma_mv"])
    samples = {"margin_mv": [], "lobe_q0_mv": [], "lobe_q1_mv": []}
    for folder in arguments[1:]:
        found = blocks.echoed((pathlib.Path(folder) / "post.log").read_text(), list(samples))
        for name in samples:
            samples[name].append(found[name])

    out = {"samples": len(samples["margin_mv"])}
    margin = np.asarray(samples["margin_mv"])
    out.update(sample_mean_mv=margin.mean(), sample_sigma_mv=margin.std(ddof=1),
               model_mean_mv=figures["hold_mean_mv"], model_sigma_mv=figures["hold_sigma_mv"])
    lobes = np.concatenate([np.asarray(samples["lobe_q0_mv"]) - np.mean(samples["lobe_q0_mv"]),
                            np.asarray(samples["lobe_q1_mv"]) - np.mean(samples["lobe_q1_mv"])])
    out.update(sample_lobe_sigma_mv=math.sqrt(np.sum(lobes ** 2) / (lobes.size - 2)),
               model_lobe_sigma_mv=0.5 * (figures["hold_lobe_q0_sigma_mv"]
                                          + figures["hold_lobe_q1_sigma_mv"]))
    for name in ("lobe_q0_mv", "lobe_q1_mv", "margin_mv"):
        skew, skew_se, kurtosis, kurtosis_se = shape(samples[name])
        label = name[:-3]
        out.update({f"{label}_skew": skew, f"{label}_skew_se": skew_se,
                    f"{label}_kurtosis": kurtosis, f"{label}_kurtosis_se": kurtosis_se})

    lobes = [(figures["hold_lobe_q0_mv"], figures["hold_lobe_q0_sigma_mv"]),
             (figures["hold_lobe_q1_mv"], figures["hold_lobe_q1_sigma_mv"])]
    out["lobe_sigmas_to_fail"] = min(mean / sigma for mean, sigma in lobes)
    cell = model.log10_cell_failure(lobes)
    out["log10_cell_failure"] = cell
    for label, bits in ARRAYS:
        out[f"log10_{label}_failure"] = model.log10_array_failure(cell, bits)

    # the same with each lobe's mean and sigma taken from the samples
    measured = [(np.mean(samples[name]), np.std(samples[name], ddof=1))
                for name in ("lobe_q0_mv", "lobe_q1_mv")]
    out["sample_lobe_sigmas_to_fail"] = min(mean / sigma for mean, sigma in measured)
    cell = model.log10_cell_failure(measured)
    out["log10_sample_cell_failure"] = cell
    for label, bits in ARRAYS:
        out[f"log10_sample_{label}_failure"] = model.log10_array_failure(cell, bits)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (blocks.BlockError, model.ModelError, OSError) as error:
        print(f"hold_yield: {error}", file=sys.stderr)
        sys.exit(1)
