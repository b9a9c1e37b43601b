#!/usr/bin/env python3
"""Runs of the linsd loop model: parameter files, bit records, SNDR and DC-mean error."""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

BINARY = ROOT / "build" / "model" / "linsd_model"

PARAMETERS = (
    "clock_hz",
    "a1", "dc_gain1", "lag1_ns",
    "a2", "dc_gain2", "lag2_ns",
    "g",
    "weight_x1", "weight_x2", "weight_direct", "sum_tau_ns",
    "quant_delay_ns", "dac_delay_ns", "dac_edge_ns",
    "dac_high", "dac_low",
    "noise_density",
)

UNIT_VOLTS = 0.4                        # differential, one U
RECORD_BITS = 2 ** 16
TONE_BINS = (117, 123, 129, 135)        # 114 to 132 kHz in 2^16 bits at 64 MHz
TONE_AMPLITUDE = 0.5                    # -6 dBFS
RECORD_FORMAT = "linsd_model bits {}"

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2, -1, 0)
RC_SCALES = tuple(round(0.80 + 0.05 * step, 2) for step in range(11))
DC_VOLTS = tuple(round(-0.38 + 0.02 * step, 2) for step in range(39))

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(RuntimeError):
    """The model could not give the figure: a bad parameter file, or a failed or garbled run."""


# PARAMETER FILES

