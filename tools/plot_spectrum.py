#!/usr/bin/env python3
"""Spectrum plot of a modulator_sine run, from the bitstream that the bench wrote."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SAMPLE_RATE = 64e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the bench's run folder, or a folder above it")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", default="modulator_sine, schematic, tt")
    arguments = parser.parse_args()

    found = sorted(arguments.run.rglob("bitstream.txt"))
    if not found:
        print(f"plot_spectrum: no bitstream.txt under {arguments.run}", file=sys.stderr)
        return 1
    bits = np.loadtxt(found[0])
    sndr, tone = measure.sndr_db(bits, SAMPLE_RATE)
    level = measure.spectrum_db(bits)
    frequency = np.arange(len(level)) * SAMPLE_RATE / len(bits)

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.8)
    axes.axvline(measure.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann)")
    axes.set_title(f"{arguments.title}\nSNDR {sndr:.1f} dB, {len(bits)} bits, tone {tone / 1e3:.1f} kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_ylim(-140, 5)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    print(f"{arguments.out}: SNDR {sndr:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
