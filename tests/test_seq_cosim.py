import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VVP = ROOT / "build" / "seq" / "linsd_seq.vvp"
CELLS = ROOT / "build" / "seq" / "linsd_seq_cells.spice"

VDD = 1.2
PERIOD = 15.625e-9
RESET_CYCLES = 16          # RSTCNT in the stimulus
SYNC_CYCLES = 2
SETTLE_CYCLES = 2
SLEEP_CHECK = 6e-9         # EN low, CLK not yet started
PROMPT = 1e-9              # an output change counts as at once or on an edge within this
RUN_TIMEOUT = 300

COLUMNS = ["CLK", "EN", "BIAS_EN", "INTEG_RESET", "DVALID"]


def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"kit .spiceinit missing: {spiceinit}")
    return pdk_root, spiceinit


def run_deck(run_dir, deck, extra):
    pdk_root, spiceinit = kit_dir()
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    for name in [deck, "seq_wake_stimulus.spice"]:
        if name in extra:
            continue
        text = (CASES / name).read_text().replace("$ROOT", str(ROOT))
        (run_dir / name).write_text(text)
    shutil.copy(ROOT / "benches" / "include" / "sequencer_alive.ctl", run_dir)
    for name, text in extra.items():
        (run_dir / name).write_text(text)

    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=environment,
                            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-3000:]

    return read_waveform(run_dir / "seq_wake.txt")


def read_waveform(path):
    assert path.is_file(), f"ngspice wrote no waveform {path}"
    data = np.loadtxt(path, ndmin=2)
    assert data.shape[1] == 2 * len(COLUMNS) and len(data) > 100, f"garbled waveform {path}"
    time = data[:, 0]
    for index in range(len(COLUMNS)):
        assert np.array_equal(data[:, 2 * index], time), f"garbled waveform {path}"
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def crossings(time, values, rising):
    level = VDD / 2
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(found)


def value_at(time, values, moment):
    return values[np.searchsorted(time, moment)]


def check_sequence(time, wave):
    problems = []

    def expect(condition, message):
        if not condition:
            problems.append(message)

    # POWER-UP SLEEP
    expect(len(crossings(time[time < SLEEP_CHECK], wave["CLK"][time < SLEEP_CHECK], False)) == 0,
           "CLK fell before the sleep check")
    expect(value_at(time, wave["BIAS_EN"], SLEEP_CHECK) < 0.1 * VDD, "BIAS_EN high in sleep at power-up")
    expect(value_at(time, wave["INTEG_RESET"], SLEEP_CHECK) > 0.9 * VDD, "INTEG_RESET low in sleep at power-up")
    expect(value_at(time, wave["DVALID"], SLEEP_CHECK) < 0.1 * VDD, "DVALID high in sleep at power-up")

    # WAKE
    en_rise = crossings(time, wave["EN"], True)
    en_fall = crossings(time, wave["EN"], False)
    assert len(en_rise) == 1 and len(en_fall) == 1, "stimulus EN is not one pulse"
    en_rise, en_fall = en_rise[0], en_fall[0]

    bias_rise = crossings(time, wave["BIAS_EN"], True)
    expect(len(bias_rise) == 1 and 0 < bias_rise[0] - en_rise < PROMPT,
           f"BIAS_EN rises at {bias_rise}, EN at {en_rise}")

    clock_falls = crossings(time, wave["CLK"], False)
    clock_falls = clock_falls[clock_falls > en_rise]
    release_edge = clock_falls[SYNC_CYCLES + RESET_CYCLES - 1]
    valid_edge = clock_falls[SYNC_CYCLES + RESET_CYCLES + SETTLE_CYCLES - 1]

    reset_fall = crossings(time, wave["INTEG_RESET"], False)
    expect(len(reset_fall) == 1 and 0 < reset_fall[0] - release_edge < PROMPT,
           f"INTEG_RESET falls at {reset_fall}, expected just after {release_edge}")
    valid_rise = crossings(time, wave["DVALID"], True)
    expect(len(valid_rise) == 1 and 0 < valid_rise[0] - valid_edge < PROMPT,
           f"DVALID rises at {valid_rise}, expected just after {valid_edge}")

    # SLEEP WITH CLK STOPPED
    expect(clock_falls[-1] < en_fall and en_fall - clock_falls[-1] < PERIOD,
           "EN does not fall in the cycle of the last clock edge")
    for name, rising in [("BIAS_EN", False), ("INTEG_RESET", True), ("DVALID", False)]:
        change = crossings(time, wave[name], rising)
        change = change[change > en_fall]
        expect(len(change) == 1 and change[0] - en_fall < PROMPT,
               f"{name} does not change at once when EN falls ({change})")
    end = time[-1]
    expect(wave["BIAS_EN"][-1] < 0.1 * VDD and wave["INTEG_RESET"][-1] > 0.9 * VDD
           and wave["DVALID"][-1] < 0.1 * VDD, f"sleep state not held to {end}")
    return problems


