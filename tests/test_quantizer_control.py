import pytest

from spice_control import include, run_deck

VDD = 1.2
PERIOD = 10e-9
FIRST = 20e-9
EDGE = 100e-12


class Wave:
    """A logic waveform from 0 to VDD with linear 100 ps edges, for a PWL source."""

    def __init__(self, level):
        self.points = [(0.0, level * VDD)]
        self.level = level

    def to(self, level, start):
        if level == self.level:
            return
        assert start > self.points[-1][0]
        self.points += [(start, self.level * VDD), (start + EDGE, level * VDD)]
        self.level = level

    def source(self, name, node):
        pairs = " ".join(f"{time:.6e} {value:.6e}" for time, value in self.points)
        return f"{name} {node} 0 pwl({pairs})"


def deck(signs, delays, bar_delays, samples, releases, wrong=(), equal=()):
    """A quantizer's pins over len(signs) cycles.

    Cycle n decides the sign of the input at its rising edge. Q reaches half supply delays[n] after
    the falling clock edge, QB bar_delays[n] after it, the flip-flop's clock falls through 10 % at
    samples[n] after the rising edge and the latch's low side rises through 10 % at releases[n].
    Cycles in wrong give Q the wrong decision, cycles in equal leave QB equal to Q.
    """
    clock, q, qb, sample_clock = Wave(0), Wave(0), Wave(1), Wave(1)
    latch_p, latch_n = Wave(1), Wave(1)
    inputs = [(0.0, 0.0)]
    for n, sign in enumerate(signs):
        rise = FIRST + n * PERIOD
        fall = rise + PERIOD / 2
        inputs += [(rise - PERIOD / 2, inputs[-1][1]), (rise - PERIOD / 2 + EDGE, 0.01 * sign)]
        clock.to(1, rise - EDGE / 2)
        clock.to(0, fall - EDGE / 2)
        bit = int((sign > 0) != (n in wrong))
        q.to(bit, fall + delays[n] - EDGE / 2)
        qb.to(bit if n in equal else 1 - bit, fall + bar_delays[n] - EDGE / 2)
        sample_clock.to(0, rise + samples[n] - 0.9 * EDGE)
        sample_clock.to(1, rise + PERIOD - 1e-9)
        low = latch_n if sign > 0 else latch_p
        low.to(0, rise + 0.5e-9)
        low.to(1, rise + releases[n] - 0.1 * EDGE)
    stop = FIRST + (len(signs) + 1) * PERIOD
    pairs = " ".join(f"{time:.6e} {value:.6e}" for time, value in inputs)
    lines = ["quantizer pins, known timing", f"vdd vdd 0 {VDD}", f"vd vd 0 pwl({pairs})",
             clock.source("vclk", "clk"), q.source("vq", "q"), qb.source("vqb", "qb"),
             sample_clock.source("vck", "ck"), latch_p.source("vlp", "lp"), latch_n.source("vln", "ln"),
             "rload q 0 1meg",
             ".control", f"tran 5p {stop:.6e}",
             f"let quant_period = {PERIOD}", f"let quant_first = {FIRST}", f"let quant_cycles = {len(signs)}",
             "let quant_supply = v(vdd)[0]",
             "let quant_clock = v(clk)", "let quant_q = v(q)", "let quant_qb = v(qb)", "let quant_input = v(vd)",
             "let quant_sample_clock = v(ck)", "let quant_latch_p = v(lp)", "let quant_latch_n = v(ln)",
             include("quantizer_timing.ctl"),
             "print quant_errors quant_toggles quant_delay quant_delay_lost quant_hold quant_hold_lost",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


SIGNS = [1, -1, -1, 1, -1, 1]
# Q toggles on cycles 0, 1, 3, 4 and 5.
SMALL_DELAYS = [200e-12, 210e-12, 900e-12, 220e-12, 205e-12, 215e-12]
SAMPLES = [5.2e-9] * 6
RELEASES = [5.9e-9, 5.95e-9, 6.0e-9, 5.92e-9, 5.97e-9, 5.93e-9]


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_delay_and_hold_either_order(tmp_path, worst_first):
    # The long delay is on QB in one order and on Q in the other, and cycle 2, which does not
    # toggle, has a longer Q delay that must not count. The short hold moves with it.
    q_delays = list(SMALL_DELAYS)
    bar_delays = list(SMALL_DELAYS)
    releases = list(RELEASES)
    if worst_first:
        bar_delays[0] = 400e-12
        releases[0] = 5.5e-9
    else:
        q_delays[5] = 400e-12
        releases[5] = 5.5e-9
    figures, _ = run_deck(tmp_path, deck(SIGNS, q_delays, bar_delays, SAMPLES, releases))
    assert figures["quant_errors"] == 0
    assert figures["quant_toggles"] == 5
    assert figures["quant_delay_lost"] == 0
    assert figures["quant_hold_lost"] == 0
    assert figures["quant_delay"] == pytest.approx(400e-12, abs=2e-12)
    assert figures["quant_hold"] == pytest.approx(300e-12, abs=2e-12)


def test_wrong_decisions_are_counted(tmp_path):
    figures, _ = run_deck(tmp_path, deck(SIGNS, SMALL_DELAYS, SMALL_DELAYS, SAMPLES, RELEASES, wrong={4}, equal={1}))
    assert figures["quant_errors"] == 2        # cycle 4 wrong, cycle 1 with QB equal to Q


def test_output_later_than_the_next_edge_is_an_error(tmp_path):
    # Q that reaches half supply only after the next rising edge holds the old decision there.
    delays = list(SMALL_DELAYS)
    bar_delays = list(SMALL_DELAYS)
    delays[3] = bar_delays[3] = 5.2e-9
    figures, _ = run_deck(tmp_path, deck(SIGNS, delays, bar_delays, SAMPLES, RELEASES))
    assert figures["quant_errors"] >= 1
