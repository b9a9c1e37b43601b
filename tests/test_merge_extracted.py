import os
import subprocess
import sys
from pathlib import Path

import pytest

import merge_extracted

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def run(netlist, out, layout=None):
    command = [sys.executable, str(ROOT / "tools" / "merge_extracted.py"), str(netlist),
               "--layout", str(layout or out.with_suffix(".gds")), "--models", str(MODELS),
               "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True)


def devices(path):
    found = {"mos": [], "caps": {}, "other": []}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].startswith("C"):
            found["caps"][fields[0]] = (fields[1], fields[2], float(fields[3]))
        elif fields[-1].startswith("pre_layout") or "ng=" in line:
            params = dict(field.split("=") for field in fields[6:])
            found["mos"].append((fields[1:5], fields[5], params))
        else:
            found["other"].append(line)
    return found


def value(text):
    return merge_extracted.number(text)


# FINGERS

@pytest.fixture(scope="module")
def fingers(tmp_path_factory):
    out = tmp_path_factory.mktemp("fingers") / "fingers.spice"
    result = run(CASES / "extracted_fingers.spice", out)
    assert result.returncode == 0, result.stderr
    return devices(out)


def test_fingers_turned_round_merge_into_one(fingers):
    merged = [device for device in fingers["mos"] if device[1] == "sg13_lv_nmos"
              and device[0][1] == "G" and value(device[2]["l"]) == pytest.approx(1e-6)]
    assert len(merged) == 1
    nodes, _, params = merged[0]
    assert nodes == ["D", "G", "S", "VSS"]
    assert params["ng"] == "3"
    assert value(params["w"]) == pytest.approx(6e-6)
    # The turned fingers bring their drain area to the merged device's source, and back.
    assert value(params["ad"]) == pytest.approx(1.74e-12)
    assert value(params["as"]) == pytest.approx(1.14e-12)
    assert value(params["pd"]) == pytest.approx(11.74e-6)
    assert value(params["ps"]) == pytest.approx(7.14e-6)


def test_other_length_or_gate_stays_apart(fingers):
    nmos = [device for device in fingers["mos"] if device[1] == "sg13_lv_nmos"]
    assert len(nmos) == 3
    assert any(value(params["l"]) == pytest.approx(0.5e-6) and params["ng"] == "1"
               for _, _, params in nmos)
    assert any(nodes[1] == "G2" and params["ng"] == "1" for nodes, _, params in nmos)


def test_pmos_fingers_merge(fingers):
    pmos = [device for device in fingers["mos"] if device[1] == "sg13_lv_pmos"]
    assert len(pmos) == 1
    assert pmos[0][2]["ng"] == "2"
    assert value(pmos[0][2]["w"]) == pytest.approx(12e-6)


def test_dummy_on_one_net_goes(fingers):
    assert not any(set(nodes) == {"VSS"} for nodes, _, _ in fingers["mos"])
    assert len(fingers["mos"]) == 4


def test_capacitors_and_their_total_are_kept(fingers):
    wiring = {name: cap for name, cap in fingers["caps"].items() if not name.startswith("Cfringe")}
    assert wiring == {"C0": ("D", "G", 1.5e-15), "C1": ("G", "VSS", 2.25e-15),
                      "C2": ("S", "VDD", 4.1e-16)}
    assert sum(cap[2] for cap in wiring.values()) == pytest.approx(4.16e-15)
    assert fingers["other"] == ["X8 D S cap_cmim l=10u w=10u"]


def test_fringe_of_merged_fingers_is_put_back(fingers):
    # The kit's cards give cfrw = 2e-16 / ng (lv NMOS) and 1e-16 / ng (lv PMOS), a um of width.
    # Three NMOS fingers of 2 um lose (3 - 1) x 0.2 fF/um x 2 um = 0.8 fF on each side when
    # merged, two PMOS fingers of 6 um lose 1 x 0.1 fF/um x 6 um = 0.6 fF.
    fringe = sorted((first, second, round(value * 1e15, 4))
                    for name, (first, second, value) in fingers["caps"].items()
                    if name.startswith("Cfringe"))
    assert fringe == [("G", "D", 0.6), ("G", "D", 0.8), ("G", "S", 0.8), ("G", "VDD", 0.6)]


# FLOATING RESISTOR BODIES

def draw_two_resistors(path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("body")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    for x, bottom, upper in ((2.5, "A", "B"), (5.0, "C", "D")):
        box((128, 0), x, 1.25, x + 0.5, 11.25)
        box((14, 0), x - 0.2, 0.6, x + 0.7, 11.9)
        for y0, y1, label_y, name in ((0.85, 1.25, 1.0, bottom), (11.25, 11.65, 11.5, upper)):
            box((5, 0), x, y0, x + 0.5, y1)
            box((6, 0), x + 0.17, y0 + 0.12, x + 0.33, y0 + 0.28)
            box((8, 0), x + 0.02, y0 + 0.05, x + 0.48, y1 - 0.05)
            top.shapes(layout.layer(8, 2)).insert(db.DText(name, db.DTrans(x + 0.25, label_y)))
    layout.write(str(path))


def test_floating_body_lands_on_its_own_resistor(tmp_path):
    layout = tmp_path / "body.gds"
    draw_two_resistors(layout)
    out = tmp_path / "body.spice"
    result = run(CASES / "extracted_body.spice", out, layout)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "net_2_5_1_25" not in text and "Rfloat" not in text
    caps = devices(out)["caps"]
    assert caps["C0_0"] == ("A", "VSS", pytest.approx(2e-15))
    assert caps["C0_1"] == ("B", "VSS", pytest.approx(2e-15))
    # Half of C1 joins A to itself and is left out.
    assert caps["C1_1"] == ("B", "A", pytest.approx(0.5e-15))
    assert "C1_0" not in caps
    assert caps["C2"] == ("C", "VSS", pytest.approx(3e-15))


def test_body_on_no_resistor_fails(tmp_path):
    layout = tmp_path / "body.gds"
    draw_two_resistors(layout)
    netlist = tmp_path / "stray.spice"
    netlist.write_text((CASES / "extracted_body.spice").read_text().replace("net_2_5_1_25", "net_40_0_1_25"))
    result = run(netlist, tmp_path / "out.spice", layout)
    assert result.returncode != 0
    assert "net_40_0_1_25" in result.stderr and "cannot be placed" in result.stderr


# BROKEN INPUT

def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_netlist_cut_short_fails(tmp_path):
    result = run(CASES / "extracted_cut_short.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "line 5" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_unknown_line_fails(tmp_path):
    result = run(CASES / "extracted_unknown_line.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "unknown line" in result.stderr and "Q1" in result.stderr


def test_missing_end_fails(tmp_path):
    netlist = tmp_path / "no_end.spice"
    netlist.write_text("\n".join((CASES / "extracted_fingers.spice").read_text().splitlines()[:-1]) + "\n")
    result = run(netlist, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no .ends" in result.stderr
