from pathlib import Path

import pytest

from gotab import lef

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "block.lef"


def write(tmp_path, text):
    path = tmp_path / "case.lef"
    path.write_text(text)
    return path


def netlist(tmp_path, ports):
    path = tmp_path / "case.spice"
    path.write_text(f"* case\n.subckt block {ports}\n.ends block\n")
    return path


# KNOWN CELL

def test_reads_size_origin_and_pins():
    macro = lef.read(CASE.read_text(), "block")
    assert macro.size == (40.0, 20.0)
    assert macro.box() == (-2.0, -1.0, 38.0, 19.0)
    assert macro.pins["rfin"].direction == "INPUT" and macro.pins["vss"].use == "GROUND"
    assert len(macro.pins["vss"].rects) == 2
    assert macro.obstructions == {"Metal1"}
    assert lef.problems(macro, ["rfin", "vss"]) == []


def test_pin_off_the_edge_or_on_a_low_metal_fails():
    text = CASE.read_text().replace("RECT -2.000 4.000", "RECT -1.000 4.000")
    macro = lef.read(text, "block")
    assert lef.problems(macro, ["rfin", "vss"]) == ["PIN rfin has no Metal5 or TopMetal1 rectangle on the cell's edge"]
    text = CASE.read_text().replace("LAYER Metal5", "LAYER Metal4")
    assert lef.problems(lef.read(text, "block"), ["rfin", "vss"]) == \
        ["PIN vss has no Metal5 or TopMetal1 rectangle on the cell's edge"]


def test_missing_and_extra_pins_fail(tmp_path):
    macro = lef.read(CASE.read_text(), "block")
    assert lef.problems(macro, ["rfin", "vss", "vcc"]) == ["no PIN vcc"]
    assert lef.problems(macro, ["vss"]) == ["PIN rfin is no port of the cell"]
    assert lef.main([str(CASE), str(netlist(tmp_path, "rfin vss vcc")), "block"]) == 1
    assert lef.main([str(CASE), str(netlist(tmp_path, "rfin vss")), "block"]) == 0


def test_no_obstruction_or_direction_fails():
    text = CASE.read_text().replace("    DIRECTION INPUT ;\n", "")
    assert lef.problems(lef.read(text, "block"), ["rfin", "vss"]) == ["PIN rfin lacks DIRECTION or USE"]
    start, end = CASE.read_text().index("  OBS"), CASE.read_text().index("END block")
    text = CASE.read_text()[:start] + CASE.read_text()[end:]
    assert lef.problems(lef.read(text, "block"), ["rfin", "vss"]) == ["no OBS"]


# BROKEN INPUT

@pytest.mark.parametrize("old, new", [
    ("SIZE 40.000 BY 20.000", "SIZE 40.000 20.000"),
    ("RECT 10.000 -1.000 12.000 1.000", "RECT 10.000 -1.000 12.000"),
    ("RECT -2.000 4.000", "RECT -2.x00 4.000"),
    ("END block\n", ""),
])
def test_garbled_lef_fails(tmp_path, old, new):
    text = CASE.read_text().replace(old, new)
    with pytest.raises(lef.LefError):
        lef.read(text, "block")
    assert lef.main([str(write(tmp_path, text)), str(netlist(tmp_path, "rfin vss")), "block"]) == 2


def test_missing_files_and_cells_fail(tmp_path):
    assert lef.main([str(tmp_path / "none.lef"), str(netlist(tmp_path, "rfin vss")), "block"]) == 2
    assert lef.main([str(CASE), str(tmp_path / "none.spice"), "block"]) == 2
    assert lef.main([str(CASE), str(netlist(tmp_path, "rfin vss")), "other_block"]) == 2


# BUILT ABSTRACT

def test_built_core_lef_has_every_pin():
    # make lef writes it; a missing file fails here, so the test suite needs the LEF built first
    built = ROOT / "build" / "lef" / "gotab_core.lef"
    assert lef.main([str(built), str(ROOT / "netlist" / "gotab.spice"), "gotab_core"]) == 0
