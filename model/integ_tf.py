#!/usr/bin/env python3
"""Small-signal transfer function of the linsd integrators as three-stage amplifiers with a shared nulling resistor."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHECK_HZ = 32e6

# SMALL-SIGNAL VALUES
# integ1 takes gm, gds and the device capacitances from the tt operating point in its loop bench, which
# runs the project's extraction, and the wiring from that extraction's capacitors, lumped to ground.
# integ2 is by estimate from its sizing.
INTEGRATORS = {
    "integ1": {
        "R": 20e3,  # 19 kOhm rppd and the 1 kOhm source
        "Rdac": 40e3,  # DAC legs at the virtual ground, both at VCM on average
        "C": 1.5625e-12,
        "Cin": 870e-15,  # input pair gate and overlaps 687 fF, reset switch, Rin and DAC leg ends, wiring 165 fF
        "gm1": 0.967e-3,
        "R1": 25.9e3,  # mostly the input pair's own gds
        "C1": 395e-15,  # output-stage gate, input pair and load drains and overlaps, wiring 141 fF
        "gm2": 2.90e-3,
        "RL": 3.58e3,  # 12 k sum, 57 k of the second integrator, 40 k CMFB sense and 154 uS of the output devices
        "CL": 240e-15,  # 100 fF at the next stage, drains and overlaps, wiring
        "Cgd2": 35e-15,  # output-stage overlap and fringe, wiring from AP to the output
        "Cc": 0.904e-12,
        "Rc": 373.0,  # rsil 0.5u x 25.9u with its heads
    },
    "integ2": {
        "R": 40e3,
        "Rdac": math.inf,
        "C": 0.78125e-12,
        "Cin": 110e-15,
        "gm1": 0.32e-3,
        "R1": 80e3,
        "C1": 75e-15,
        "gm2": 1.1e-3,
        "RL": 7.0e3,  # 14 k sum, 40 k CMFB sense and the output devices
        "CL": 150e-15,
        "Cgd2": 10e-15,
        "Cc": 0.25e-12,
        "Rc": 600.0,
    },
}


def matrices(values):
    """Conductance and capacitance matrices of the nodes v0 (virtual ground), v1, vo, vx, and the input vector."""
    R, C, Cin, Rdac = values["R"], values["C"], values["Cin"], values["Rdac"]
    gm1, R1, C1 = values["gm1"], values["R1"], values["C1"]
    gm2, RL, CL, Cgd2 = values["gm2"], values["RL"], values["CL"], values["Cgd2"]
    Cc, Rc = values["Cc"], values["Rc"]
    G = np.array([
        [1 / R + 1 / Rdac, 0, 0, 0],
        [-gm1, 1 / R1, 0, 0],
        [0, gm2, 1 / RL + 1 / Rc, -1 / Rc],
        [0, 0, -1 / Rc, 1 / Rc],
    ])
    Cm = np.array([
        [Cin + C, 0, 0, -C],
        [0, C1 + Cc + Cgd2, -Cgd2, -Cc],
        [0, -Cgd2, CL + Cgd2, 0],
        [-C, -Cc, 0, C + Cc],
    ])
    source = np.array([1 / R, 0, 0, 0])
    return G, Cm, source


def response(values, frequencies):
    """vo / vin at each frequency, solved from the nodal equations."""
    G, Cm, source = matrices(values)
    result = []
    for frequency in np.atleast_1d(frequencies):
        s = 2j * math.pi * frequency
        result.append(np.linalg.solve(G + s * Cm, source)[2])
    return np.array(result)


def ideal(values, frequencies):
    return -1 / (2j * math.pi * np.atleast_1d(frequencies) * values["R"] * values["C"])


def poles(values):
    G, Cm, _ = matrices(values)
    return np.sort_complex(np.linalg.eigvals(-np.linalg.solve(Cm, G)))


def zeros(values):
    """Finite zeros of vo / vin, from the Rosenbrock pencil with a shift that keeps it regular."""
    G, Cm, source = matrices(values)
    size = len(source)
    A = np.zeros((size + 1, size + 1))
    E = np.zeros((size + 1, size + 1))
    A[:size, :size] = G
    A[:size, size] = -source
    A[size, 2] = 1
    E[:size, :size] = Cm
    shift = 1e7
    inverse = np.linalg.eigvals(-np.linalg.solve(A + shift * E, E))
    finite = inverse[np.abs(inverse) > 1e-30]
    return np.sort_complex(shift + 1 / finite)


def loop_gain(values, frequencies):
    """Differential loop gain broken between vo and Rc, by Tian's double injection on the nodal equations."""
    G, Cm, _ = matrices(values)
    result = []
    for frequency in np.atleast_1d(frequencies):
        Y = G + 2j * math.pi * frequency * Cm
        # vo splits into the OTA side (index 2) and the feedback side (index 4), joined by the probe current (index 5)
        full = np.zeros((6, 6), complex)
        full[:4, :4] = Y
        full[2, 3] = full[3, 2] = 0
        full[2, 2] -= 1 / values["Rc"]
        full[3, 4] = full[4, 3] = -1 / values["Rc"]
        full[4, 4] = 1 / values["Rc"]
        full[2, 5], full[4, 5] = 1, -1
        full[5, 2], full[5, 4] = 1, -1
        runs = []
        for voltage, current in ((1, 0), (0, 1)):
            rhs = np.zeros(6, complex)
            rhs[5], rhs[4] = voltage, current
            x = np.linalg.solve(full, rhs)
            runs.append((x[5], x[4]))
        (i1, v1), (i2, v2) = runs
        d = 2 * (i1 * v2 - v1 * i2) - v1 - i2
        result.append(1 / (1 / d - 1))
    return np.array(result)


