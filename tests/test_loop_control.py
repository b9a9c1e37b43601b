import cmath
import math

import numpy as np
import pytest

from spice_control import include, run_deck

R = 100e3                 # output resistance a side, with the same load on the feedback side
FEEDBACK_R = 1e3

# The sweep of tian_loop.ctl
FREQUENCIES = np.logspace(4, 10, 241)


# IDEAL LOOP
# A differential gm stage with an RC output pole drives the probes. The feedback side is buffered
# into a chain of RC sections that returns to the gm stage's inputs, and a second gm senses the
# feedback side's common mode through one more RC section. Both return ratios are then exact.

def loop_deck(gm, output_pole, sections, cm_gm, cm_pole, body):
    lines = ["ideal differential loop with common-mode feedback",
             f"gop xp 0 gp gn {gm}", f"gon xn 0 gn gp {gm}"]
    for side in "pn":
        lines += [f"ro{side} x{side} 0 {2 * R}", f"rl{side} fb{side} 0 {2 * R}",
                  f"co{side} x{side} 0 {1 / (2 * math.pi * output_pole * R)}"]
    lines += ["bcm cms_src 0 v=(v(fbp)+v(fbn))/2", f"rcm cms_src cms {FEEDBACK_R}",
              f"ccm cms 0 {1 / (2 * math.pi * cm_pole * FEEDBACK_R)}",
              f"gcp xp 0 cms 0 {cm_gm}", f"gcn xn 0 cms 0 {cm_gm}",
              "vpp xp fbp dc 0 ac 0", "vpn xn fbn dc 0 ac 0", "iip 0 fbp dc 0 ac 0", "iin 0 fbn dc 0 ac 0"]
    previous = {"p": "fbp", "n": "fbn"}
    for index, (kind, corner) in enumerate(sections):
        capacitance = 1 / (2 * math.pi * corner * FEEDBACK_R)
        for side in "pn":
            buffered = f"b{index}{side}"
            out = f"g{side}" if index == len(sections) - 1 else f"s{index}{side}"
            lines.append(f"e{index}{side} {buffered} 0 {previous[side]} 0 1")
            if kind == "low":
                lines += [f"r{index}{side} {buffered} {out} {FEEDBACK_R}", f"c{index}{side} {out} 0 {capacitance}"]
            elif kind == "lead":
                lines += [f"r{index}{side} {buffered} {out} {99 * FEEDBACK_R}",
                          f"c{index}{side} {buffered} {out} {capacitance / 99}",
                          f"rg{index}{side} {out} 0 {FEEDBACK_R}"]
            else:
                lines += [f"c{index}{side} {buffered} {out} {capacitance}", f"r{index}{side} {out} 0 {FEEDBACK_R}"]
            previous[side] = out
    return "\n".join(lines + [".control", include("tian_loop.ctl")] + body + [".endc", ".end"]) + "\n"


def margins(mode):
    lines = [f"let loop_gain = loop_{mode}", include("loop_margin.ctl"),
             f"let {mode}_found = loop_found", f"print {mode}_found",
             "if loop_found",
             f"  let {mode}_pm = loop_pm_deg", f"  let {mode}_ugf = loop_ugf", f"  print {mode}_pm {mode}_ugf",
             "end",
             f"let {mode}_peak = loop_closed_peak_db", f"print {mode}_peak"]
    return lines


def return_ratio(gain, output_pole, sections):
    """The analytic return ratio on a frequency grid."""
    def at(frequency):
        s = 2j * math.pi * frequency
        value = gain / (1 + s / (2 * math.pi * output_pole))
        for kind, corner in sections:
            w = 2 * math.pi * corner
            if kind == "low":
                value *= 1 / (1 + s / w)
            elif kind == "lead":
                value *= 0.01 * (1 + s / w) / (1 + s / (100 * w))
            else:
                value *= (s / w) / (1 + s / w)
        return value
    return at


