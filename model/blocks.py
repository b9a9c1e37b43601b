import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import loop_model  # noqa: E402
from deck import figures  # noqa: E402
import measure  # noqa: E402

CLOCK_HZ = 64e6
PERIOD = 1 / CLOCK_HZ
UNIT_V = 0.4                    # differential volts in one U, the full scale
BAND_HZ = (1e3, 500e3)

NAMES = loop_model.PARAMETERS

# SANE RANGES
# Wide enough for every corner with its RC spread of x0.80 to x1.22, narrow enough to catch a lost
# factor of 2, a wrong sign or a unit off by a prefix. The sum weights are bounded only against a
# prefix, and a2 by a factor of about four, since a wrongly drawn sum or second integrator must
# reach the model's SNDR rather than stop the bench. The first integrator's fit is the same code.
RANGES = {
    "clock_hz": (63.9e6, 64.1e6),
    "a1": (0.3, 0.8),
    "dc_gain1": (30, 1e5),
    "lag1_ns": (0, 5),
    "a2": (0.15, 1.2),
    "dc_gain2": (30, 1e5),
    "lag2_ns": (0, 5),
    "g": (1e-3, 5e-3),
    "weight_x1": (1e-3, 10),
    "weight_x2": (1e-3, 10),
    "weight_direct": (1e-3, 10),
    "sum_tau_ns": (0, 2),
    "quant_delay_ns": (PERIOD / 2 * 1e9, PERIOD * 1e9),
    "dac_delay_ns": (0, 2),
    "dac_edge_ns": (0.005, 2),
    "dac_high": (0.8, 1.2),
    "dac_low": (-1.2, -0.8),
    "noise_density": (0, 100e-6 / UNIT_V / math.sqrt(BAND_HZ[1] - BAND_HZ[0])),
}

# A block run that failed and a result that cannot give a parameter raise the same error.
BlockError = deck.DeckError


