#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps, and look-ups in them."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH_UM = 10.0
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_hot": ("mos_ff", 1.32, 85),
}
FIELDS = ["ids", "gm", "gds", "cgg", "vth", "vdss"]


def deck(device, length_um, corner):
    section, vdd, temp = CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    width = WIDTH_UM * 1e-6
    junction = width * 0.34e-6
    perimeter = 2 * (width + 0.34e-6)
    probe = f"@n.xm1.nsg13_lv_{device}"
    saves = " ".join(f"{probe}[{field}]" for field in FIELDS)
    prints = " ".join(f"{probe}[{field}]" for field in FIELDS)
    return f"""* gm/ID sweep of sg13_lv_{device}, L = {length_um} um, {corner}
.lib cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {sign * vdd / 2}
vg g 0 0
XM1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u as={junction} ad={junction} ps={perimeter} pd={perimeter}
.save v(g) {saves}
.control
set num_threads=1
set width=400
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata table.txt v(g) {prints}
.endc
.end
"""


def sweep(device, corner, folder):
    """Rows of (L, |Vgs|, |ID|/W, gm/ID, gm/gds, fT, Vth, Vdsat) over every length."""
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    rows = []
    for length in LENGTHS_UM:
        (folder / "sweep.sp").write_text(deck(device, length, corner))
        (folder / "table.txt").unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        if done.returncode != 0 or not (folder / "table.txt").exists():
            raise RuntimeError(f"ngspice failed for {device} L={length}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
        for line in (folder / "table.txt").read_text().split("\n"):
            words = line.split()
            if not words:
                continue
            vgs, ids, gm, gds, cgg, vth, vdss = (abs(float(word)) for word in words[1::2])
            if ids < 1e-12 or gm <= 0:
                continue
            rows.append([length, vgs, ids / WIDTH_UM, gm / ids, gm / gds if gds > 0 else math.inf,
                         gm / (2 * math.pi * cgg) if cgg > 0 else 0.0, vth, vdss])
    return rows


HEADER = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat"]


def table_path(device, corner):
    return ROOT / "build" / "gmid" / f"{device}_{corner}.csv"


def build(corners):
    for corner in corners:
        for device in ("nmos", "pmos"):
            with tempfile.TemporaryDirectory() as folder:
                rows = sweep(device, corner, Path(folder))
            path = table_path(device, corner)
            path.parent.mkdir(parents=True, exist_ok=True)
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(HEADER)
                writer.writerows(rows)
            print(f"{path.relative_to(ROOT)}: {len(rows)} points")


def load(device, corner):
    path = table_path(device, corner)
    if not path.exists():
        raise SystemExit(f"{path} is missing: run 'make gmid' first")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def lookup(device, corner, length, gm_id):
    """Interpolate the sweep of the nearest length at the requested gm/ID (on the falling side of the curve)."""
    rows = load(device, corner)
    lengths = sorted({row["l_um"] for row in rows})
    nearest = min(lengths, key=lambda value: abs(value - length))
    curve = sorted((row for row in rows if row["l_um"] == nearest), key=lambda row: row["vgs"])
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    falling = curve[peak:]
    for lower, upper in zip(falling, falling[1:]):
        if upper["gm_id"] <= gm_id <= lower["gm_id"]:
            share = (lower["gm_id"] - gm_id) / (lower["gm_id"] - upper["gm_id"])
            return nearest, {key: lower[key] + share * (upper[key] - lower[key]) for key in HEADER}
    raise SystemExit(f"gm/ID = {gm_id} is outside {falling[-1]['gm_id']:.1f} to {falling[0]['gm_id']:.1f} at L = {nearest} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="sweep the devices and write build/gmid/*.csv")
    make.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ask = commands.add_parser("lookup", help="width and figures for a current, length and gm/ID")
    ask.add_argument("device", choices=["nmos", "pmos"])
    ask.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ask.add_argument("--l", type=float, required=True, help="length in um")
    ask.add_argument("--gmid", type=float, required=True, help="gm/ID in 1/V")
    ask.add_argument("--id", type=float, default=10e-6, help="drain current in A")
    arguments = parser.parse_args()

    if arguments.command == "build":
        build(arguments.corner or sorted(CORNERS))
        return
    length, point = lookup(arguments.device, arguments.corner, arguments.l, arguments.gmid)
    width = arguments.id / point["id_per_um"]
    print(f"L = {length} um, W = {width:.3g} um for ID = {arguments.id:.3g} A")
    print(f"Vgs = {point['vgs']:.3f} V, Vth = {point['vth']:.3f} V, Vdsat = {point['vdsat']:.3f} V")
    print(f"gm = {arguments.gmid * arguments.id:.3g} S, gm/gds = {point['gm_gds']:.1f}, fT = {point['ft_hz'] / 1e9:.2f} GHz")


if __name__ == "__main__":
    sys.exit(main())
