import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import deck  # noqa: E402

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corner_files(folder, vdd=1.08):
    header = folder / "header.spice"
    header.write_text(f"* header\n.lib {KIT_MODELS}/cornerMOSlv.lib mos_tt\n.param vdd=1.08\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n.subckt cell_a a b\nr1 a b 1k\n.ends cell_a\n"
                       ".subckt cell_b a b\nr1 a b 2k\n.ends cell_b\n")
    environment = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": str(vdd), "SIGNOFF_VCM": "0.6",
                   "SIGNOFF_VREFP": "1.0", "SIGNOFF_VREFN": "0.2", "SIGNOFF_RC_RATIO": "0.8",
                   "SIGNOFF_TEMP": "-40"}
    return blocks.Corner.from_environment(environment)


def project(folder):
    """A deck that includes a cell file, a wrapper that includes it too, and a control file."""
    spice = folder / "spice"
    benches = folder / "benches"
    (benches / "include").mkdir(parents=True)
    spice.mkdir()
    (spice / "cell_a.spice").write_text("* cell_a\n.subckt cell_a a b\nr1 a b 99k\n.ends cell_a\n")
    (spice / "top.spice").write_text(".include cell_a.spice\n.subckt top a\nxa a 0 cell_a\n.ends top\n"
                                     ".model seq_rtl d_cosim simulation=\"ivlng\" "
                                     "sim_args=[\"$ROOT/build/seq/linsd_seq.vvp\"] delay=10p\n")
    (benches / "include" / "check.ctl").write_text("let checked = 1\n")
    bench = benches / "bench.sp"
    bench.write_text("test bench\n.include ../spice/top.spice\n.param vdd=1.2 width=1\n"
                     "xtop n1 top\nvin n1 0 {vdd}\n.control\nop\n.include include/check.ctl\n"
                     "print checked\n.endc\n.end\n")
    return bench


def test_assemble_drops_the_listed_cells_and_inlines_the_rest(tmp_path):
    corner = corner_files(tmp_path)
    text = deck.assemble(project(tmp_path), corner, {"width": 2})
    lines = text.splitlines()
    assert lines[0] == "test bench"
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    assert "99k" not in text
    assert ".subckt top a" in text
    assert "let checked = 1" in text
    assert 'sim_args=["./linsd_seq.vvp"]' in text
    assert "$ROOT" not in text


def test_assemble_sets_the_corner_after_the_deck_defaults(tmp_path):
    corner = corner_files(tmp_path, vdd=1.08)
    lines = deck.assemble(project(tmp_path), corner, {"width": 2}).splitlines()
    end = lines.index(".end")
    default = lines.index(".param vdd=1.2 width=1")
    assert lines.index(".param vdd=1.08") > default
    assert lines.index(".param width=2") > default
    assert lines.index(".param vdd=1.08") < end
    assert ".param rc_ratio=0.8" in lines


def test_run_gives_the_corner_supply(tmp_path):
    corner = corner_files(tmp_path, vdd=1.08)
    bench = tmp_path / "supply.sp"
    bench.write_text("supply\n.param vdd=1.2\nvin n1 0 {vdd}\nr1 n1 0 1k\n.control\nop\n"
                     "let supply = v(n1)\nprint supply\n.endc\n.end\n")
    log = deck.run(bench, corner, "run")
    assert float(deck.figures(log)["supply"]) == pytest.approx(1.08)


def test_run_fails_on_an_ngspice_error(tmp_path):
    corner = corner_files(tmp_path)
    bench = tmp_path / "broken.sp"
    bench.write_text("broken\nvin n1 0 1\nr1 n1 0 1k\n.control\nop\nlet a = v(nowhere)\nprint a\n.endc\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.run(bench, corner, "run")


def test_missing_include_fails(tmp_path):
    corner = corner_files(tmp_path)
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(deck.DeckError, match="missing"):
        deck.assemble(bench, corner)


def test_deck_without_end_fails(tmp_path):
    corner = corner_files(tmp_path)
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(deck.DeckError, match=".end"):
        deck.assemble(bench, corner)


def test_corner_outside_signoff_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="SIGNOFF_CORNER"):
        blocks.Corner.from_environment({})


def test_run_without_the_kit_fails(tmp_path):
    corner = corner_files(tmp_path)
    corner.header.write_text("* header without models\n")
    bench = tmp_path / "supply.sp"
    bench.write_text("supply\nvin n1 0 1\nr1 n1 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(deck.DeckError, match="cornerMOSlv"):
        deck.run(bench, corner, "run")


def test_run_links_the_sequencer_into_its_folder(tmp_path):
    corner = corner_files(tmp_path)
    bench = tmp_path / "cosim.sp"
    bench.write_text("cosim\n.model seq_rtl d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/seq/linsd_seq.vvp\"]\n"
                     "vin n1 0 1\nr1 n1 0 1k\n.control\nop\n.endc\n.end\n")
    deck.run(bench, corner, "run")
    link = corner.folder / "run" / deck.COSIM_LINK
    assert link.is_symlink() and link.resolve() == deck.COSIM_VVP.resolve()
    assert 'sim_args=["./linsd_seq.vvp"]' in (corner.folder / "run" / "deck.sp").read_text()