def expected(ratio, grid=FREQUENCIES):
    """Last falling unity crossing, margin from the unwrapped phase, and closed-loop peaking."""
    fine = np.logspace(4, 10, 200001)
    values = np.array([ratio(f) for f in fine])
    magnitude = np.abs(values)
    phase = np.degrees(np.unwrap(np.angle(values)))
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    top = np.argmax(np.abs([ratio(f) for f in grid]))
    reference = abs(ratio(grid[top]) / (1 + ratio(grid[top])))
    above = fine >= grid[top]
    closed = np.abs(values / (1 + values))[above] / reference
    margin = 180 + phase[falling]
    margin -= 360 * math.ceil((margin - 180) / 360)
    return fine[falling], margin, 20 * math.log10(max(closed.max(), 1.0))


def second_order_peak_db(zeta):
    return -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))


# TWO-POLE LOOPS
# Differential: 60 dB, poles at 10 kHz and 4.17 MHz, closed-loop damping 0.32.
# Common mode: 49.5 dB, poles at 10 kHz and 3 MHz, closed-loop damping 0.50.
# The two differ so that a swapped mode shows.

GM = 5e-3
CM_GM = 3e-3


def two_pole_case():
    dm_pole, cm_pole = 4.17e6, 3e6
    deck = loop_deck(GM, 10e3, [("low", dm_pole)], CM_GM, cm_pole, margins("dm") + margins("cm"))
    dm = return_ratio(2 * GM * R, 10e3, [("low", dm_pole)])
    cm = return_ratio(CM_GM * R, 10e3, [("low", cm_pole)])
    return deck, dm, cm


def damping(gain, first, second):
    return (first + second) / (2 * math.sqrt(first * second * (1 + gain)))


def test_two_pole_loops_known_margin_and_peaking(tmp_path):
    deck, dm, cm = two_pole_case()
    figures, _ = run_deck(tmp_path, deck)
    for mode, ratio, gain, pole in (("dm", dm, 2 * GM * R, 4.17e6), ("cm", cm, CM_GM * R, 3e6)):
        ugf, margin, peak = expected(ratio)
        zeta = damping(gain, 10e3, pole)
        assert peak == pytest.approx(second_order_peak_db(zeta), abs=0.02)
        assert figures[f"{mode}_found"] == 1
        assert figures[f"{mode}_ugf"] == pytest.approx(ugf, rel=0.01)
        assert figures[f"{mode}_pm"] == pytest.approx(margin, abs=0.3)
        assert figures[f"{mode}_peak"] == pytest.approx(peak, abs=0.1)
    assert damping(2 * GM * R, 10e3, 4.17e6) == pytest.approx(0.32, abs=0.01)
    assert damping(CM_GM * R, 10e3, 3e6) == pytest.approx(0.50, abs=0.01)
    assert figures["dm_pm"] == pytest.approx(35.7, abs=0.5)
    assert figures["cm_pm"] == pytest.approx(52.1, abs=0.5)


def test_margin_past_minus_180_reads_negative(tmp_path):
    # Four poles at 1 MHz and a loop gain of 12 cross 0 dB at -230 degrees. The wrapped phase
    # would read +130 there, and 180 - abs(phase) would give +50.
    sections = [("low", 1e6)] * 3
    gain = 12.0
    deck = loop_deck(gain / (2 * R), 1e6, sections, CM_GM, 2e6, margins("dm"))
    figures, _ = run_deck(tmp_path, deck)
    ugf, margin, _ = expected(return_ratio(gain, 1e6, sections))
    assert margin == pytest.approx(-50.0, abs=0.2)
    assert figures["dm_found"] == 1
    assert figures["dm_pm"] == pytest.approx(margin, abs=0.3)
    assert figures["dm_ugf"] == pytest.approx(ugf, rel=0.01)


