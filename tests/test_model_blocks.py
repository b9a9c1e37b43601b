import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402

CLOCK = 64e6
PERIOD = 1 / CLOCK


# INTEGRATOR FIT

def sweep():
    """The AC sweep of the block runs: 40 points a decade from 1 kHz, ending at the clock frequency."""
    count = int(math.floor(40 * math.log10(CLOCK / 1e3)))
    return np.append(1e3 * 10 ** (np.arange(count + 1) / 40), CLOCK)


def write_response(path, frequency, response):
    rows = [f"{f:.10e} {h.real:.10e} {f:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("gain, dc_gain, lag", [(0.47, 240, 0.95e-9), (0.34, 180, 0.45e-9), (0.6, 2000, 0.1e-9)])
def test_fit_gives_back_a_known_integrator(gain, dc_gain, lag):
    frequency = sweep()
    fitted = blocks.fit_integrator(frequency, blocks.integrator(frequency, gain, dc_gain, lag))
    assert fitted[0] == pytest.approx(gain, rel=0.01)
    assert fitted[1] == pytest.approx(dc_gain, rel=0.02)
    assert fitted[2] == pytest.approx(lag, rel=0.02)
    assert fitted[3] < 0.001 and fitted[4] < 0.05 and abs(fitted[5]) < 0.001 and abs(fitted[6]) < 0.05


def test_fit_keeps_a_factor_of_two():
    frequency = sweep()
    response = blocks.integrator(frequency, 0.47, 240, 0.95e-9)
    doubled = blocks.fit_integrator(frequency, 2 * response)
    assert doubled[0] == pytest.approx(0.94, rel=0.01)
    assert doubled[1] == pytest.approx(480, rel=0.02)
    assert doubled[2] == pytest.approx(0.95e-9, rel=0.02)


def test_fit_refuses_an_inverted_integrator():
    frequency = sweep()
    with pytest.raises(blocks.BlockError, match="positive sign"):
        blocks.fit_integrator(frequency, -blocks.integrator(frequency, 0.47, 240, 0.95e-9))


def test_fit_refuses_a_response_that_stops_short_of_the_clock():
    frequency = sweep()[:-30]
    with pytest.raises(blocks.BlockError, match="clock frequency"):
        blocks.fit_integrator(frequency, blocks.integrator(frequency, 0.47, 240, 0.95e-9))


def test_fit_refuses_a_value_that_is_not_a_number():
    frequency = sweep()
    response = blocks.integrator(frequency, 0.47, 240, 0.95e-9)
    response[50] = np.nan
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.fit_integrator(frequency, response)


def test_misfit_of_a_response_beyond_one_pole_raises(tmp_path):
    frequency = sweep()
    s = 2j * math.pi * frequency
    doublet = (1 + s / (2 * math.pi * 200e3)) / (1 + s / (2 * math.pi * 400e3))
    path = write_response(tmp_path / "response.txt", frequency,
                          blocks.integrator(frequency, 0.47, 240, 0.95e-9) * doublet)
    with pytest.raises(blocks.BlockError, match="misses the response"):
        blocks.integrator_parameters(path, "integ1")


def test_integrator_parameters_read_a_written_sweep(tmp_path):
    frequency = sweep()
    path = write_response(tmp_path / "response.txt", frequency, blocks.integrator(frequency, 0.34, 180, 0.45e-9))
    gain, dc_gain, lag, _ = blocks.integrator_parameters(path, "integ2")
    assert (gain, dc_gain, lag) == pytest.approx((0.34, 180, 0.45e-9), rel=0.02)


def test_integrator_parameters_refuse_missing_and_garbled_sweeps(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        blocks.integrator_parameters(tmp_path / "response.txt", "integ1")
    path = tmp_path / "garbled.txt"
    path.write_text("1e3 2.0 1e3\n2e3 1.0 2e3 oops\n")
    with pytest.raises(measure.MeasureError):
        blocks.integrator_parameters(path, "integ1")


# TIMING

def ramps(time, transitions, start, length):
    """A waveform from start that moves to each (centre, level) along a linear ramp of the given length."""
    points_t, points_v = [time[0]], [start]
    level = start
    for centre, target in transitions:
        points_t += [centre - length / 2, centre + length / 2]
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def loop_waveforms(quant_rise, quant_fall, dac_rise, dac_fall, ramp_rise, ramp_fall, cycles=12, vdd=1.2):
    """Clock, Q toggling every cycle and the differential switched node, on a 1 ps grid.

    The dac_ and ramp_ figures are for Q rising (the node falling) and Q falling.
    """
    time = np.arange(0, 5e-9 + cycles * PERIOD, 1e-12)
    clock_edges = []
    for cycle in range(cycles):
        rise = 5e-9 + cycle * PERIOD
        clock_edges += [(rise, vdd), (rise + PERIOD / 2, 0.0)]
    clock = ramps(time, clock_edges, 0.0, 100e-12)
    q_edges, tap_edges = [], []
    for cycle in range(cycles - 1):
        rise = 5e-9 + cycle * PERIOD
        if cycle % 2 == 0:
            q_edges.append((rise + quant_rise, vdd))
            tap_edges.append((rise + quant_rise + dac_rise, -0.8))
        else:
            q_edges.append((rise + quant_fall, 0.0))
            tap_edges.append((rise + quant_fall + dac_fall, 0.8))
    q = ramps(time, q_edges, 0.0, 60e-12)
    tap = np.zeros_like(time)
    level = 0.8
    points_t, points_v = [time[0]], [level]
    for (centre, target), length in zip(tap_edges, [ramp_rise, ramp_fall] * cycles):
        points_t += [centre - length / 2, centre + length / 2]
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    tap = np.interp(time, points_t, points_v)
    return time, clock, q, tap


@pytest.mark.parametrize("rise, fall", [(8.0e-9, 7.9e-9), (7.9e-9, 8.0e-9)])
def test_clock_to_output_known_delays(rise, fall):
    time, clock, q, _ = loop_waveforms(rise, fall, 0.2e-9, 0.13e-9, 0.17e-9, 0.19e-9)
    measured = blocks.clock_to_output(time, clock, q, 1.2, skip=20e-9)
    assert measured == pytest.approx((rise, fall), abs=2e-12)


@pytest.mark.parametrize("delays, edges", [((0.2e-9, 0.13e-9), (0.17e-9, 0.19e-9)),
                                           ((0.13e-9, 0.2e-9), (0.19e-9, 0.17e-9))])
def test_switch_timing_known_delays_and_edges(delays, edges):
    time, _, q, tap = loop_waveforms(8e-9, 7.9e-9, *delays, *edges)
    measured_delays, measured_ramps = blocks.switch_timing(time, q, tap, 1.2, skip=20e-9)
    assert measured_delays == pytest.approx(delays, abs=2e-12)
    assert measured_ramps == pytest.approx(edges, rel=0.02)


def test_switch_timing_refuses_the_wrong_polarity():
    time, _, q, tap = loop_waveforms(8e-9, 7.9e-9, 0.2e-9, 0.13e-9, 0.17e-9, 0.19e-9)
    with pytest.raises(blocks.BlockError, match="wrong way"):
        blocks.switch_timing(time, q, -tap, 1.2, skip=20e-9)


def test_timing_refuses_a_record_without_changes():
    time, clock, q, tap = loop_waveforms(8e-9, 7.9e-9, 0.2e-9, 0.13e-9, 0.17e-9, 0.19e-9)
    flat = np.zeros_like(q)
    with pytest.raises(blocks.BlockError):
        blocks.clock_to_output(time, clock, flat, 1.2)
    with pytest.raises(blocks.BlockError):
        blocks.switch_timing(time, flat, tap, 1.2)
    with pytest.raises(blocks.BlockError, match="do not swing"):
        blocks.switch_timing(time, q, np.zeros_like(tap), 1.2)


def test_alternating_input_steps_on_falling_edges():
    words = blocks.alternating_input(5e-9, 4).split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert points[0] == (0.0, 1e-3)
    assert points[1][0] == pytest.approx(5e-9 + PERIOD / 2, rel=1e-5)
    assert [v for _, v in points[2::2]] == [-1e-3, 1e-3, -1e-3]


# LEVELS

def test_dac_levels_known_and_unequal():
    assert blocks.dac_levels(-19.8e-6, 19.8e-6, 20e-6) == pytest.approx((0.99, -0.99))
    assert blocks.dac_levels(-19.6e-6, 20.2e-6, 20e-6) == pytest.approx((0.98, -1.01))
    assert blocks.dac_levels(-20.2e-6, 19.6e-6, 20e-6) == pytest.approx((1.01, -0.98))


def test_swapped_references_flip_the_dac_levels():
    high, low = blocks.dac_levels(19.8e-6, -19.8e-6, 20e-6)
    assert (high, low) == pytest.approx((-0.99, 0.99))
    params = typical_params()
    params.update(dac_high=high, dac_low=low)
    with pytest.raises(blocks.BlockError, match="dac_high"):
        blocks.check_parameters(params)


def test_dac_levels_refuse_a_zero_full_scale():
    with pytest.raises(blocks.BlockError):
        blocks.dac_levels(-19.8e-6, 19.8e-6, 0.0)


def test_resonator_gain_known():
    # 20 kOhm at the input and 4.35 MOhm from x2, a1 0.5: g = 0.5 * 20k / 4.35M
    g = blocks.resonator_gain(0.5, 0.4 / 20e3, 0.4, -0.1 / 4.35e6, 0.1)
    assert g == pytest.approx(0.5 * 20e3 / 4.35e6, rel=1e-9)
    assert blocks.resonator_gain(0.5, 0.4 / 20e3, 0.4, 0.1 / 4.35e6, 0.1) < 0


def test_direct_weight_known():
    assert blocks.direct_weight(-0.0909, 0.99, -0.99) == pytest.approx(0.0909 / 1.98)
    assert blocks.direct_weight(-0.0909, 1.01, -0.97) == pytest.approx(0.0909 / 1.98)


def test_noise_density_gives_the_band_power_back():
    density = blocks.noise_density(30.0)
    assert density == pytest.approx(30e-6 / 0.4 / math.sqrt(499e3))
    assert density ** 2 * 499e3 == pytest.approx((30e-6 / 0.4) ** 2)


# PARAMETERS

def typical_params():
    return {"clock_hz": 64e6, "a1": 0.474, "dc_gain1": 243, "lag1_ns": 0.95, "a2": 0.339, "dc_gain2": 184,
            "lag2_ns": 0.47, "g": 1.9e-3, "weight_x1": 0.17, "weight_x2": 0.207, "weight_direct": 0.0458,
            "sum_tau_ns": 0.15, "quant_delay_ns": 7.98, "dac_delay_ns": 0.16, "dac_edge_ns": 0.18,
            "dac_high": 0.992, "dac_low": -0.992, "noise_density": blocks.noise_density(26.0)}


def test_typical_parameters_pass():
    blocks.check_parameters(typical_params())


@pytest.mark.parametrize("name, value", [("a1", 0.237), ("a1", 0.948), ("g", -1.9e-3), ("quant_delay_ns", 0.2),
                                         ("lag1_ns", -0.3), ("dac_low", 0.992), ("weight_direct", 0.0458e-3),
                                         ("noise_density", 0.0), ("dc_gain1", math.inf)])
def test_parameter_out_of_range_raises(name, value):
    params = typical_params()
    params[name] = value
    with pytest.raises(blocks.BlockError):
        blocks.check_parameters(params)


def test_noise_left_out_must_be_zero():
    params = typical_params()
    with pytest.raises(blocks.BlockError, match="noise_density"):
        blocks.check_parameters(params, noise=False)
    params["noise_density"] = 0.0
    blocks.check_parameters(params, noise=False)


def test_unknown_or_missing_parameter_raises():
    params = typical_params()
    params["k0"] = 0.75
    with pytest.raises(blocks.BlockError, match="k0"):
        blocks.check_parameters(params)
    params = typical_params()
    del params["g"]
    with pytest.raises(blocks.BlockError, match="g"):
        blocks.check_parameters(params)


def block_results(quant=(7.94e-9, 8.01e-9), dac=(0.196e-9, 0.132e-9), edges=(0.172e-9, 0.187e-9)):
    frequency = sweep()
    first = blocks.fit_integrator(frequency, blocks.integrator(frequency, 0.474, 243, 0.95e-9))
    second = blocks.fit_integrator(frequency, blocks.integrator(frequency, 0.339, 184, 0.47e-9))
    return {
        "integ1": (first[0], first[1], first[2], first[3:]),
        "integ2": (second[0], second[1], second[2], second[3:]),
        "levels": {"input_v": 0.4, "input_a": 20e-6, "x2_v": 0.1, "resonator_a": -23e-9,
                   "dac_high_a": -19.85e-6, "dac_low_a": 19.85e-6,
                   "x2_dac_high_a": -19.85e-6 + 3.2e-9, "x2_dac_low_a": 19.85e-6 + 3.3e-9},
        "timing": (quant, dac, edges),
        "sum": {"sum_tau": 0.15e-9, "sum_weight_x1": 0.4241, "sum_weight_x2": 0.5187, "sum_weight_tap": 0.0573,
                "sum_out_step": -0.0909, "sum_tap_step": -1.587},
        "noise": 26.0,
    }


def test_combine_known_blocks():
    params, sources = blocks.combine(block_results())
    assert params["a1"] == pytest.approx(0.474, rel=0.01)
    assert params["lag2_ns"] == pytest.approx(0.47, rel=0.02)
    assert params["g"] == pytest.approx(params["a1"] * (23e-9 - 3.25e-9) / 0.1 / (20e-6 / 0.4), rel=1e-6)
    assert params["weight_x1"] == pytest.approx(0.4241 * 0.4)
    assert params["weight_x2"] == pytest.approx(0.5187 * 0.4)
    assert params["dac_high"] == pytest.approx(0.9925) and params["dac_low"] == pytest.approx(-0.9925)
    assert params["weight_direct"] == pytest.approx(0.0909 / (2 * 0.9925))
    assert params["quant_delay_ns"] == pytest.approx(7.975)
    assert params["dac_delay_ns"] == pytest.approx(0.164)
    assert params["dac_edge_ns"] == pytest.approx(0.1795)
    assert params["noise_density"] == pytest.approx(blocks.noise_density(26.0))
    assert set(sources) == set(blocks.NAMES)


def test_combine_means_both_directions_in_either_order():
    forward, _ = blocks.combine(block_results((7.9e-9, 8.1e-9), (0.2e-9, 0.1e-9), (0.15e-9, 0.25e-9)))
    backward, _ = blocks.combine(block_results((8.1e-9, 7.9e-9), (0.1e-9, 0.2e-9), (0.25e-9, 0.15e-9)))
    for name in ("quant_delay_ns", "dac_delay_ns", "dac_edge_ns"):
        assert forward[name] == pytest.approx(backward[name])
    assert forward["quant_delay_ns"] == pytest.approx(8.0)
    assert forward["dac_delay_ns"] == pytest.approx(0.15)
    assert forward["dac_edge_ns"] == pytest.approx(0.2)


def test_combine_without_noise():
    results = block_results()
    del results["noise"]
    params, sources = blocks.combine(results, noise=False)
    assert params["noise_density"] == 0.0
    assert "left out" in sources["noise_density"]


def test_combine_refuses_swapped_dac_levels():
    results = block_results()
    results["levels"].update(dac_high_a=19.85e-6, dac_low_a=-19.85e-6)
    with pytest.raises(blocks.BlockError, match="dac_high"):
        blocks.combine(results)


# NGSPICE RUNS

CELLS = ("linsd_bias", "linsd_integ1", "linsd_integ2", "linsd_sum", "linsd_reson", "linsd_quant", "linsd_dac")


def fake_corner(tmp_path):
    kit = tmp_path / "kit"
    (kit / "models").mkdir(parents=True)
    (kit / "osdi").mkdir()
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        (kit / "osdi" / f"{name}.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    cells = "".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in CELLS)
    netlist.write_text("* The cells of bench model\n* linsd_integ1, extracted by the project\n" + cells)
    folder = tmp_path / "run"
    folder.mkdir()
    return blocks.Corner("tt", 1.2, 27, 0.6, 1.0, 0.2, 1.0, folder, header, netlist)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints $FAKE_LOG, copies $FAKE_FILE into its folder and exits with $FAKE_STATUS."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$FAKE_LOG"\n'
                      'if [ -n "$FAKE_FILE" ]; then cp "$FAKE_FILE" "$FAKE_NAME"; fi\n'
                      'exit "${FAKE_STATUS:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAKE_FILE", raising=False)

    def set_output(log, status=0, file=None, name="response.txt"):
        path = tmp_path / "fake.log"
        path.write_text(log)
        monkeypatch.setenv("FAKE_LOG", str(path))
        monkeypatch.setenv("FAKE_STATUS", str(status))
        monkeypatch.setenv("FAKE_NAME", name)
        if file is not None:
            monkeypatch.setenv("FAKE_FILE", str(file))
    return set_output


LEVELS_LOG = """Circuit: linsd model block run
input_v = 4.000000000e-01
input_a = 2.000000000e-05
dac_high_a = -1.985000000e-05
x2_v = 1.000000000e-01
resonator_a = -2.300000000e-08
x2_dac_high_a = -1.984680000e-05
dac_low_a = 1.985000000e-05
x2_dac_low_a = 1.985330000e-05
"""


def test_levels_from_a_clean_log(tmp_path, fake_ngspice):
    fake_ngspice(LEVELS_LOG)
    levels = blocks.run_levels(fake_corner(tmp_path))
    assert levels["resonator_a"] == pytest.approx(-23e-9)
    assert (tmp_path / "run" / "levels" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_ngspice_exit_status_fails(tmp_path, fake_ngspice):
    fake_ngspice(LEVELS_LOG, status=1)
    with pytest.raises(blocks.BlockError, match="exited with 1"):
        blocks.run_levels(fake_corner(tmp_path))


@pytest.mark.parametrize("line", ["Error: RHS \"v(vdd)\" invalid", "doAnalyses: TRAN:  Timestep too small",
                                  " meas tran xx when v(a)=5 cross=1 failed!",
                                  "Warning from checkvalid: vector zz is not available or has zero length.",
                                  "doAnalyses: iteration limit reached", "run simulation(s) aborted"])
def test_ngspice_error_line_fails(tmp_path, fake_ngspice, line):
    fake_ngspice(LEVELS_LOG + line + "\n")
    with pytest.raises(blocks.BlockError, match="reported"):
        blocks.run_levels(fake_corner(tmp_path))


def test_failed_gmin_stepping_alone_passes(tmp_path, fake_ngspice):
    fake_ngspice("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n" + LEVELS_LOG)
    blocks.run_levels(fake_corner(tmp_path))


def test_singular_matrix_resolved_by_gmin_stepping_passes(tmp_path, fake_ngspice):
    fake_ngspice("Warning: singular matrix:  check node n.xsum.xr0p.nr1#i2\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + LEVELS_LOG)
    blocks.run_levels(fake_corner(tmp_path))


def test_missing_figure_fails(tmp_path, fake_ngspice):
    fake_ngspice(LEVELS_LOG.replace("resonator_a", "resonator_b"))
    with pytest.raises(blocks.BlockError, match="printed no resonator_a"):
        blocks.run_levels(fake_corner(tmp_path))


@pytest.mark.parametrize("value", ["nan", "2.0e-05.3", "inf"])
def test_garbled_figure_fails(tmp_path, fake_ngspice, value):
    fake_ngspice(LEVELS_LOG.replace("2.000000000e-05", value))
    with pytest.raises(blocks.BlockError, match="input_a"):
        blocks.run_levels(fake_corner(tmp_path))


def test_integrator_run_without_its_sweep_fails(tmp_path, fake_ngspice):
    fake_ngspice("out_dc_v = 1e-6\nout_cm_v = 0.01\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        blocks.run_integrator(fake_corner(tmp_path), "integ1", blocks.INTEG1_DECK)


def test_integrator_run_from_a_sweep(tmp_path, fake_ngspice):
    frequency = sweep()
    sweep_file = write_response(tmp_path / "sweep.txt", frequency, blocks.integrator(frequency, 0.474, 243, 0.95e-9))
    fake_ngspice("out_dc_v = 1e-6\nout_cm_v = 0.01\n", file=sweep_file)
    gain, dc_gain, lag, _ = blocks.run_integrator(fake_corner(tmp_path), "integ1", blocks.INTEG1_DECK)
    assert (gain, dc_gain, lag) == pytest.approx((0.474, 243, 0.95e-9), rel=0.02)


def test_integrator_run_off_its_operating_point_fails(tmp_path, fake_ngspice):
    frequency = sweep()
    sweep_file = write_response(tmp_path / "sweep.txt", frequency, blocks.integrator(frequency, 0.474, 243, 0.95e-9))
    fake_ngspice("out_dc_v = 0.3\nout_cm_v = 0.01\n", file=sweep_file)
    with pytest.raises(blocks.BlockError, match="operating point"):
        blocks.run_integrator(fake_corner(tmp_path), "integ1", blocks.INTEG1_DECK)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(blocks.BlockError, match="not installed"):
        blocks.run_levels(fake_corner(tmp_path))


def test_measure_parameters_names_every_failed_run(tmp_path, fake_ngspice):
    fake_ngspice("nothing\n", status=1)
    with pytest.raises(blocks.BlockError) as failure:
        blocks.measure_parameters(fake_corner(tmp_path), noise=False)
    for run in ("integ1", "integ2", "levels", "timing", "sum"):
        assert f"{run}:" in str(failure.value)


# DECKS AND FILES

def test_decks_fill_every_placeholder(tmp_path):
    corner = fake_corner(tmp_path)
    for deck in (blocks.INTEG1_DECK, blocks.INTEG2_DECK, blocks.LEVELS_DECK, blocks.SUM_DECK):
        text = blocks.fill(deck, corner)
        lines = text.splitlines()
        assert lines[1] == f".include {corner.header}" and lines[2] == f".include {corner.netlist}"
        assert "../spice" not in text and "@" not in text
    with pytest.raises(blocks.BlockError, match="unfilled"):
        blocks.fill(blocks.TIMING_DECK, corner)


def test_noise_deck_is_the_benchs_own(tmp_path):
    corner = fake_corner(tmp_path)
    text = blocks.noise_deck(corner)
    lines = text.splitlines()
    bench = (ROOT / "benches" / "noise.sp").read_text()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1:3] == [f".include {corner.header}", f".include {corner.netlist}"]
    assert ".subckt linsd_integ1" not in text
    assert "noise v(x1p,x1n) vdiff lin" in text
    settings = [line for line in lines if line.startswith(".param vdd=")]
    assert settings[-1] == ".param vdd=1.2" and lines.index(settings[-1]) > lines.index(".param vdd=1.2 vcm=0.6 vrefp=1.0 vrefn=0.2")


def test_noise_deck_refuses_a_changed_bench(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").symlink_to(ROOT / "spice")
    (tmp_path / "benches" / "include").symlink_to(ROOT / "benches" / "include")
    bench = tmp_path / "benches" / "noise.sp"
    bench.write_text("\n".join(line for line in (ROOT / "benches" / "noise.sp").read_text().splitlines()
                               if not line.startswith("noise ")) + "\n")
    with pytest.raises(blocks.BlockError, match="form"):
        blocks.noise_deck(fake_corner(tmp_path), bench)


def test_corner_needs_signoffs_environment(tmp_path):
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.Corner.from_environment({"SIGNOFF_CORNER": "tt"})
    corner = fake_corner(tmp_path)
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VCM": "0.6",
               "SIGNOFF_VREFP": "1.0", "SIGNOFF_VREFN": "0.2", "SIGNOFF_RC_RATIO": "1.0",
               "SIGNOFF_DIR": str(corner.folder), "SIGNOFF_HEADER": str(corner.header),
               "SIGNOFF_NETLIST": str(corner.netlist)}
    assert blocks.Corner.from_environment(environ) == corner
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.Corner.from_environment({**environ, "SIGNOFF_VDD": "1.2V"})
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.Corner.from_environment({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


def test_parameter_file_reads_back_with_its_sources(tmp_path):
    corner = fake_corner(tmp_path)
    params = typical_params()
    sources = {name: f"run of {name}" for name in blocks.NAMES}
    path = blocks.save_params(corner, params, sources, "python3 model/bench_model.py")
    assert loop_model.read_params(path) == params
    text = path.read_text()
    assert "linsd_integ1 extracted" in text
    for name in blocks.NAMES:
        assert f"# {name}: run of {name}" in text


def test_parameter_file_refuses_a_value_that_is_not_finite(tmp_path):
    params = typical_params()
    params["g"] = math.nan
    with pytest.raises(blocks.BlockError, match="g"):
        blocks.save_params(fake_corner(tmp_path), params, {name: "" for name in blocks.NAMES}, "test")


def test_a_wrongly_drawn_sum_still_gives_parameters():
    params = typical_params()
    params["weight_x2"], params["weight_direct"] = params["weight_direct"], params["weight_x2"] * 5
    blocks.check_parameters(params)