# CORNER

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vcm: float
    vrefp: float
    vrefn: float
    rc_ratio: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        keys = ("CORNER", "VDD", "TEMP", "VCM", "VREFP", "VREFN", "RC_RATIO", "DIR", "HEADER", "NETLIST")
        missing = [f"SIGNOFF_{key}" for key in keys if not environ.get(f"SIGNOFF_{key}")]
        if missing:
            raise BlockError("not started by signoff, " + ", ".join(missing) + " unset")
        try:
            numbers = {key: float(environ[f"SIGNOFF_{key}"])
                       for key in ("VDD", "TEMP", "VCM", "VREFP", "VREFN", "RC_RATIO")}
        except ValueError as error:
            raise BlockError(f"a corner value is not a number: {error}") from None
        corner = cls(environ["SIGNOFF_CORNER"], numbers["VDD"], numbers["TEMP"], numbers["VCM"],
                     numbers["VREFP"], numbers["VREFN"], numbers["RC_RATIO"],
                     Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]),
                     Path(environ["SIGNOFF_NETLIST"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        return corner


# DECKS
# Each deck is filled in by name: @HEADER@, @NETLIST@ and the bench files that it includes.

INTEG1_DECK = """linsd model block run, first integrator response with the core's loads
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vrst rst 0 0
vclk clk 0 0
iibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias

* INPUT
vdiff vdiff 0 dc 0 ac 1
einp sp vcm vdiff 0 0.5
einn sn vcm vdiff 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* DAC LEGS
* The leg resistors hang from switched nodes held at VCM through the switches' 235 Ohm, their mean
* over a bit stream, so that no DC imbalance rails the integrator.
xrdp vgp tapp 0 rppd w=1u l=155.4u
xrdn vgn tapn 0 rppd w=1u l=155.4u
rtp tapp vcm 235
rtn tapn vcm 235

* CORE
xint1 inp inn vgp vgn x1p x1n x1p x1n vcm rst en ib1 vdd 0 linsd_integ1
xint2 x1p x1n x2p x2n x2p x2n vcm rst en ib2 vdd 0 linsd_integ2
xquant ssp ssn clk en ibq qo qbo vdd 0 linsd_quant

* PATHS FROM X2
* The resonator and the sum take x2 from a copy held at VCM. They load the virtual grounds and the
* sum node as in the core, and the loop through the second integrator stays open, so the response
* is the first integrator's alone. x2 reaches the virtual grounds in the core through the
* resonator and through the sum node and the switched nodes, and both go into g.
xsum x1p x1n hx2p hx2n tapp tapn ssp ssn 0 linsd_sum
xreson hx2p hx2n vgp vgn 0 linsd_reson
vhx2p hx2p vcm 0
vhx2n hx2n vcm 0

.control
op
let out_dc_v = v(x1p) - v(x1n)
let out_cm_v = (v(x1p) + v(x1n)) / 2 - v(vcm)
print out_dc_v
print out_cm_v
ac dec 40 1k 64meg
let h = (v(x1p) - v(x1n)) / (v(sp) - v(sn))
wrdata response.txt real(h) imag(h)
.endc
.end
"""

INTEG2_DECK = """linsd model block run, second integrator response with the core's loads
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
ven en 0 {vdd}
vrst rst 0 0
vclk clk 0 0
iibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias

* INPUT
* x1 comes from the first integrator's closed-loop output, low in impedance.
vdiff vdiff 0 dc 0 ac 1
ex1p x1p vcm vdiff 0 0.5
ex1n x1n vcm vdiff 0 -0.5

* CORE
* The switched nodes and the first virtual grounds are held at VCM.
xint2 x1p x1n x2p x2n x2p x2n vcm rst en ib2 vdd 0 linsd_integ2
xsum x1p x1n x2p x2n tapp tapn ssp ssn 0 linsd_sum
rtp tapp vcm 235
rtn tapn vcm 235
xquant ssp ssn clk en ibq qo qbo vdd 0 linsd_quant
xreson x2p x2n vgp vgn 0 linsd_reson
vgp vgp vcm 0
vgn vgn vcm 0

.control
op
let out_dc_v = v(x2p) - v(x2n)
let out_cm_v = (v(x2p) + v(x2n)) / 2 - v(vcm)
print out_dc_v
print out_cm_v
ac dec 40 1k 64meg
let h = (v(x2p) - v(x2n)) / (v(x1p) - v(x1n))
wrdata response.txt real(h) imag(h)
.endc
.end
"""

LEVELS_DECK = """linsd model block run, currents into virtual grounds held at VCM
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ven en 0 {vdd}
vrst rst 0 0
iibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias

* INPUT AT FULL SCALE
vin vin 0 dc 0.4
einp sp vcm vin 0 0.5
einn sn vcm vin 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
xint1 inp inn g1p g1n x1p x1n x1p x1n vcm rst en ib1 vdd 0 linsd_integ1
vg1p g1p vcm 0
vg1n g1n vcm 0

* PATHS FROM X2
* x2 reaches the first virtual grounds through the resonator, and through the sum node and the
* switched nodes, which the DAC holds at its references through its switches.
vx2 vx2 0 dc 0
ex2p x2p vcm vx2 0 0.5
ex2n x2n vcm vx2 0 -0.5
xreson x2p x2n g2p g2n 0 linsd_reson
vg2p g2p vcm 0
vg2n g2n vcm 0
xsum vcm vcm x2p x2n tapp tapn ssp ssn 0 linsd_sum

* DAC
vq q 0 {vdd}
vqb qb 0 0
xdac q qb en vrefp vrefn g3p g3n tapp tapn vdd 0 linsd_dac
vg3p g3p vcm 0
vg3n g3n vcm 0

.control
* Q HIGH
op
let vsup = v(vdd)
set supply = $&vsup
let input_v = v(vin)
let input_a = i(vg1p) - i(vg1n)
let dac_high_a = i(vg3p) - i(vg3n)
let tap_high_v = v(tapp) - v(tapn)
print input_v
print input_a
print dac_high_a
print tap_high_v
alter vx2 dc = 0.1
op
let x2_v = v(vx2)
let resonator_a = i(vg2p) - i(vg2n)
let x2_dac_high_a = i(vg3p) - i(vg3n)
print x2_v
print resonator_a
print x2_dac_high_a

* Q LOW
alter vq dc = 0
alter vqb dc = $supply
alter vx2 dc = 0
op
let dac_low_a = i(vg3p) - i(vg3n)
let tap_low_v = v(tapp) - v(tapn)
print dac_low_a
print tap_low_v
alter vx2 dc = 0.1
op
let x2_dac_low_a = i(vg3p) - i(vg3n)
print x2_dac_low_a
.endc
.end
"""

TIMING_DECK = """linsd model block run, quantizer and DAC timing
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ven en 0 {vdd}
iibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias

* CLOCK
* Gated as in the core.
vclk clk 0 pulse(0 {vdd} @FIRST_EDGE@ 100p 100p @HIGH@ @PERIOD@)
xclkgate clkq clk en vdd 0 sg13g2_and2_2

* INPUT
* A small input of alternating sign through 6 kOhm, the sum node's source resistance. It steps on
* the falling edges, so Q changes every cycle.
vd vd 0 pwl(@PATTERN@)
esp sp vcm vd 0 0.5
esn sn vcm vd 0 -0.5
xrsp sp inp 0 rppd w=0.5u l=11.3u
xrsn sn inn 0 rppd w=0.5u l=11.3u

* QUANTIZER AND DAC
xquant inp inn clkq en ibq q qb vdd 0 linsd_quant
xdoutbuf dout q vdd 0 sg13g2_buf_2
cdout dout 0 20f
xdac q qb en vrefp vrefn vgp vgn tapp tapn vdd 0 linsd_dac
vgp vgp vcm 0
vgn vgn vcm 0

* SUM AS THE SWITCHED NODES' LOAD
xsum vcm vcm vcm vcm tapp tapn ssp ssn 0 linsd_sum

.control
save v(clkq) v(q) v(tapp) v(tapn)
tran 10p @STOP@
let tap = v(tapp) - v(tapn)
wrdata timing.txt v(clkq) v(q) tap
.endc
.end
"""

SUM_DECK = """linsd model block run, sum weights and time constant, preamplifier as load
.include @HEADER@
.include @NETLIST@

.param tdac=5n tx1=25n tx2=45n step=10m

* SUPPLIES AND CONTROLS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ven en 0 {vdd}
vclk clk 0 0
iibias vdd ibias 10u
xbias ibias en ib1 ib2 ibq vdd 0 linsd_bias

* INTEGRATOR OUTPUTS
* Each steps by 20 mV differential in turn, after the DAC has stepped.
vx1p x1p 0 pwl(0 {vcm} {tx1} {vcm} {tx1+100p} {vcm+step})
vx1n x1n 0 pwl(0 {vcm} {tx1} {vcm} {tx1+100p} {vcm-step})
vx2p x2p 0 pwl(0 {vcm} {tx2} {vcm} {tx2+100p} {vcm+step})
vx2n x2n 0 pwl(0 {vcm} {tx2} {vcm} {tx2+100p} {vcm-step})

* DAC
* Q rises from low to high at tdac, driven through kit gates into virtual grounds held at VCM.
vqsrc qsrc 0 pwl(0 0 {tdac} 0 {tdac+100p} {vdd})
xqbuf q qsrc vdd 0 sg13g2_buf_2
xqinv qb q vdd 0 sg13g2_inv_1
xdac q qb en vrefp vrefn vcm vcm tapp tapn vdd 0 linsd_dac

xsum x1p x1n x2p x2n tapp tapn ssp ssn 0 linsd_sum
xquant ssp ssn clk en ibq qo qbo vdd 0 linsd_quant
cqo qo 0 25f
cqbo qbo 0 25f

.tran 5p 65n

.control
run
let sum_tap = v(tapp) - v(tapn)
let sum_out = v(ssp) - v(ssn)
let sum_before_at = 4n
let sum_tap_at = 24n
let sum_x1_at = 44n
let sum_x2_at = 64n
let sum_step = 2 * 10m
let sum_k0_nominal = 0.375 / 2.8
let sum_c2_nominal = 3.43 / 2.8
.include @SUM_CONTROL@
let sum_out_step = sum_out_after - sum_out_before
let sum_tap_step = sum_tap_after - sum_tap_before
print sum_tau
print sum_weight_x1
print sum_weight_x2
print sum_weight_tap
print sum_out_step
print sum_tap_step
.endc
.end
"""


def noise_deck(corner, bench=ROOT / "benches" / "noise.sp"):
    """The noise bench's own deck on the corner's header and cells."""
    text = deck.assemble(bench, corner)
    if "print in_uvrms" not in text or "\nnoise " not in text:
        raise BlockError(f"{bench} no longer has the form this run expects (a noise analysis and in_uvrms)")
    return text


def fill(template, corner, **values):
    text = template.replace("@HEADER@", str(corner.header)).replace("@NETLIST@", str(corner.netlist))
    text = text.replace("@SUM_CONTROL@", str(ROOT / "benches" / "include" / "sum_weights.ctl"))
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise BlockError(f"deck left unfilled: {', '.join(left)}")
    return text


def alternating_input(first_edge, cycles, level=1e-3):
    """PWL points of a differential input that alternates in sign, stepping on falling clock edges."""
    points = [(0.0, level)]
    for cycle in range(1, cycles):
        step = first_edge + (cycle - 0.5) * PERIOD
        value = level if cycle % 2 == 0 else -level
        points += [(step, -value), (step + 100e-12, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def need(found, names, run):
    """The named figures as numbers; a missing or garbled one raises."""
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{run}: ngspice printed no {', '.join(missing)}")
    values = []
    for name in names:
        try:
            value = float(found[name])
        except ValueError:
            raise BlockError(f"{run}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{run}: {name} = {found[name]} is not finite")
        values.append(value)
    return values


# INTEGRATOR FIT
# Bands as shares of the clock frequency: the low end for the DC gain, the mid band for the gain,
# where neither the leak nor the lag shows, and the top two octaves for the lag. Towards the clock
# the transistor integrators leave a one-pole lag, in magnitude above a quarter of it and in phase
# above half of it, so the misfit is judged below those and only reported at the clock.
LOW_BAND = (0, 1e-4)
MID_BAND = (1 / 640, 1 / 32)
LAG_BAND = (1 / 16, 1.001)
MAGNITUDE_TOP = 1 / 4
PHASE_CHECK = (1 / 64, 1 / 2)
MAGNITUDE_MISFIT = 0.10
PHASE_MISFIT_DEG = 3.0
FIT_ROUNDS = 8


def integrator(frequency, gain, dc_gain, lag, clock_hz=CLOCK_HZ):
    """H(s) = (a/T) / (s + a/(T A)) / (1 + s tau)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    period = 1 / clock_hz
    return (gain / period) / (s + gain / (period * dc_gain)) / (1 + s * lag)


def fit_integrator(frequency, response, clock_hz=CLOCK_HZ):
    """Gain a, DC gain A and lag tau (s) of the one-pole integrator that matches a response.

    a comes from the magnitude in the mid band, A from the magnitude at the low end and tau from
    the excess phase up to the clock frequency, each with the other two from the round before.
    tau is the mean of each point's own tan(phase) / omega, so that every point of the sweep counts
    alike. Returns a, A, tau, the largest misfit in magnitude up to a quarter of the clock (a share)
    and in phase up to half of it (degrees), and the response against the fit at the top frequency
    in magnitude (a share above or below) and phase (degrees, a lead positive).
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise BlockError("frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise BlockError("the response holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or np.any(response == 0):
        raise BlockError("the response is not a sweep of rising frequency with nonzero values")
    keep = (frequency > 0) & (frequency <= LAG_BAND[1] * clock_hz)
    frequency, response = frequency[keep], response[keep]
    bands = [(frequency >= low * clock_hz) & (frequency <= high * clock_hz)
             for low, high in (LOW_BAND, MID_BAND, LAG_BAND, PHASE_CHECK)]
    if any(np.count_nonzero(band) < 3 for band in bands) or frequency[-1] < 0.9 * clock_hz:
        raise BlockError("the response does not cover the low end, the mid band and the phase up to "
                         "the clock frequency with three points each")
    low, mid, top, checked = bands
    omega = 2 * math.pi * frequency
    period = 1 / clock_hz

    phase = np.angle(response[mid])
    if not np.all(np.abs(phase + math.pi / 2) < math.pi / 4):
        raise BlockError("the response does not integrate with a positive sign "
                         f"(phase {np.degrees(np.median(phase)):.0f} deg in the mid band)")

    pole, lag = 0.0, 0.0
    for _ in range(FIT_ROUNDS):
        s = 1j * omega
        gain = float(np.mean(np.abs(response[mid] * (s[mid] + pole) * (1 + s[mid] * lag)))) * period
        squares = (gain / period) ** 2 / np.abs(response[low] * (1 + s[low] * lag)) ** 2 - omega[low] ** 2
        if np.mean(squares) <= 0:
            raise BlockError("the low end shows no finite DC gain")
        pole = math.sqrt(float(np.mean(squares)))
        excess = -np.unwrap(np.angle(response[top])) - np.arctan(omega[top] / pole)
        if np.any(np.abs(excess) >= math.pi / 2):
            raise BlockError("the excess phase reaches 90 degrees below the clock frequency")
        lag = float(np.mean(np.tan(excess) / omega[top]))
    dc_gain = gain / (period * pole)

    ratio = response / integrator(frequency, gain, dc_gain, lag, clock_hz)
    magnitude = np.abs(np.abs(ratio[frequency <= MAGNITUDE_TOP * clock_hz]) - 1)
    phase_misfit = np.degrees(np.abs(np.angle(ratio[checked])))
    return (gain, dc_gain, lag, float(magnitude.max()), float(phase_misfit.max()), float(abs(ratio[-1]) - 1),
            float(np.degrees(np.angle(ratio[-1]))))


def integrator_parameters(path, run, clock_hz=CLOCK_HZ):
    frequency, real, imaginary = measure.read_table(path, 2)
    gain, dc_gain, lag, *misfit = fit_integrator(frequency, real + 1j * imaginary, clock_hz)
    magnitude, phase = misfit[:2]
    if magnitude > MAGNITUDE_MISFIT or phase > PHASE_MISFIT_DEG:
        raise BlockError(f"{run}: the one-pole integrator misses the response by {magnitude:.1%} in "
                         f"magnitude up to {MAGNITUDE_TOP * clock_hz / 1e6:.0f} MHz or {phase:.1f} deg "
                         f"in phase up to {PHASE_CHECK[1] * clock_hz / 1e6:.0f} MHz, against "
                         f"{MAGNITUDE_MISFIT:.0%} and {PHASE_MISFIT_DEG:.0f} deg")
    return gain, dc_gain, lag, tuple(misfit)


# TIMING

def edge_pairs(time, first, second, first_level, second_level, skip=0.0):
    """Each crossing of the first signal after skip, with the first crossing of the second that follows it.

    Returns two lists of (first time, second time, second rises), for the first signal rising and falling.
    """
    pairs = ([], [])
    rising_second = measure.crossings(time, second, second_level, rising=True)
    falling_second = measure.crossings(time, second, second_level, rising=False)
    for direction, rising in ((0, True), (1, False)):
        for start in measure.crossings(time, first, first_level, rising=rising):
            if start < skip:
                continue
            up = rising_second[rising_second > start]
            down = falling_second[falling_second > start]
            if len(up) == 0 and len(down) == 0:
                continue
            if len(down) == 0 or (len(up) and up[0] < down[0]):
                pairs[direction].append((start, up[0], True))
            else:
                pairs[direction].append((start, down[0], False))
    return pairs


def clock_to_output(time, clock, output, vdd, skip=0.0, least=2):
    """Mean delay from the rising clock edge that decides to the output's crossing of half supply.

    The deciding edge is the last rising edge before the output changes, since the flip-flop retimes
    on the falling edge between them. Returns the means for a rising and a falling output.
    """
    time, clock, output = (np.asarray(values, dtype=float) for values in (time, clock, output))
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    if len(edges) == 0:
        raise BlockError("the clock has no rising edge")
    means = []
    for rising in (True, False):
        delays = []
        for change in measure.crossings(time, output, vdd / 2, rising=rising):
            before = edges[edges < change]
            if change < skip or len(before) == 0:
                continue
            delays.append(change - before[-1])
        if len(delays) < least:
            raise BlockError(f"the output {'rises' if rising else 'falls'} {len(delays)} times, "
                             f"{least} needed")
        means.append(float(np.mean(delays)))
    return tuple(means)


def switch_timing(time, q, tap, vdd, skip=0.0, least=2):
    """Delay from Q at half supply to the switched nodes' mid-swing, and the edge as a linear ramp.

    Q high pulls the differential switched node down. The levels are the node's values where Q
    changes, settled since the cycle before. The edge is the 10 to 90 % time over 0.8. Returns the
    delays and the ramps for Q rising and falling.
    """
    time, q, tap = (np.asarray(values, dtype=float) for values in (time, q, tap))
    starts = np.concatenate([measure.crossings(time, q, vdd / 2, rising=rising) for rising in (True, False)])
    starts = starts[starts >= skip]
    if len(starts) < 2 * least:
        raise BlockError(f"Q changes {len(starts)} times, {2 * least} needed")
    settled = np.interp(starts, time, tap)
    middle = (settled.max() + settled.min()) / 2
    high, low = settled[settled > middle], settled[settled <= middle]
    if len(high) == 0 or len(low) == 0 or high.mean() - low.mean() < 0.1:
        raise BlockError("the switched nodes do not swing")
    high, low = float(high.mean()), float(low.mean())
    middle = (high + low) / 2
    tenth, ninetieth = low + 0.1 * (high - low), low + 0.9 * (high - low)
    delays, ramps = [], []
    for pairs, tap_rises in zip(edge_pairs(time, q, tap, vdd / 2, middle, skip), (False, True)):
        if len(pairs) < least:
            raise BlockError(f"Q {'rises' if not tap_rises else 'falls'} {len(pairs)} times, {least} needed")
        delay, ramp = [], []
        for start, mid, rises in pairs:
            if rises != tap_rises:
                raise BlockError("the switched node moves the wrong way: Q high must pull it down")
            first_level, last_level = (tenth, ninetieth) if rises else (ninetieth, tenth)
            begin = measure.crossings(time, tap, first_level, rising=rises)
            end = measure.crossings(time, tap, last_level, rising=rises)
            begin, end = begin[begin <= mid], end[end >= mid]
            if len(begin) == 0 or len(end) == 0:
                raise BlockError(f"the switched node's edge at {mid * 1e9:.2f} ns is cut off")
            delay.append(mid - start)
            ramp.append((end[0] - begin[-1]) / 0.8)
        delays.append(float(np.mean(delay)))
        ramps.append(float(np.mean(ramp)))
    return tuple(delays), tuple(ramps)


# LEVELS

def dac_levels(high_current, low_current, full_scale_current):
    """Feedback f in U for Q high and low, from the DAC's differential current into the virtual grounds.

    A positive input drives current into the P virtual ground, and the feedback opposes it, so a
    decision of one must draw current out: f = -I / I_fs.
    """
    if not full_scale_current > 0:
        raise BlockError("the full-scale input current is not positive")
    return -high_current / full_scale_current, -low_current / full_scale_current


def resonator_gain(a1, input_current, input_voltage, x2_current, x2_voltage):
    """g = a1 Rin_total / Rg, from the differential currents into the same virtual grounds.

    The resonator is crossed, so x2 draws current out of the side that the input feeds, and g is
    positive for negative feedback.
    """
    if input_current == 0 or input_voltage == 0 or x2_voltage == 0:
        raise BlockError("the resonator's gain needs a nonzero input and x2")
    return a1 * (-x2_current / x2_voltage) / (input_current / input_voltage)


def direct_weight(sum_step, dac_high, dac_low):
    """Sum node volts per U of feedback, from the sum's step when Q rises; f enters with a minus sign."""
    if dac_high == dac_low:
        raise BlockError("the DAC has one level")
    return -sum_step / (dac_high - dac_low)


def noise_density(in_uvrms, band=BAND_HZ):
    """White input noise in U per root hertz whose power over the band equals the .noise figure."""
    return in_uvrms * 1e-6 / UNIT_V / math.sqrt(band[1] - band[0])


# CHECKS

def check_parameters(params, noise=True):
    missing = [name for name in NAMES if name not in params]
    extra = [name for name in params if name not in NAMES]
    if missing or extra:
        raise BlockError(f"parameters missing {missing}, unknown {extra}")
    if not params["dac_high"] > 0 > params["dac_low"]:
        raise BlockError(f"dac_high = {params['dac_high']:.4g} and dac_low = {params['dac_low']:.4g}: the DAC's "
                         "feedback has the wrong sign, as with its references swapped")
    for name in NAMES:
        value = params[name]
        if not math.isfinite(value):
            raise BlockError(f"{name} = {value} is not a finite number")
        low, high = RANGES[name]
        if name == "noise_density" and not noise:
            low, high = 0, 0
        if not low <= value <= high:
            raise BlockError(f"{name} = {value:.6g} lies outside {low:.4g} to {high:.4g}")
    if params["noise_density"] <= 0 and noise:
        raise BlockError("noise_density is zero with the noise run in")


# PARAMETER FILE

def views(netlist):
    """Which cells of the netlist are extracted layouts, from the comments that signoff writes."""
    extracted = re.findall(r"^\* (\w+), extracted", Path(netlist).read_text(), re.M)
    return ", ".join(extracted) + " extracted" if extracted else "no cell extracted"


def save_params(corner, params, sources, command):
    """Writes params.txt in the corner's folder and reads it back."""
    path = corner.folder / "params.txt"
    header = [f"Loop model parameters from block runs at {corner.name} ({command}), transistors with "
              f"{views(corner.netlist)}, the other cells schematic", ""]
    header += [f"{name}: {sources[name]}" for name in NAMES]
    try:
        loop_model.write_params(params, path, header)
        again = loop_model.read_params(path)
    except loop_model.ModelError as error:
        raise BlockError(f"parameter file: {error}") from None
    if again != params:
        raise BlockError(f"{path} does not read back as written")
    return path


# BLOCK RUNS

TIMING_CYCLES = 12
TIMING_SKIP_CYCLES = 4
FIRST_EDGE = 5e-9


def run_integrator(corner, name, template):
    log = deck.run_deck(corner, name, fill(template, corner))
    offset, common = need(figures(log), ("out_dc_v", "out_cm_v"), name)
    if abs(offset) > 0.05 or abs(common) > 0.1:
        raise BlockError(f"{name}: operating point off, output {offset * 1e3:.1f} mV differential, "
                         f"{common * 1e3:.1f} mV from VCM")
    return integrator_parameters(corner.folder / name / "response.txt", name)


def run_levels(corner):
    log = deck.run_deck(corner, "levels", fill(LEVELS_DECK, corner))
    names = ("input_v", "input_a", "x2_v", "resonator_a", "dac_high_a", "dac_low_a", "x2_dac_high_a",
             "x2_dac_low_a")
    return dict(zip(names, need(figures(log), names, "levels")))


def run_timing(corner):
    stop = FIRST_EDGE + TIMING_CYCLES * PERIOD
    text = fill(TIMING_DECK, corner, FIRST_EDGE=f"{FIRST_EDGE:.6g}", HIGH=f"{PERIOD / 2 - 100e-12:.6g}",
                PERIOD=f"{PERIOD:.6g}", PATTERN=alternating_input(FIRST_EDGE, TIMING_CYCLES + 1),
                STOP=f"{stop:.6g}")
    deck.run_deck(corner, "timing", text)
    time, clock, q, tap = measure.read_table(corner.folder / "timing" / "timing.txt", 3)
    skip = FIRST_EDGE + TIMING_SKIP_CYCLES * PERIOD
    quant = clock_to_output(time, clock, q, corner.vdd, skip)
    delays, ramps = switch_timing(time, q, tap, corner.vdd, skip)
    return quant, delays, ramps


def run_sum(corner):
    log = deck.run_deck(corner, "sum", fill(SUM_DECK, corner))
    names = ("sum_tau", "sum_weight_x1", "sum_weight_x2", "sum_weight_tap", "sum_out_step", "sum_tap_step")
    return dict(zip(names, need(figures(log), names, "sum")))


def run_noise(corner):
    log = deck.run_deck(corner, "noise", noise_deck(corner))
    (in_uvrms,) = need(figures(log), ("in_uvrms",), "noise")
    return in_uvrms


def measure_parameters(corner, noise=True, jobs=2):
    """Runs every block deck at the corner and returns the loop model's parameters and their sources."""
    runs = {
        "integ1": lambda: run_integrator(corner, "integ1", INTEG1_DECK),
        "integ2": lambda: run_integrator(corner, "integ2", INTEG2_DECK),
        "levels": lambda: run_levels(corner),
        "timing": lambda: run_timing(corner),
        "sum": lambda: run_sum(corner),
    }
    if noise:
        runs = {"noise": lambda: run_noise(corner), **runs}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run) for name, run in runs.items()}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BlockError, measure.MeasureError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise BlockError("block runs failed at " + corner.name + ":\n" + "\n".join(failures))
    return combine(results, noise)


def misfit_text(misfit):
    magnitude, phase, top_magnitude, top_phase = misfit
    return (f"(misfit {magnitude:.1%} up to {MAGNITUDE_TOP * CLOCK_HZ / 1e6:.0f} MHz and {phase:.1f} deg up to "
            f"{PHASE_CHECK[1] * CLOCK_HZ / 1e6:.0f} MHz; at the clock the response is {top_magnitude:+.1%} "
            f"and {top_phase:+.1f} deg off the fit)")


def combine(results, noise=True):
    a1, dc_gain1, lag1, misfit1 = results["integ1"]
    a2, dc_gain2, lag2, misfit2 = results["integ2"]
    levels = results["levels"]
    (quant_rise, quant_fall), dac_delays, dac_ramps = results["timing"]
    total = results["sum"]

    full_scale = levels["input_a"] / levels["input_v"] * UNIT_V
    sneak = (levels["x2_dac_high_a"] - levels["dac_high_a"] + levels["x2_dac_low_a"] - levels["dac_low_a"]) / 2
    x2_current = levels["resonator_a"] + sneak
    dac_high, dac_low = dac_levels(levels["dac_high_a"], levels["dac_low_a"], full_scale)
    params = {
        "clock_hz": CLOCK_HZ,
        "a1": a1, "dc_gain1": dc_gain1, "lag1_ns": lag1 * 1e9,
        "a2": a2, "dc_gain2": dc_gain2, "lag2_ns": lag2 * 1e9,
        "g": resonator_gain(a1, levels["input_a"], levels["input_v"], x2_current, levels["x2_v"]),
        "weight_x1": total["sum_weight_x1"] * UNIT_V,
        "weight_x2": total["sum_weight_x2"] * UNIT_V,
        "weight_direct": direct_weight(total["sum_out_step"], dac_high, dac_low),
        "sum_tau_ns": total["sum_tau"] * 1e9,
        "quant_delay_ns": (quant_rise + quant_fall) / 2 * 1e9,
        "dac_delay_ns": sum(dac_delays) / 2 * 1e9,
        "dac_edge_ns": sum(dac_ramps) / 2 * 1e9,
        "dac_high": dac_high,
        "dac_low": dac_low,
        "noise_density": noise_density(results["noise"]) if noise else 0.0,
    }
    rin = UNIT_V / full_scale
    rg = -levels["x2_v"] / x2_current
    resonator_rg = -levels["x2_v"] / levels["resonator_a"]
    sources = {
        "clock_hz": "the clock of every bench",
        "a1": "integ1 AC fit, mid band " + misfit_text(misfit1),
        "dc_gain1": "integ1 AC fit, low end",
        "lag1_ns": "integ1 AC fit, excess phase up to the clock",
        "a2": "integ2 AC fit, mid band " + misfit_text(misfit2),
        "dc_gain2": "integ2 AC fit, low end",
        "lag2_ns": "integ2 AC fit, excess phase up to the clock",
        "g": (f"levels, a1 Rin_total / Rg with Rin_total {rin:.1f} Ohm and Rg {rg / 1e6:.4f} MOhm, the "
              f"resonator's {resonator_rg / 1e6:.4f} MOhm with the sum node's path through the switched "
              f"nodes"),
        "weight_x1": "sum, per U of x1",
        "weight_x2": "sum, per U of x2",
        "weight_direct": (f"sum, the sum node's step of {total['sum_out_step'] * 1e3:.2f} mV when Q rises "
                          f"(switched nodes {total['sum_tap_step']:+.4f} V times their weight "
                          f"{total['sum_weight_tap']:.5f}) over dac_high - dac_low, negated"),
        "sum_tau_ns": "sum, switched node mid-swing to 63.2 % of the sum's step",
        "quant_delay_ns": f"timing, Q rising {quant_rise * 1e9:.3f} ns, falling {quant_fall * 1e9:.3f} ns",
        "dac_delay_ns": f"timing, Q rising {dac_delays[0] * 1e9:.3f} ns, falling {dac_delays[1] * 1e9:.3f} ns",
        "dac_edge_ns": f"timing, Q rising {dac_ramps[0] * 1e9:.3f} ns, falling {dac_ramps[1] * 1e9:.3f} ns",
        "dac_high": "levels, DAC current into VCM over the full-scale input's, 0.4 V over Rin_total",
        "dac_low": "levels, DAC current into VCM over the full-scale input's, 0.4 V over Rin_total",
        "noise_density": (f"noise, {results['noise']:.3f} uVrms from 1 kHz to 500 kHz" if noise
                          else "noise run left out"),
    }
    check_parameters(params, noise)
    return params, sources


def run(noise=True, jobs=2, environ=None, command=None):
    """Block runs at signoff's corner; writes params.txt in SIGNOFF_DIR and returns the parameters."""
    corner = Corner.from_environment(environ)
    params, sources = measure_parameters(corner, noise, jobs)
    save_params(corner, params, sources, command or " ".join(["python3"] + sys.argv))
    return params


def main():
    try:
        params = run(noise="--no-noise" not in sys.argv[1:])
    except (BlockError, measure.MeasureError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