def test_loop_starting_past_minus_180_reads_within_one_turn(tmp_path):
    # Three poles at 1 and 2 kHz put the phase at -194.7 degrees at the sweep's first frequency,
    # 10 kHz, whose principal value is +165.3. Two lead sections at 20 kHz bring it back to
    # -113.8 degrees at the crossing near 295 kHz. Unwrapped from the first frequency, the
    # crossing would read 426.2 degrees of margin.
    sections = [("low", 1e3), ("low", 2e3), ("lead", 20e3), ("lead", 20e3)]
    gain = 6e8
    deck = loop_deck(gain / (2 * R), 1e3, sections, CM_GM, 2e6, margins("dm"))
    figures, _ = run_deck(tmp_path, deck)
    ugf, margin, _ = expected(return_ratio(gain, 1e3, sections))
    assert ugf == pytest.approx(295e3, rel=0.01)
    assert margin == pytest.approx(66.2, abs=0.1)
    assert figures["dm_found"] == 1
    assert figures["dm_ugf"] == pytest.approx(ugf, rel=0.01)
    assert figures["dm_pm"] == pytest.approx(margin, abs=0.3)


def test_band_pass_loop_reads_its_last_crossing(tmp_path):
    # As around an integrator: 40 dB between a 3 MHz high-pass and a 5 MHz pole, rising through
    # 0 dB near 30 kHz and falling through it near 330 MHz. The margin and the peaking belong to
    # the falling crossing.
    sections = [("high", 3e6), ("low", 300e6)]
    deck = loop_deck(100 / (2 * R), 5e6, sections, CM_GM, 3e6, margins("dm"))
    figures, _ = run_deck(tmp_path, deck)
    ugf, margin, peak = expected(return_ratio(100, 5e6, sections))
    assert ugf == pytest.approx(334e6, rel=0.01)
    assert margin == pytest.approx(43.3, abs=0.1)
    assert peak == pytest.approx(2.79, abs=0.02)
    assert figures["dm_found"] == 1
    assert figures["dm_ugf"] == pytest.approx(ugf, rel=0.01)
    assert figures["dm_pm"] == pytest.approx(margin, abs=0.3)
    assert figures["dm_peak"] == pytest.approx(peak, abs=0.1)


def test_margin_is_read_at_the_last_crossing(tmp_path):
    # Two lead sections lift the loop gain back above 0 dB: it falls through 0 dB near 100 kHz,
    # rises near 10 MHz and falls again near 1 GHz, where the margin belongs.
    sections = [("lead", 1e6), ("lead", 1e6), ("low", 1e9)]
    deck = loop_deck(1e5 / (2 * R), 10e3, sections, CM_GM, 3e6, margins("dm"))
    figures, _ = run_deck(tmp_path, deck)
    ugf, margin, _ = expected(return_ratio(1e5, 10e3, sections))
    assert ugf > 300e6
    assert figures["dm_found"] == 1
    assert figures["dm_ugf"] == pytest.approx(ugf, rel=0.01)
    assert figures["dm_pm"] == pytest.approx(margin, abs=0.3)


def test_loop_below_0_db_has_no_margin(tmp_path):
    deck = loop_deck(0.4 / (2 * R), 10e3, [("low", 1e6)], CM_GM, 2e6, margins("dm"))
    figures, log = run_deck(tmp_path, deck)
    assert figures["dm_found"] == 0
    assert "dm_pm" not in figures


def test_tian_reads_each_mode_from_its_own_injection(tmp_path):
    # With the common-mode feedback down to a gain of 0.1, the common-mode loop has no crossing
    # and the differential one is untouched.
    deck = loop_deck(GM, 10e3, [("low", 4.17e6)], 0.1 / R, 3e6, margins("dm") + margins("cm"))
    figures, _ = run_deck(tmp_path, deck)
    assert figures["cm_found"] == 0
    assert figures["dm_found"] == 1
    assert figures["dm_pm"] == pytest.approx(expected(return_ratio(2 * GM * R, 10e3, [("low", 4.17e6)]))[1], abs=0.3)
