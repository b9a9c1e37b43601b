import pytest

from spice_control import ControlRunError, include, run_deck

# Ideal stand-ins for the sources of include/supplies.sp, with their names and nodes.
SUPPLIES = ["vvdd vdd 0 1.2", "vvcm vcm 0 0.6", "vvrefp vrefp 0 1.0", "vvrefn vrefn 0 0.2", "vvibias vibias 0 1.2"]


# POWER-DOWN CURRENT

def powerdown_deck(early_ua, static_ua, breakpoints=True):
    """VDD draws early_ua until 1 ms and static_ua after it; VCM, VREFN (sinking) and IBIAS add 0.6 uA.

    The run takes 1 us steps, so the early window gets its points from a PWL source's corners as in
    the bench.
    """
    window = ["vwindow window 0 pwl(0 0 0.685u 0 0.695u 1 0.705u 0)"] if breakpoints else []
    lines = ["power-down current, known windows"] + SUPPLIES + window + [
        f"iload vdd 0 pwl(0 {early_ua}u 1m {early_ua}u 1.001m {static_ua}u)",
        "icm vcm 0 0.2u", "irefn 0 vrefn 0.3u", "ibias vibias 0 0.1u",
        ".control", "tran 1u 10m",
        "let pd_early_from = 0.685u", "let pd_early_to = 0.705u",
        "let pd_static_from = 9.9m", "let pd_static_to = 10m",
        include("powerdown_current.ctl"),
        "print pd_read pd_idd_early_ua pd_idd_static_ua pd_idd_ua",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("early_ua, static_ua", [(2.0, 1.0), (1.0, 2.0)])
def test_powerdown_takes_the_larger_window_either_order(tmp_path, early_ua, static_ua):
    figures, _ = run_deck(tmp_path, powerdown_deck(early_ua, static_ua))
    assert figures["pd_idd_early_ua"] == pytest.approx(early_ua + 0.6, rel=1e-3)
    assert figures["pd_idd_static_ua"] == pytest.approx(static_ua + 0.6, rel=1e-3)
    assert figures["pd_idd_ua"] == pytest.approx(2.6, rel=1e-3)
    assert figures["pd_read"] == 1


def test_powerdown_window_without_points_is_not_read(tmp_path):
    figures, _ = run_deck(tmp_path, powerdown_deck(2.0, 1.0, breakpoints=False))
    assert figures["pd_read"] == 0


def powerdown_cases_deck(first_ua, second_ua, second_read=True, start=True):
    """Two runs, as the bench's two cases: VDD draws first_ua in the first and second_ua in the
    second, in both windows, and VCM, VREFN (sinking) and IBIAS add 0.6 uA to each.

    Without second_read the second run loses the early window's breakpoints, and without start the
    deck does not set the variables that carry the worst case from one run to the next.
    """
    windows = ["let pd_early_from = 0.685u", "let pd_early_to = 0.705u",
               "let pd_static_from = 9.9m", "let pd_static_to = 10m"]
    read = [include("powerdown_current.ctl"), include("powerdown_cases.ctl")]
    lines = ["power-down current, two cases"] + SUPPLIES + [
        "vwindow window 0 pwl(0 0 0.685u 0 0.695u 1 0.705u 0)",
        f"iload vdd 0 pwl(0 {first_ua}u 1 {first_ua}u)",
        "icm vcm 0 0.2u", "irefn 0 vrefn 0.3u", "ibias vibias 0 0.1u",
        ".tran 1u 10m",
        ".control"]
    if start:
        lines += ["set pd_worst_ua = 0", "set pd_all_read = 1"]
    lines += ["run"] + windows + read + [f"alter @iload[pwl] = [ 0 {second_ua}u 1 {second_ua}u ]"]
    if not second_read:
        lines += ["alter @vwindow[pwl] = [ 0 0 1 0 ]"]
    lines += ["run"] + windows + read + [
        "let idd_ua = $pd_worst_ua", "let all_read = $pd_all_read",
        "print pd_idd_ua idd_ua all_read",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first_ua, second_ua", [(2.0, 1.0), (1.0, 2.0)])
def test_powerdown_takes_the_worse_case_either_order(tmp_path, first_ua, second_ua):
    figures, _ = run_deck(tmp_path, powerdown_cases_deck(first_ua, second_ua))
    assert figures["pd_idd_ua"] == pytest.approx(second_ua + 0.6, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(2.6, rel=1e-3)
    assert figures["all_read"] == 1


def test_powerdown_case_without_points_is_not_read(tmp_path):
    figures, _ = run_deck(tmp_path, powerdown_cases_deck(2.0, 1.0, second_read=False))
    assert figures["all_read"] == 0


def test_powerdown_cases_without_their_start_fail(tmp_path):
    with pytest.raises(ControlRunError):
        run_deck(tmp_path, powerdown_cases_deck(2.0, 1.0, start=False))


# SUPPLY POWER

def power_deck():
    """1.2 mW from VDD, 100 uW from VREFP into a resistor to VREFN, which sinks the current and so
    delivers -20 uW, 60 uW from VCM and 12 uW at the bias input: 1.392 mW counted by size. VDD
    also draws 1 mA up to 1.9 us, before the window."""
    lines = ["supply power, known loads"] + SUPPLIES + [
        "rdd vdd 0 1.2k", "rref vrefp vrefn 8k", "rcm vcm 0 6k", "ibias vibias 0 10u",
        "iearly vdd 0 pwl(0 1m 1.9u 1m 1.901u 0)",
        ".control", "tran 10n 10u",
        "let power_from = 2u", "let power_to = 10u",
        include("supply_power.ctl"),
        "let power_mw = power_w * 1e3", "print power_mw",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_power_counts_each_source_by_its_size(tmp_path):
    # A signed sum would give 1.352 mW, with the sinking reference taken off.
    figures, _ = run_deck(tmp_path, power_deck())
    assert figures["power_mw"] == pytest.approx(1.392, rel=1e-3)


# DAC PULSE SYMMETRY

def isi_deck(width_a, width_b):
    """Two +-100 uA pulse trains of 20 ns period whose high parts last width_a and width_b."""
    lines = ["dac pulse symmetry, known means",
             f"va a 0 pulse(-100u 100u 5n 10p 10p {width_a} 20n)",
             f"vb b 0 pulse(-100u 100u 5n 10p 10p {width_b} 20n)",
             "ra a 0 1k", "rb b 0 1k",
             ".control", "tran 10p 625n",
             "let isi_a = v(a)", "let isi_b = v(b)", "let isi_from = 125n", "let isi_to = 625n",
             include("dac_isi.ctl"),
             "print isi_ppm",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mean_ua(width):
    return -100 + 200 * (width + 10e-12) / 20e-9


@pytest.mark.parametrize("width_a, width_b", [(9.99e-9, 10.04e-9), (10.04e-9, 9.99e-9)])
def test_isi_is_the_mean_difference_either_order(tmp_path, width_a, width_b):
    figures, _ = run_deck(tmp_path, isi_deck(width_a, width_b))
    expected = abs(mean_ua(width_a) - mean_ua(width_b)) / 100 * 1e6
    assert expected == pytest.approx(5000)
    assert figures["isi_ppm"] == pytest.approx(expected, rel=0.01)


def test_isi_of_equal_patterns_is_zero(tmp_path):
    figures, _ = run_deck(tmp_path, isi_deck(10e-9, 10e-9))
    assert abs(figures["isi_ppm"]) < 1


# PEAK REFERENCE CURRENT

INPUTS = ["vvinp vinp 0 0.6", "vvinn vinn 0 0.6"]


def peak_deck(refp_ua, inn_ua, window=(0, 1e-6)):
    """Triangular current pulses of known height at 0.5 us: VREFP sources refp_ua, VREFN sinks
    20 uA, VCM sources 5 uA, the inputs sink 3 uA and source inn_ua. A 500 uA pulse from VREFP at
    1.5 us lies outside the window."""
    def pulse(peak_ua, at=0.5e-6):
        return f"pwl(0 0 {at - 0.1e-6} 0 {at} {peak_ua}u {at + 0.1e-6} 0)"
    lines = ["peak reference current, known pulses"] + SUPPLIES + INPUTS + [
        f"irefp vrefp 0 {pulse(refp_ua)}", f"ilate vrefp 0 {pulse(500, at=1.5e-6)}",
        f"irefn 0 vrefn {pulse(20)}", f"icm vcm 0 {pulse(5)}",
        f"iinp 0 vinp {pulse(3)}", f"iinn vinn 0 {pulse(inn_ua)}",
        ".control", "tran 10n 2u",
        f"let peak_from = {window[0]}", f"let peak_to = {window[1]}",
        include("reference_peak.ctl"),
        "print peak_refp_ua peak_refn_ua peak_vcm_ua peak_inp_ua peak_inn_ua ref_peak_ua",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("refp_ua, inn_ua", [(40.0, 30.0), (30.0, 40.0)])
def test_reference_peak_takes_the_largest_source_either_order(tmp_path, refp_ua, inn_ua):
    figures, _ = run_deck(tmp_path, peak_deck(refp_ua, inn_ua))
    assert figures["peak_refp_ua"] == pytest.approx(refp_ua, rel=1e-3)
    assert figures["peak_refn_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["peak_vcm_ua"] == pytest.approx(5, rel=1e-3)
    assert figures["peak_inp_ua"] == pytest.approx(3, rel=1e-3)
    assert figures["peak_inn_ua"] == pytest.approx(inn_ua, rel=1e-3)
    assert figures["ref_peak_ua"] == pytest.approx(40, rel=1e-3)


def test_reference_peak_window_without_points_fails(tmp_path):
    with pytest.raises(ControlRunError):
        run_deck(tmp_path, peak_deck(40.0, 30.0, window=(1.8051e-6, 1.8052e-6)))
