#!/usr/bin/env python3
"""SNDR of the modulator_sine bench, from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RECORD_BITS = 2048
SAMPLE_RATE = 64e6


def read_record(folder, vdd):
    """The 2,048 bits after DVALID of a sine record, as +-1."""
    time, clock, data, valid = measure.read_table(Path(folder) / "bits.txt", 3)
    runs = measure.valid_runs(time, clock, data, valid, vdd)
    if len(runs) != 1:
        raise measure.MeasureError(f"DVALID rose {len(runs)} times in a single conversion")
    bits = runs[0][1]
    if len(bits) < RECORD_BITS:
        raise measure.MeasureError(f"{len(bits)} bits after DVALID, {RECORD_BITS} needed")
    return bits[:RECORD_BITS]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        bits = read_record(folder, vdd)
        sndr, tone = measure.sndr_db(bits, SAMPLE_RATE)
    except measure.MeasureError as error:
        print(f"post_sine: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "bitstream.txt", bits, fmt="%d")
    print(f"sndr_db = {sndr:.3f}")
    print(f"tone_khz = {tone / 1e3:.3f}")
    print(f"ones_share = {np.mean(bits > 0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
