import subprocess
import sys
from pathlib import Path

import pytest

from gotab import fold

ROOT = Path(__file__).resolve().parents[1]

# Three fingers of one leg, the middle one extracted with source and drain swapped, a finger of
# another leg on the same gate, a longer device on the same nets, and a wire capacitor.
CELL = """* extracted
.subckt legs vcc gate out_a out_b
X0 out_a gate vcc vcc sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X1 vcc gate out_a vcc sg13_lv_pmos ad=3p pd=12u as=1p ps=4u w=5u l=1u pre_layout=0
X2 out_a gate vcc vcc sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X3 out_b gate vcc vcc sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X4 out_a gate vcc vcc sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=2u pre_layout=0
X5 out_a out_b vss rsil l=3u w=2u
X6 vcc vcc vcc vcc sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X7 vss vss vss vss npn13g2 nx=1
X8 out_a out_a vss vss npn13g2 nx=1
Cw0 out_a vcc 1.5e-15
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "sg13_lv_pmos" in tokens:
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], params)
    return found


def test_parallel_fingers_fold_with_areas_summed():
    folded = devices(fold.fold(CELL))
    assert set(folded) == {"X0", "X3", "X4"}

    nets, params = folded["X0"]
    assert nets == ["out_a", "gate", "vcc", "vcc"]
    assert float(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    assert params["l"] == "1u"
    # X1's source area is on out_a, its drain area on vcc, so they cross over.
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(7e-12)
    assert float(params["pd"]) == pytest.approx(12e-6)
    assert float(params["ps"]) == pytest.approx(28e-6)


def test_other_lines_pass_unchanged():
    folded = fold.fold(CELL)
    assert "X5 out_a out_b vss rsil l=3u w=2u" in folded
    assert "Cw0 out_a vcc 1.5e-15" in folded
    lines = folded.splitlines()
    assert lines.index(".ends") > max(index for index, line in enumerate(lines) if line.startswith("X"))


def test_shorted_dummies_dropped():
    folded = fold.fold(CELL)
    assert "X6 " not in folded and "X7 " not in folded
    assert "X8 out_a out_a vss vss npn13g2 nx=1" in folded


def test_single_fingers_keep_their_size():
    nets, params = devices(fold.fold(CELL))["X4"]
    assert float(params["w"]) == pytest.approx(5e-6)
    assert params["ng"] == "1" and params["l"] == "2u"


def test_continuation_lines_joined():
    text = CELL.replace("X2 out_a gate vcc vcc sg13_lv_pmos ad=1p pd=4u",
                        "X2 out_a gate vcc vcc sg13_lv_pmos ad=1p\n+ pd=4u")
    assert devices(fold.fold(text))["X0"][1]["ng"] == "3"


@pytest.mark.parametrize("damage", [
    ("w=5u l=2u", "w=5u"),
    ("ad=1p pd=4u as=2p ps=8u w=5u l=2u", "ad=1p pd=4u as=2p ps=8u w=five l=2u"),
    ("pre_layout=0\nX5", "pre_layout\nX5"),
    (".ends\n", ""),
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(fold.FoldError):
        fold.fold(CELL.replace(*damage, 1))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gotab.fold", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_folded_file(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    assert fold.main([str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    assert len(devices((tmp_path / "out" / "cell.spice").read_text())) == 3
