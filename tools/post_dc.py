#!/usr/bin/env python3
"""DC-mean error and wake-up time of the modulator_dc bench, from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

WAKES = 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        time, clock, data, valid, enable, vin = measure.read_table(folder / "bits.txt", 5)
        runs = measure.valid_runs(time, clock, data, valid, vdd)
        if len(runs) != WAKES:
            raise measure.MeasureError(f"DVALID rose {len(runs)} times, {WAKES} wake-ups expected")
        cases = []
        for edges, bits in runs:
            window = (time >= edges[0]) & (time <= edges[min(len(edges), measure.TRIANGLE_BITS) - 1])
            cases.append((measure.triangular_mean(bits), float(np.mean(vin[window]))))
        wakes = measure.wake_times(time, enable, valid, vdd)
        if len(wakes) != WAKES:
            raise measure.MeasureError(f"EN rose {len(wakes)} times, {WAKES} expected")
    except measure.MeasureError as error:
        print(f"post_dc: {error}", file=sys.stderr)
        return 1
    for number, (mean, vin) in enumerate(cases, 1):
        print(f"mean_{number} = {mean:.5f}")
        print(f"vin_{number} = {vin:.5f}")
        print(f"error_{number}_pct = {measure.dc_error_pct(mean, vin):.4f}")
    print(f"error_pct = {measure.worst_dc_error_pct(cases):.4f}")
    print(f"wake_us = {max(wakes) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
