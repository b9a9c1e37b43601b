#!/usr/bin/env python3
"""Each device's share of the input-referred noise of a noise bench run, from ngspice's noise spectra."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

NOISE_COMMAND = re.compile(r"^(\s*noise\s+v\([^)]*\)\s+\S+)\s+(dec|oct|lin)\s+\S+\s+\S+\s+\S+\s*$", re.IGNORECASE)
SPECTRA = "noise_spectra.txt"
# A decade sweep keeps the dump small, and ends at 490 kHz, the last point below 500 kHz.
SWEEP = "dec 100 1k 500k"
CLOSURE = 1e-3          # gap allowed between the total and the sum of the devices' shares


class BreakdownError(ValueError):
    """The dump cannot give a breakdown: missing, garbled or incomplete."""


# PARSING

def spectra_columns(text):
    """Frequency and each named column of a wrdata table of the noise spectra plot.

    r3_cmc names its sources with spaces ('nr1_body thermal noise'), so header words that do not
    start a vector's name are joined to the previous one.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BreakdownError("the spectra table holds fewer than two frequencies")
    names = []
    for word in lines[0].split():
        if names and not (word.startswith(("onoise_", "inoise_")) or word == "frequency"):
            names[-1] += " " + word
        else:
            names.append(word)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BreakdownError(f"spectra line {number} is garbled") from None
        if len(values) != len(names):
            raise BreakdownError(f"spectra line {number} has {len(values)} fields for {len(names)} names")
        rows.append(values)
    columns = {}
    for index, name in enumerate(names):
        key = name
        count = 0
        while key in columns:
            count += 1
            key = f"{name}#{count}"
        columns[key] = [row[index] for row in rows]
    if "frequency" not in columns:
        raise BreakdownError("the spectra table has no frequency")
    return columns


def band_power(frequency, density):
    """Integral of density squared over frequency, power-law between points as ngspice does."""
    power = 0.0
    for (f1, f2), (v1, v2) in zip(zip(frequency, frequency[1:]), zip(density, density[1:])):
        s1, s2 = v1 * v1, v2 * v2
        if s1 <= 0 or s2 <= 0:
            power += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            power += s1 * f1 * math.log(f2 / f1)
        else:
            power += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return power


def input_source_powers(columns, device, sources):
    """Each source's input-referred power (V^2), from its output spectrum over the gain."""
    frequency = columns["frequency"]
    gain = [output / max(inp, 1e-30) for output, inp in
            zip(columns["onoise_spectrum"], columns["inoise_spectrum"])]
    powers = {}
    for source in sources:
        referred = [value / max(level, 1e-30) for value, level in zip(columns[f"onoise_{device}_{source}"], gain)]
        name = source.split("#")[0]
        powers[name] = powers.get(name, 0.0) + band_power(frequency, referred)
    return powers


def breakdown(spectra_text):
    """Input-referred total (V) and one row per device: name, V, share of the power, source shares.

    Each source's output spectrum is divided by the gain and integrated here. ngspice's own
    input-referred totals move with the sweep's step where the gain changes fast, and its summary
    gives wrong values for the sources of OSDI devices.
    """
    columns = spectra_columns(spectra_text)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise BreakdownError(f"{name} is missing from the spectra")
    frequency = columns["frequency"]
    total = band_power(frequency, columns["inoise_spectrum"])
    if not total > 0:
        raise BreakdownError("the input-referred spectrum is zero")
    names = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        sources = [other[len(name) + 1:] for other in names if other.startswith(name + "_")]
        if sources:
            devices[name[len("onoise_"):]] = sources
    if not devices:
        raise BreakdownError("no device spectra: the noise analysis ran without a summary")
    rows = []
    for name, sources in devices.items():
        powers = input_source_powers(columns, name, sources)
        power = sum(powers.values())
        shares = {source: (part / power if power > 0 else 0.0) for source, part in powers.items()}
        rows.append((re.sub(r"^[a-z]\.", "", name), math.sqrt(power), power / total, shares))
    summed = sum(share for _, _, share, _ in rows)
    if abs(summed - 1) > CLOSURE:
        raise BreakdownError(f"devices sum to {summed * 100:.2f} % of the total")
    rows.sort(key=lambda row: -row[1])
    return math.sqrt(total), rows


def report(total, rows, count):
    lines = [f"input-referred total {total * 1e6:.2f} uVrms from 1 kHz to the sweep's last point ({SWEEP})", "",
             f"{'device':<36} {'uVrms':>7} {'share':>7}  main sources"]
    for device, value, share, shares in rows[:count]:
        main = ", ".join(f"{source} {part * 100:.0f} %" for source, part in
                         sorted(shares.items(), key=lambda item: -item[1]) if part >= 0.05)
        lines.append(f"{device:<36} {value * 1e6:7.2f} {share * 100:6.1f} %  {main}")
    rest = sum(share for _, _, share, _ in rows[count:])
    lines.append(f"{'the other ' + str(len(rows[count:])) + ' devices':<36} {'':>7} {rest * 100:6.1f} %")
    return "\n".join(lines) + "\n"


# RERUN WITH A SUMMARY

def summary_deck(deck_text):
    """The run's deck with its noise analysis swept for the breakdown, and a dump of the spectra."""
    lines = deck_text.splitlines()
    found = [index for index, line in enumerate(lines) if NOISE_COMMAND.match(line)]
    if len(found) != 1:
        raise BreakdownError(f"{len(found)} noise commands in the deck, one expected")
    index = found[0]
    lines[index] = NOISE_COMMAND.match(lines[index]).group(1) + f" {SWEEP} 1"
    lines[index + 1:index + 1] = ["setplot previous", "set wr_vecnames", "set wr_singlescale",
                                  f"wrdata {SPECTRA} all", "setplot"]
    return "\n".join(lines) + "\n"


def rerun(folder):
    """Runs a copy of a signoff noise run's deck in its folder and returns the spectra's text."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BreakdownError(f"{deck} is missing")
    init = folder.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise BreakdownError(f"{init} is missing")
    if shutil.which("ngspice") is None:
        raise BreakdownError("ngspice is not installed")
    (folder / "breakdown.sp").write_text(summary_deck(deck.read_text()))
    shutil.copy(init, folder / ".spiceinit")
    (folder / SPECTRA).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "breakdown.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / SPECTRA).is_file():
        raise BreakdownError(f"ngspice failed, see {folder / 'breakdown.log'}")
    return (folder / SPECTRA).read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a corner's folder of a signoff noise run (holds run.sp)")
    parser.add_argument("--devices", type=int, default=25, help="rows to print")
    arguments = parser.parse_args()
    try:
        total, rows = breakdown(rerun(arguments.folder))
    except BreakdownError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    print(report(total, rows, arguments.devices), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
