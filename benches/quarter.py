"""Quarter-scale DC input on the whole modulator at one corner, then the model at the same point."""

import os
import sys
from pathlib import Path

import numpy as np

from common import (A1, VREF, clocks_after_valid, command_deck, cpu_per_clock, load, read_clocks, report,
                    report_all, run_dir, run_ngspice)
import mean

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise  # noqa: E402
import run as model_run  # noqa: E402

SEED = 1


def replay_pairs(data):
    """Each window clock's int1 state, step and decision, and the state that followed, from the transistor run."""
    falls, _ = clocks_after_valid(data, mean.SETTLE + mean.WINDOW)
    bits, v1 = read_clocks(data, falls)
    window = slice(mean.SETTLE, mean.SETTLE + mean.WINDOW)
    decisions = 2.0 * bits[window] - 1.0
    steps = mean.VIN - decisions * VREF
    return v1[window], steps, decisions, v1[mean.SETTLE + 1:mean.SETTLE + mean.WINDOW + 1]


def v1_rms_uv(predicted, measured):
    predicted, measured = np.asarray(predicted, dtype=float), np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise ValueError("the model's and the transistors' int1 states do not pair up")
    return 1e6 * float(np.sqrt(np.mean((predicted - measured) ** 2)))


def transistors(folder):
    """The whole modulator's run and its figures, as the mean bench gives them."""
    log = run_ngspice(command_deck("mean.sp"), "quarter")
    data = load("modulator.txt", mean.COLUMNS, folder)
    figures = mean.measure(data)
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(300e-6, log), 3)
    return data, figures


def main():
    folder = run_dir()
    data, figures = transistors(folder)

    # MODEL AT THE SAME POINT
    # A quarter-scale input makes only two steps, so the characterisation runs those alone, from the
    # states that an ideal loop visits, without the OTA noise run: noise averages out of the mean.
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    params, fit, _ = characterise.characterise(characterise.quarter_schedule(), model_folder,
                                               float(os.environ["SIGNOFF_TEMP"]), with_noise=False, full=False)
    report("model_static_residual_uv", fit["static_residual_uv"])
    report("model_dynamic_residual_uv", fit["dynamic_residual_uv"])
    report("model_characterise_cpu_s", fit["transient_cpu_s"])
    path = model_folder / "params.txt"
    model_run.write_params(params, path)

    model_mean = model_run.dc_mean(path, mean.VIN, model_folder / "mean", SEED,
                                   settle=mean.SETTLE, window=mean.WINDOW)
    difference = 100.0 * (model_mean - figures["corrected_mean"])
    report("model_corrected_mean", model_mean)
    report("difference_signed_pct", difference)
    report("difference_pct", abs(difference))

    # int1's step through the model, clock by clock, against the transistors' next state
    start, steps, decisions, following = replay_pairs(data)
    predicted = model_run.replay(path, list(zip(start, steps, decisions)), model_folder / "replay")
    report("model_v1_rms_uv", v1_rms_uv(predicted, following))
    report("ideal_v1_rms_uv", v1_rms_uv(start + A1 * steps, following))


if __name__ == "__main__":
    main()