def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = [part.strip() for part in text.split("=")]
        if len(parts) != 2 or not parts[0] or not parts[1]:
            raise ModelError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        name, value = parts
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown name {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ModelError(f"{path}:{number}: {name} = {value} is not a finite number")
        params[name] = float(value)
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return params


def write_params(params, path, header_lines=()):
    check_params(params)
    lines = [f"# {line}" if line else "#" for line in header_lines]
    if lines:
        lines.append("")
    lines += [f"{name} = {float(params[name])!r}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def check_params(params):
    names = set(params)
    if names != set(PARAMETERS):
        extra = sorted(names - set(PARAMETERS))
        missing = [name for name in PARAMETERS if name not in names]
        raise ModelError(f"parameters: missing {missing}, unknown {extra}")
    for name in PARAMETERS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameters: {name} = {value!r} is not a finite number")


def scaled_rc(params, scale):
    """The parameters with every RC product of the loop multiplied by scale."""
    scaled = dict(params)
    for name in ("a1", "a2", "g"):
        scaled[name] = params[name] / scale
    return scaled


# RUNS

def run_binary(params, *, amplitude, tone_bin, count, settle, phase, seed, noise):
    """The bits that the hub reads after DVALID rises, skipping settle of them, as +-1."""
    check_params(params)
    binary = Path(BINARY).resolve()
    if not binary.is_file():
        raise ModelError(f"{binary} is missing (make model)")
    if count < 1 or settle < 0 or tone_bin < 0 or 2 * tone_bin >= count:
        raise ModelError(f"count {count}, settle {settle} and tone_bin {tone_bin} do not make a record")
    with tempfile.TemporaryDirectory(prefix="linsd_model_") as folder:
        out = Path(folder) / "bits.txt"
        arguments = [str(binary)] + [f"+{name}={float(params[name])!r}" for name in PARAMETERS]
        arguments += [f"+noise={int(bool(noise))}", f"+seed={int(seed)}", f"+settle={int(settle)}",
                      f"+count={int(count)}", f"+tone_bin={int(tone_bin)}",
                      f"+amplitude={float(amplitude)!r}", f"+phase={float(phase)!r}", f"+out={out}"]
        try:
            done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise ModelError(f"{binary} did not start: {error}") from None
        log = (done.stdout + done.stderr).strip()
        if done.returncode != 0:
            raise ModelError(f"{binary} exited with {done.returncode}: {log[-2000:]}")
        if not out.is_file():
            raise ModelError(f"{binary} wrote no bits: {log[-2000:]}")
        lines = out.read_text().split("\n")
    if len(lines) != 4 or lines[0] != RECORD_FORMAT.format(count) or lines[2] != "end" or lines[3] != "":
        raise ModelError(f"{binary}: the bit record is garbled or cut short")
    text = lines[1]
    if len(text) != count or text.strip("01"):
        raise ModelError(f"{binary}: {len(text)} characters where {count} bits were expected")
    return np.where(np.frombuffer(text.encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0)


def simulate(params, *, amplitude, tone_bin, count, settle=512, phase=0.0, seed=1, noise=True):
    return run_binary(params, amplitude=amplitude, tone_bin=tone_bin, count=count, settle=settle,
                      phase=phase, seed=seed, noise=noise)


def wake_bits(params, *, dc, count, seed=1, noise=False):
    """The bits of one wake-up at the default reset count, from the first one read with DVALID high.

    integ_reset falls after a falling CLK edge, and the integrators run from there. The latch
    decides at the next rising edge, half a period later, and DOUT shows each decision from the
    falling edge after it. DVALID rises two cycles after integ_reset falls, at the rising edge
    2.5 periods after the release, and the bit read there is the second decision, taken 1.5 periods
    after the release. The first decision is never read.
    """
    return run_binary(params, amplitude=dc, tone_bin=0, count=count, settle=0, phase=0.0, seed=seed,
                      noise=noise)


# FIGURES

def tone_sndr_db(params, tone_bin, *, amplitude=TONE_AMPLITUDE, count=RECORD_BITS, settle=512, phase=0.0,
                 seed=1, noise=True):
    bits = simulate(params, amplitude=amplitude, tone_bin=tone_bin, count=count, settle=settle, phase=phase,
                    seed=seed, noise=noise)
    try:
        sndr, frequency = measure.sndr_db(bits, params["clock_hz"])
    except measure.MeasureError as error:
        raise ModelError(f"tone bin {tone_bin}: {error}") from None
    expected = tone_bin * params["clock_hz"] / count
    if abs(frequency - expected) > 0.5 * params["clock_hz"] / count:
        raise ModelError(f"tone bin {tone_bin}: the largest in-band bin is at {frequency:.0f} Hz, "
                         f"not at the tone's {expected:.0f} Hz")
    return sndr


def sndr_db(params, *, seed=1, noise=True, settle=512, amplitude=TONE_AMPLITUDE, jobs=4):
    """The lowest SNDR of the four tones, and each tone's."""
    figures = in_parallel([(tone_sndr_db, (params, tone),
                            dict(amplitude=amplitude, settle=settle, seed=seed, noise=noise))
                           for tone in TONE_BINS], jobs)
    return min(figures), figures


def dc_mean(params, vin_volts, *, seed=1, noise=False):
    """Triangular mean of the first 256 bits of one wake-up, as the DC bench reads the transistors."""
    bits = wake_bits(params, dc=vin_volts / UNIT_VOLTS, count=measure.TRIANGLE_BITS, seed=seed, noise=noise)
    return measure.triangular_mean(bits)


def dc_error_pct(params, vin_volts, *, seed=1, noise=False):
    """DC-mean error in % of full scale after one wake-up."""
    return measure.dc_error_pct(dc_mean(params, vin_volts, seed=seed, noise=noise), vin_volts)


def in_parallel(calls, jobs):
    """Results of (function, args, kwargs) calls in order; each runs the model as its own process."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(calls)))) as pool:
        futures = [pool.submit(function, *args, **kwargs) for function, args, kwargs in calls]
        return [future.result() for future in futures]


def in_parallel_or_error(calls, jobs):
    """As in_parallel, with a ModelError or MeasureError in place of a figure that failed."""
    def guarded(function, *args, **kwargs):
        try:
            return function(*args, **kwargs)
        except (ModelError, measure.MeasureError) as error:
            return error
    return in_parallel([(guarded, (function,) + tuple(args), kwargs) for function, args, kwargs in calls], jobs)


# SWEEPS

def sweep_level(params, jobs):
    calls = [(tone_sndr_db, (params, tone), dict(amplitude=10 ** (level / 20), noise=True))
             for level in LEVELS_DBFS for tone in TONE_BINS]
    results = in_parallel_or_error(calls, jobs)
    lines = ["SNDR in dB against the input level, with noise, seed 1, 2^16 bits after 512",
             "", "level_dbfs  lowest  " + "  ".join(f"bin{tone}" for tone in TONE_BINS)]
    return lines + table_rows([f"{level:10d}" for level in LEVELS_DBFS], results)


def sweep_rc(params, jobs):
    calls = [(tone_sndr_db, (scaled_rc(params, scale), tone), dict(noise=noise))
             for noise in (True, False) for scale in RC_SCALES for tone in TONE_BINS]
    results = in_parallel_or_error(calls, jobs)
    lines = ["SNDR in dB at -6 dBFS against the RC spread (a1, a2 and g divided by the scale), seed 1,",
             "2^16 bits after 512", ""]
    for index, noise in enumerate((True, False)):
        part = results[index * len(RC_SCALES) * len(TONE_BINS):(index + 1) * len(RC_SCALES) * len(TONE_BINS)]
        lines += [f"noise {'on' if noise else 'off'}", "rc_scale  lowest  " + "  ".join(f"bin{tone}" for tone in TONE_BINS)]
        lines += table_rows([f"{scale:8.2f}" for scale in RC_SCALES], part) + [""]
    return lines[:-1]


def sweep_dc(params, jobs):
    results = in_parallel_or_error([(dc_mean, (params, vin), {}) for vin in DC_VOLTS], jobs)
    lines = ["DC transfer after one wake-up: triangular mean of the first 256 bits with DVALID high,",
             "decoded as 0.4 V per unit of the mean, and its error in % of the 0.8 V full scale, noise off",
             "", "vin_v   decoded_v  error_pct"]
    for vin, result in zip(DC_VOLTS, results):
        if isinstance(result, Exception):
            lines.append(f"{vin:+.2f}   failed: {result}")
        else:
            lines.append(f"{vin:+.2f}   {UNIT_VOLTS * result:+.5f}  {measure.dc_error_pct(result, vin):9.4f}")
    return lines


def table_rows(labels, results):
    rows = []
    for index, label in enumerate(labels):
        row = results[index * len(TONE_BINS):(index + 1) * len(TONE_BINS)]
        failures = [result for result in row if isinstance(result, Exception)]
        if failures:
            rows.append(f"{label}  failed: {failures[0]}")
        else:
            rows.append(f"{label}  {min(row):6.2f}  " + "  ".join(f"{value:6.2f}" for value in row))
    return rows


SWEEPS = {"level": sweep_level, "rc": sweep_rc, "dc": sweep_dc}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True, help="loop model parameter file")
    parser.add_argument("--jobs", type=int, default=2, help="model processes at once")
    commands = parser.add_subparsers(dest="command", required=True)
    sndr = commands.add_parser("sndr", help="lowest SNDR of the four tones at -6 dBFS")
    sndr.add_argument("--seed", type=int, default=1)
    sndr.add_argument("--no-noise", action="store_true")
    dc = commands.add_parser("dc-error", help="DC-mean error of one wake-up")
    dc.add_argument("vin", type=float, help="differential DC input in volts")
    bits = commands.add_parser("bits", help="print a record as 0 and 1")
    bits.add_argument("--amplitude", type=float, required=True, help="in U (0.4 V)")
    bits.add_argument("--tone-bin", type=int, required=True, help="0 for DC")
    bits.add_argument("--count", type=int, default=RECORD_BITS)
    bits.add_argument("--settle", type=int, default=512)
    bits.add_argument("--phase", type=float, default=0.0)
    bits.add_argument("--seed", type=int, default=1)
    bits.add_argument("--no-noise", action="store_true")
    for name in SWEEPS:
        sweep = commands.add_parser(name, help=f"the {name} sweep, recorded")
        sweep.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    if arguments.command in SWEEPS:
        return record_sweep(arguments)
    try:
        params = read_params(arguments.params)
        if arguments.command == "sndr":
            lowest, figures = sndr_db(params, seed=arguments.seed, noise=not arguments.no_noise, jobs=arguments.jobs)
            print(f"sndr_db = {lowest:.2f}")
            for tone, figure in zip(TONE_BINS, figures):
                print(f"sndr_bin{tone}_db = {figure:.2f}")
        elif arguments.command == "dc-error":
            print(f"dc_error_pct = {dc_error_pct(params, arguments.vin):.4f}")
        else:
            record = simulate(params, amplitude=arguments.amplitude, tone_bin=arguments.tone_bin,
                              count=arguments.count, settle=arguments.settle, phase=arguments.phase,
                              seed=arguments.seed, noise=not arguments.no_noise)
            print("".join("1" if bit > 0 else "0" for bit in record))
    except (ModelError, measure.MeasureError) as error:
        print(f"loop_model: {error}", file=sys.stderr)
        return 1
    return 0


def source_state():
    """The commit of the checkout, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "diff-index", "--quiet", "HEAD", "--"], cwd=ROOT, capture_output=True)
    except OSError:
        return "source commit unknown"
    if commit.returncode != 0:
        return "source commit unknown"
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed.returncode else "")


def record_sweep(arguments):
    command = "python3 model/loop_model.py " + " ".join(sys.argv[1:])
    header = [f"# Generated by model/loop_model.py: {command}",
              f"# Loop model figures (not transistors), {source_state()}, parameter file {arguments.params}:"]
    status = 0
    try:
        params = read_params(arguments.params)
        header += [f"#   {name} = {params[name]!r}" for name in PARAMETERS]
        body = SWEEPS[arguments.command](params, arguments.jobs)
        if any("failed" in line for line in body):
            status = 1
    except (ModelError, measure.MeasureError) as error:
        body = [f"failed: {error}"]
        status = 1
    text = "\n".join(header + [""] + body) + "\n"
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    if status:
        print(f"loop_model: a row of {arguments.out} failed", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
