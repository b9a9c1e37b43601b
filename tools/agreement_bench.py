#!/usr/bin/env python3
"""The loop model against the transistors on the DC mean, one wake-up at each of +0.2 V and -0.2 V."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import deck  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402

DECK = ROOT / "benches" / "model_agreement.sp"
INPUTS_V = (0.2, -0.2)
VOLTS_PER_UNIT = 0.4                    # differential


def wake_mean(folder, vdd):
    """Triangular-weighted mean of the 256 bits after DVALID of a one-wake-up run, and its input."""
    time, clock, data, valid, enable, vin = measure.read_table(Path(folder) / "bits.txt", 5)
    runs = measure.valid_runs(time, clock, data, valid, vdd)
    if len(runs) != 1:
        raise measure.MeasureError(f"DVALID rose {len(runs)} times, one wake-up expected")
    edges, bits = runs[0]
    window = (time >= edges[0]) & (time <= edges[min(len(edges), measure.TRIANGLE_BITS) - 1])
    return measure.triangular_mean(bits), float(np.mean(vin[window]))


def mean_difference_pct(pairs):
    """The larger difference of (transistor, model) means, in percent of full scale.

    A mean m decodes to 0.4 V m against the 0.8 V full scale, so a difference of means counts 50 %
    a unit.
    """
    if not pairs:
        raise measure.MeasureError("no DC case")
    return max(abs(transistor - model) for transistor, model in pairs) * measure.FULL_SCALE_V / 2 \
        / measure.FULL_SCALE_V * 100


def transistor_run(corner, vin):
    name = f"transistors_{'plus' if vin > 0 else 'minus'}"
    deck.run(DECK, corner, name, parameters={"vin_dc": vin})
    return wake_mean(corner.folder / name, corner.vdd)


def main():
    try:
        corner = blocks.Corner.from_environment()
    except blocks.BlockError as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1

    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            transistors = [pool.submit(transistor_run, corner, vin) for vin in INPUTS_V]
            params, sources = pool.submit(blocks.measure_parameters, corner, noise=False, jobs=1).result()
            blocks.save_params(corner, params, sources, "python3 tools/agreement_bench.py")
            models = []
            for vin in INPUTS_V:
                bits = loop_model.wake_bits(params, dc=vin / VOLTS_PER_UNIT, count=measure.TRIANGLE_BITS)
                models.append(measure.triangular_mean(bits))
            measured = [future.result() for future in transistors]
    except (deck.DeckError, measure.MeasureError, blocks.BlockError, loop_model.ModelError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1

    pairs = []
    for vin, (transistor_mean, vin_read), model_mean in zip(INPUTS_V, measured, models):
        side = "plus" if vin > 0 else "minus"
        print(f"vin_{side} = {vin_read:.5f}")
        print(f"mean_transistors_{side} = {transistor_mean:.5f}")
        print(f"mean_model_{side} = {model_mean:.5f}")
        print(f"error_transistors_{side}_pct = {measure.dc_error_pct(transistor_mean, vin_read):.4f}")
        print(f"error_model_{side}_pct = {measure.dc_error_pct(model_mean, vin):.4f}")
        pairs.append((transistor_mean, model_mean))
    print(f"dc_diff_pct = {mean_difference_pct(pairs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
