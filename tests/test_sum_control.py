import pytest

from spice_control import include, run_deck


def sum_deck(tau, tap_weight, x1_weight, x2_weight):
    """An ideal sum: a weighted sum of the three inputs through one RC section of time constant tau."""
    capacitance = tau / 1e3
    lines = ["ideal weighted sum",
             "vtap tap 0 pwl(0 0.8 5n 0.8 5.01n -0.8)",
             "vx1 x1 0 pwl(0 0 25n 0 25.01n 0.02)",
             "vx2 x2 0 pwl(0 0 45n 0 45.01n 0.02)",
             f"bsum raw 0 v = {tap_weight}*v(tap) + {x1_weight}*v(x1) + {x2_weight}*v(x2)",
             "rsum raw out 1k", f"csum out 0 {capacitance}",
             ".control", "tran 2p 65n",
             "let sum_tap = v(tap)", "let sum_out = v(out)",
             "let sum_before_at = 4n", "let sum_tap_at = 24n", "let sum_x1_at = 44n", "let sum_x2_at = 64n",
             "let sum_step = 0.02", "let sum_k0_nominal = 0.125", "let sum_c2_nominal = 1.25",
             include("sum_weights.ctl"),
             "print sum_tau sum_weight_tap sum_weight_x1 sum_weight_x2 sum_k0_ratio sum_c2_ratio",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_time_constant_and_weights_known(tmp_path):
    figures, _ = run_deck(tmp_path, sum_deck(1e-9, 0.1, 0.4, 0.3))
    assert figures["sum_tau"] == pytest.approx(1e-9, rel=0.01)
    assert figures["sum_weight_tap"] == pytest.approx(0.1, rel=1e-3)
    assert figures["sum_weight_x1"] == pytest.approx(0.4, rel=1e-3)
    assert figures["sum_weight_x2"] == pytest.approx(0.3, rel=1e-3)
    assert figures["sum_k0_ratio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["sum_c2_ratio"] == pytest.approx(0.6, rel=1e-3)


def test_time_constant_follows_the_node(tmp_path):
    figures, _ = run_deck(tmp_path, sum_deck(0.25e-9, 0.1, 0.4, 0.3))
    assert figures["sum_tau"] == pytest.approx(0.25e-9, rel=0.02)