def cosim_netlist(run_dir, vvp):
    """The sequencer's cosimulation wrapper with its .vvp linked into the run folder.

    ngspice lowercases the text of a .model line, so an absolute path with capitals names a file
    that does not exist. The deck names a link in its own folder instead, as the sign-off runs do.
    """
    text = (ROOT / "spice" / "linsd_seq_cosim.spice").read_text()
    assert "$ROOT/build/seq/linsd_seq.vvp" in text, "the cosimulation wrapper no longer names its .vvp"
    (run_dir / "linsd_seq.vvp").symlink_to(vvp)
    return text.replace("$ROOT/build/seq/linsd_seq.vvp", "./linsd_seq.vvp")


def low_supply_stimulus():
    """The stimulus at 1.08 V, the supply of ss_cold."""
    stimulus = (CASES / "seq_wake_stimulus.spice").read_text()
    assert ".param vdd=1.2\n" in stimulus
    return stimulus.replace(".param vdd=1.2\n", ".param vdd=1.08\n")


def test_cosim_wake_and_sleep(tmp_path):
    assert VVP.is_file(), f"{VVP} missing, run make seq"
    cosim = cosim_netlist(tmp_path, VVP)
    time, wave = run_deck(tmp_path, "seq_cosim_wake.spice", {"linsd_seq_cosim.spice": cosim})
    assert check_sequence(time, wave) == []


def test_cosim_without_its_vvp_stops_in_sleep(tmp_path):
    cosim = cosim_netlist(tmp_path, tmp_path / "absent.vvp")
    with pytest.raises(AssertionError, match="d_cosim has not loaded the sequencer"):
        run_deck(tmp_path, "seq_cosim_wake.spice", {"linsd_seq_cosim.spice": cosim})
    # The stimulus's first CLK high in sleep starts at 15.625 ns and EN rises at 18 ns.
    log = (tmp_path / "ngspice.log").read_text()
    stop = re.search(r"integ_reset is low in sleep at (\S+) s", log)
    assert stop, log[-3000:]
    assert 15.6e-9 < float(stop.group(1)) < 18e-9


def test_cosim_without_its_vvp_stops_at_the_low_supply(tmp_path):
    # 1.08 V is the supply of ss_cold, below 0.95 times the nominal 1.2 V, so the check must take
    # its threshold from the deck's own supply to stop here.
    cosim = cosim_netlist(tmp_path, tmp_path / "absent.vvp")
    stimulus = low_supply_stimulus()
    with pytest.raises(AssertionError, match="d_cosim has not loaded the sequencer"):
        run_deck(tmp_path, "seq_cosim_wake.spice",
                 {"linsd_seq_cosim.spice": cosim, "seq_wake_stimulus.spice": stimulus})
    log = (tmp_path / "ngspice.log").read_text()
    stop = re.search(r"integ_reset is low in sleep at (\S+) s", log)
    assert stop, log[-3000:]
    assert 15.6e-9 < float(stop.group(1)) < 18e-9


def test_cosim_check_without_the_supply_fails(tmp_path):
    assert VVP.is_file(), f"{VVP} missing, run make seq"
    cosim = cosim_netlist(tmp_path, VVP)
    deck = (CASES / "seq_cosim_wake.spice").read_text()
    assert ".csparam alive_vdd = {vdd}\n" in deck
    deck = deck.replace(".csparam alive_vdd = {vdd}\n", "")
    with pytest.raises(AssertionError, match="the sequencer check has no supply"):
        run_deck(tmp_path, "seq_cosim_no_supply.spice",
                 {"linsd_seq_cosim.spice": cosim, "seq_cosim_no_supply.spice": deck})


def test_cosim_check_above_the_supply_fails(tmp_path):
    # A supply typed into the deck, 1.2 V at a 1.08 V corner, leaves a check that can never stop.
    assert VVP.is_file(), f"{VVP} missing, run make seq"
    cosim = cosim_netlist(tmp_path, VVP)
    stimulus = low_supply_stimulus()
    deck = (CASES / "seq_cosim_wake.spice").read_text()
    assert ".csparam alive_vdd = {vdd}\n" in deck
    deck = deck.replace(".csparam alive_vdd = {vdd}\n", ".csparam alive_vdd = 1.2\n")
    with pytest.raises(AssertionError, match="VDD never rose above 0.95 times alive_vdd"):
        run_deck(tmp_path, "seq_cosim_typed_supply.spice",
                 {"linsd_seq_cosim.spice": cosim, "seq_cosim_typed_supply.spice": deck,
                  "seq_wake_stimulus.spice": stimulus})


