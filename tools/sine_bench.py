#!/usr/bin/env python3
"""The modulator converting a -6 dBFS sine on transistors, and its noise shape against the loop model's."""

import multiprocessing
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402
import noise_fit  # noqa: E402
import post_sine  # noqa: E402

DECK = ROOT / "benches" / "modulator_sine.sp"
SAMPLE_RATE = 64e6
MODEL_PHASES = 32
MODEL_NICE = 15


def model_side(corner, queue):
    """Block runs, the family grid and the model's records, on one core at low priority.

    The transistor record keeps its own core; this side finishes long before it.
    """
    try:
        os.nice(MODEL_NICE)
        params, sources = blocks.measure_parameters(corner, noise=False, jobs=1)
        blocks.save_params(corner, params, sources, "python3 tools/sine_bench.py")
        family = noise_fit.Family(workers=1)
        shares = noise_fit.shares_over_phases(params, MODEL_PHASES, workers=1)
        queue.put(("ok", params, family, shares))
    except Exception as error:  # reported by the parent, which exits non-zero
        queue.put(("error", f"{type(error).__name__}: {error}", None, None))


def main():
    try:
        corner = blocks.Corner.from_environment()
    except blocks.BlockError as error:
        print(f"sine_bench: {error}", file=sys.stderr)
        return 1

    queue = multiprocessing.Queue()
    model = multiprocessing.Process(target=model_side, args=(corner, queue))
    model.start()

    status = 0
    try:
        log = deck.run(DECK, corner, "sine")
        (power_mw,) = blocks.need(deck.figures(log), ("power_mw",), "sine")
        bits = post_sine.read_record(corner.folder / "sine", corner.vdd)
        np.savetxt(corner.folder / "bitstream.txt", bits, fmt="%d")
        sndr, tone = measure.sndr_db(bits, SAMPLE_RATE)
    except (deck.DeckError, measure.MeasureError) as error:
        print(f"sine_bench: {error}", file=sys.stderr)
        status = 1

    outcome = queue.get()
    model.join()
    if outcome[0] != "ok":
        print(f"sine_bench: model side: {outcome[1]}", file=sys.stderr)
        return 1
    if status:
        return status

    _, params, family, shares = outcome
    try:
        fit = noise_fit.compare(family, bits, shares)
    except noise_fit.FitError as error:
        print(f"sine_bench: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"tone_khz = {tone / 1e3:.3f}")
    print(f"ones_share = {np.mean(bits > 0):.4f}")
    print(f"power_mw = {power_mw:.6g}")
    for name, value in fit.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