def phase_margin(values):
    """Unity crossing in Hz and margin in degrees from -180, at the last falling crossing."""
    frequencies = np.logspace(4, 10.5, 3000)
    gain = loop_gain(values, frequencies)
    above = np.abs(gain) >= 1
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falling) == 0:
        raise ValueError("loop gain has no unity crossing between 10 kHz and 30 GHz")
    index = falling[-1]
    return frequencies[index], 180 - abs(math.degrees(np.angle(gain[index])))


def error_at(values, frequency=CHECK_HZ):
    """Gain ratio and phase difference in degrees of the integrator against -1/(sRC)."""
    ratio = response(values, frequency)[0] / ideal(values, frequency)[0]
    return abs(ratio), math.degrees(np.angle(ratio))


def report(name, values):
    print(f"{name}")
    print("  poles (MHz): " + ", ".join(f"{p / (2 * math.pi * 1e6):.4g}" for p in poles(values)))
    print("  zeros (MHz): " + ", ".join(f"{z / (2 * math.pi * 1e6):.4g}" for z in zeros(values)))
    dc = values["gm1"] * values["R1"] * values["gm2"] * values["RL"]
    print(f"  OTA DC gain {dc:.0f} ({20 * math.log10(dc):.1f} dB), OTA unity gain {values['gm1'] / values['Cc'] / 2 / math.pi / 1e6:.0f} MHz")
    print(f"  integrator corner 1/(2 pi R C) = {1 / (2 * math.pi * values['R'] * values['C']) / 1e6:.2f} MHz")
    crossing, margin = phase_margin(values)
    print(f"  differential loop at the OTA output: unity gain {crossing / 1e6:.0f} MHz, phase margin {margin:.1f} deg")
    gain, phase = error_at(values)
    print(f"  at {CHECK_HZ / 1e6:.0f} MHz: gain {gain:.4f} of ideal, phase {phase:+.2f} deg from ideal")


# TRANSISTOR COMPARISON
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss_cold": ("mos_ss", "res_bcs", "cap_bcs", 1.08, -40),
    "ff_hot": ("mos_ff", "res_wcs", "cap_wcs", 1.32, 85),
}

AC_DECK = """linsd_integ1 closed-integrator response, {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.include {root}/spice/linsd_bias.spice
.include {root}/spice/linsd_integ1.spice
.include {root}/spice/linsd_integ2.spice
.options method=gear reltol=1e-4
.param vdd={vdd} vcm=0.6

vdd vdd 0 {{vdd}}
vcm vcm 0 {{vcm}}
ven en 0 {{vdd}}
vrst rst 0 0
ibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias
rbq vdd ibq 10k

* INPUT
vip sp vcm dc 0 ac 0.5
vin sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* DAC LEGS AT VCM
xrdp gp vcm 0 rppd w=1u l=155.4u
xrdn gn vcm 0 rppd w=1u l=155.4u

xi1 inp inn gp gn x1p x1n x1p x1n vcm rst en ib1 vdd 0 linsd_integ1

* NEXT STAGE
xi2 x1p x1n x2p x2n x2p x2n vcm rst en ib2 vdd 0 linsd_integ2
xs1p x1p vsum 0 rppd w=0.5u l=23.3u
xs1n x1n vsum 0 rppd w=0.5u l=23.3u
xs2p x2p vsum 0 rppd w=0.5u l=19.0u
xs2n x2n vsum 0 rppd w=0.5u l=19.0u
vsum vsum vcm 0
xc1p x1p 0 cparasitic c=100f
xc1n x1n 0 cparasitic c=100f
xc2p x2p 0 cparasitic c=100f
xc2n x2n 0 cparasitic c=100f

* CORNER VALUES OF RIN AND C1
vrr rr 0 dc 0.1
xrr rr 0 0 rppd w=0.5u l=37.14u
vcc cc 0 dc 0 ac 1
xcc cc 0 cap_cmim w=32.22u l=32.22u

.control
set num_threads=1
op
let rin_ohm = -0.1 / i(vrr)
print rin_ohm
ac dec 40 10k 1g
let h = (v(x1p) - v(x1n)) / (v(sp) - v(sn))
let ota = (v(x1p) - v(x1n)) / (v(gp) - v(gn))
let c1_farad = real(abs(i(vcc)[0]) / (2 * pi * frequency[0]))
print c1_farad
wrdata {out} real(h) imag(h) real(ota) imag(ota)
.endc
.end
"""


