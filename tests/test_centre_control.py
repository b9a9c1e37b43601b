import pytest

from spice_control import include, run_deck


# CENTRING SEARCH
# An ideal stage with the noise bench's gain of 217 that rails at +-0.6 V, centred at a known
# input. The source starts away from the centre, as in the bench.

def centre_deck(centre, gain, low=0.36, high=0.44):
    lines = ["centring search, known centre",
             "vin vin 0 dc 0.4",
             f"bout outp 0 v=0.6*tanh({gain}*(v(vin)-{centre})/0.6)",
             "vref outn 0 0",
             ".control",
             "set centre_source = vin",
             f"set centre_low = {low}", f"set centre_high = {high}",
             "set centre_plus = outp", "set centre_minus = outn",
             include("centre_search.ctl"),
             "let centre_out = centre_value", "let centre_at = $centre_input",
             "print centre_out centre_at",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("centre, gain", [(0.3953, 217), (0.4047, -217), (0.4047, 217), (0.3953, -217)])
def test_search_finds_the_centre_for_either_sign(tmp_path, centre, gain):
    figures, _ = run_deck(tmp_path, centre_deck(centre, gain))
    assert figures["centre_at"] == pytest.approx(centre, abs=2e-6)
    assert abs(figures["centre_out"]) < 1e-3


def test_bracket_without_the_centre_leaves_the_output_railed(tmp_path):
    figures, _ = run_deck(tmp_path, centre_deck(0.45, 217))
    assert abs(figures["centre_out"]) > 0.1


def test_missing_source_fails(tmp_path):
    text = centre_deck(0.3953, 217).replace("set centre_source = vin", "set centre_source = vnone")
    with pytest.raises(AssertionError):
        run_deck(tmp_path, text)
