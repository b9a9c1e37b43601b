import math

import pytest

import noise_breakdown as breakdown

FREQUENCIES = [1e3 * 10 ** (step / 10) for step in range(28)]     # 1 kHz to about 500 kHz


def spectra_table(gain, sources, extra_header=""):
    """A wrdata table of output spectra: each source a (device, source, input density function)."""
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = []
    devices = {}
    for device, source, density in sources:
        devices.setdefault(device, []).append((source, density))
    for device, parts in devices.items():
        names.append(f"onoise_{device}")
        columns.append(lambda f, parts=parts: gain(f) * math.sqrt(sum(d(f) ** 2 for _, d in parts)))
        for source, density in parts:
            names.append(f"onoise_{device}_{source}")
            columns.append(lambda f, density=density: gain(f) * density(f))
    names.append("onoise_spectrum")
    total = lambda f: math.sqrt(sum(d(f) ** 2 for _, _, d in sources))
    lines = [" ".join(names) + extra_header]
    for f in FREQUENCIES:
        values = [f, f, total(f)] + [column(f) for column in columns] + [gain(f) * total(f)]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def white(level):
    return lambda f: level


def flicker(level_at_1k):
    return lambda f: level_at_1k * math.sqrt(1e3 / f)


def falling_gain(f):
    return 50 / math.sqrt(1 + (f / 1e5) ** 2)


def test_white_and_flicker_shares_with_a_falling_gain():
    # 20 nV/rtHz white and a flicker of 60 nV/rtHz at 1 kHz on one device, 10 nV/rtHz on another.
    table = spectra_table(falling_gain, [
        ("n.x1.m1.nmos", "idid", white(20e-9)), ("n.x1.m1.nmos", "flicker", flicker(60e-9)),
        ("n.x1.r1.nr1", "body thermal noise", white(10e-9))])
    total, rows = breakdown.breakdown(table)
    band = FREQUENCIES[-1] - FREQUENCIES[0]
    white_m1 = (20e-9) ** 2 * band
    flicker_m1 = (60e-9) ** 2 * 1e3 * math.log(FREQUENCIES[-1] / FREQUENCIES[0])
    white_r1 = (10e-9) ** 2 * band
    assert total == pytest.approx(math.sqrt(white_m1 + flicker_m1 + white_r1), rel=1e-3)
    names = [row[0] for row in rows]
    assert names == ["x1.m1.nmos", "x1.r1.nr1"]
    m1 = rows[0]
    assert m1[1] == pytest.approx(math.sqrt(white_m1 + flicker_m1), rel=1e-3)
    assert m1[3]["flicker"] == pytest.approx(flicker_m1 / (white_m1 + flicker_m1), rel=1e-3)
    assert rows[1][3] == {"body thermal noise": pytest.approx(1.0)}


def test_larger_device_comes_first_in_either_order():
    for first, second in ((30e-9, 10e-9), (10e-9, 30e-9)):
        table = spectra_table(falling_gain, [("n.a.nr1", "thermal", white(first)),
                                             ("n.b.nr1", "thermal", white(second))])
        _, rows = breakdown.breakdown(table)
        assert rows[0][0] == ("a.nr1" if first > second else "b.nr1")
        assert rows[0][2] == pytest.approx(0.9, rel=1e-6)


def test_repeated_source_names_are_summed():
    table = spectra_table(falling_gain, [("n.m.nmos", "flicker", white(0.0)),
                                         ("n.m.nmos", "flicker", white(30e-9)),
                                         ("n.m.nmos", "idid", white(40e-9))])
    _, rows = breakdown.breakdown(table)
    assert rows[0][3]["flicker"] == pytest.approx(0.36, rel=1e-6)


def test_missing_total_spectrum_fails():
    table = spectra_table(falling_gain, [("n.a.nr1", "thermal", white(10e-9))])
    with pytest.raises(breakdown.BreakdownError):
        breakdown.breakdown(table.replace("inoise_spectrum", "inoise_other"))


def test_garbled_line_fails():
    table = spectra_table(falling_gain, [("n.a.nr1", "thermal", white(10e-9))]).splitlines()
    table[5] = table[5].replace("e", "x", 1)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.breakdown("\n".join(table))


def test_table_without_device_spectra_fails():
    lines = ["frequency frequency inoise_spectrum onoise_spectrum"]
    lines += [f"{f} {f} 1e-8 1e-7" for f in FREQUENCIES]
    with pytest.raises(breakdown.BreakdownError):
        breakdown.breakdown("\n".join(lines))


def test_deck_gets_a_summary_and_a_dump():
    deck = "title\n.control\nnoise v(x1p,x1n) vdiff lin 4991 1k 500k\nprint in_uvrms\n.endc\n"
    text = breakdown.summary_deck(deck)
    assert f"noise v(x1p,x1n) vdiff {breakdown.SWEEP} 1" in text
    assert f"wrdata {breakdown.SPECTRA} all" in text


def test_deck_without_a_noise_command_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.summary_deck("title\n.control\nop\n.endc\n")