def test_cosim_check_of_an_unsaved_node_fails(tmp_path):
    assert VVP.is_file(), f"{VVP} missing, run make seq"
    cosim = cosim_netlist(tmp_path, VVP)
    deck = (CASES / "seq_cosim_wake.spice").read_text().replace("set alive_node = integ_reset",
                                                                "set alive_node = absent_reset")
    assert "absent_reset" in deck
    with pytest.raises(AssertionError, match="nodes are not all saved"):
        run_deck(tmp_path, "seq_cosim_unsaved.spice",
                 {"linsd_seq_cosim.spice": cosim, "seq_cosim_unsaved.spice": deck})


def test_cosim_check_waits_for_the_supply(tmp_path):
    # VDD ramps over 40 ns, so at the first CLK high in sleep (15.625 ns) integ_reset follows
    # VDD below half supply. The check must let the run go on.
    assert VVP.is_file(), f"{VVP} missing, run make seq"
    cosim = cosim_netlist(tmp_path, VVP)
    stimulus = (CASES / "seq_wake_stimulus.spice").read_text()
    assert "VDD VDD 0 {vdd}" in stimulus
    stimulus = stimulus.replace("VDD VDD 0 {vdd}", "VDD VDD 0 PWL(0 0 40n {vdd})")
    time, wave = run_deck(tmp_path, "seq_cosim_wake.spice",
                          {"linsd_seq_cosim.spice": cosim, "seq_wake_stimulus.spice": stimulus})
    assert time[-1] > 359e-9
    moment = (time > 16e-9) & (time < 17e-9)
    assert np.all(wave["CLK"][moment] > VDD / 2) and np.all(wave["EN"][moment] < VDD / 2)
    assert np.all(wave["INTEG_RESET"][moment] < VDD / 2)


def test_cells_wake_and_sleep(tmp_path):
    assert CELLS.is_file(), f"{CELLS} missing, run make seq"
    time, wave = run_deck(tmp_path, "seq_cells_wake.spice", {"linsd_seq_cells.spice": CELLS.read_text()})
    assert check_sequence(time, wave) == []


# CHECKER
# Synthetic waveforms with a known answer: the checker must accept the right
# sequence and reject a release one cycle late, a dvalid on the rising edge,
# and a sleep that waits for the clock.

def synthetic(release_shift=0, valid_on_rising=False, sleep_waits=False):
    step = 20e-12
    time = np.arange(0, 360e-9, step)
    en_rise, en_fall, clock_on, clock_off = 18e-9, 341e-9, 8.5e-9, 338e-9
    phase = np.mod(time, PERIOD)
    clock = np.where((phase < PERIOD / 2) & (time > clock_on) & (time < clock_off), VDD, 0.0)
    enable = np.where((time > en_rise) & (time < en_fall), VDD, 0.0)
    falls = crossings(time, clock, False)
    falls = falls[falls > en_rise]
    release = falls[SYNC_CYCLES + RESET_CYCLES - 1 + release_shift] + 0.1e-9
    valid = falls[SYNC_CYCLES + RESET_CYCLES + SETTLE_CYCLES - 1] + 0.1e-9
    if valid_on_rising:
        valid -= PERIOD / 2
    sleep = en_fall + 0.1e-9
    if sleep_waits:
        sleep = time[-1] + 1.0
    bias = np.where((time > en_rise + 0.1e-9) & (time < sleep), VDD, 0.0)
    reset = np.where((time > release) & (time < sleep), 0.0, VDD)
    data_valid = np.where((time > valid) & (time < sleep), VDD, 0.0)
    return time, {"CLK": clock, "EN": enable, "BIAS_EN": bias, "INTEG_RESET": reset, "DVALID": data_valid}


def test_checker_accepts_the_right_sequence():
    assert check_sequence(*synthetic()) == []


@pytest.mark.parametrize("fault", [{"release_shift": 1}, {"release_shift": -1},
                                   {"valid_on_rising": True}, {"sleep_waits": True}])
def test_checker_rejects_a_wrong_sequence(fault):
    assert check_sequence(*synthetic(**fault)) != []


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(AssertionError):
        read_waveform(tmp_path / "seq_wake.txt")


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("text", ["", "0 0 0 0\n", "0 0 0 0 0 0 0 0 0 x\n" * 200])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "seq_wake.txt"
    path.write_text(text)
    with pytest.raises((AssertionError, ValueError)):
        read_waveform(path)