def run_transistors(corner):
    """Closed-integrator response of the transistor linsd_integ1 at one corner, from ngspice."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        with (folder / ".spiceinit").open("a") as handle:
            handle.write("\nset num_threads=1\n")
        out = folder / "h.txt"
        (folder / "ac.sp").write_text(AC_DECK.format(corner=corner, mos=mos, res=res, cap=cap, temp=temp, vdd=vdd, root=ROOT, out=out))
        done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        if done.returncode != 0 or not out.exists() or "rror" in log:
            raise SystemExit(f"ngspice failed at {corner}:\n{log[-3000:]}")
        rows = np.loadtxt(out)
    found = dict(re.findall(r"^(rin_ohm|c1_farad) = (\S+)", done.stdout, re.M))
    if len(found) != 2:
        raise SystemExit(f"ngspice printed no Rin or C1 at {corner}")
    frequencies = rows[:, 0]
    rc = (float(found["rin_ohm"]) + 1e3) * float(found["c1_farad"])
    return frequencies, rows[:, 1] + 1j * rows[:, 3], rows[:, 5] + 1j * rows[:, 7], rc


def compare(corner, image):
    values = INTEGRATORS["integ1"]
    frequencies, measured, ota, rc = run_transistors(corner)
    # The differential integrator is non-inverting (VINP up raises VOUTP), its half circuit inverts.
    measured = -measured
    model = response(values, frequencies)
    reference = ideal(values, frequencies)
    own = -1 / (2j * math.pi * frequencies * rc)
    print(f"transistors at {corner}: Rin C1 with the 1 kOhm source {rc * 1e9:.2f} ns, {rc / (values['R'] * values['C']):.3f} of nominal")
    for label, curve, target in (("model", model, reference), ("transistors", measured, own)):
        ratio = curve / target
        gain, phase = (np.interp(math.log(CHECK_HZ), np.log(frequencies), values)
                       for values in (np.abs(ratio), np.degrees(np.unwrap(np.angle(ratio)))))
        print(f"{label:12s} at {CHECK_HZ / 1e6:.0f} MHz: gain {gain:.4f} and phase {phase:+.2f} deg against its own -1/(sRC)")
    print(f"transistors: OTA gain {abs(ota[0]):.0f} ({20 * math.log10(abs(ota[0])):.1f} dB) at {frequencies[0] / 1e3:.0f} kHz")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    top.semilogx(frequencies, 20 * np.log10(np.abs(model)), label="model (section 4.2.2, nodal)")
    top.semilogx(frequencies, 20 * np.log10(np.abs(measured)), "--", label=f"transistors, schematic, {corner}")
    top.semilogx(frequencies, 20 * np.log10(np.abs(reference)), ":", color="grey", label="ideal -1/(sRC)")
    top.set_ylabel("gain (dB)")
    top.set_ylim(-60, 60)
    top.legend(fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequencies, np.degrees(np.unwrap(np.angle(model))), label="model")
    bottom.semilogx(frequencies, np.degrees(np.unwrap(np.angle(measured))), "--", label="transistors")
    bottom.axvline(CHECK_HZ, color="grey", lw=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"linsd_integ1 closed integrator, {corner}", fontsize=10)
    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    print(f"wrote {image}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", action="store_true", help="run the transistor linsd_integ1 and plot both responses")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--image", type=Path, default=ROOT / "doc" / "img" / "integ1_bode.png")
    arguments = parser.parse_args()
    for name, values in INTEGRATORS.items():
        report(name, values)
    if arguments.compare:
        compare(arguments.corner, arguments.image.resolve())


if __name__ == "__main__":
    sys.exit(main())
