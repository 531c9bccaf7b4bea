import json
import math

import numpy as np
import pytest
from PIL import Image

from gotab import model, plots

EMF_0DBM = math.sqrt(8 * 50 * 1e-3)  # EMF of 0 dBm available from 50 ohm
CELLS = ("gotab_bias.schematic", "gotab_boost", "gotab_power")


def range_dict(gain=10.0):
    return {
        "amam": {"gain": gain, "lift": 0.0, "lift_knee": 0.1, "saturation": 1e3, "smoothness": 1.0},
        "ampm": {"phase": 10.0, "swing": -20.0, "knee": EMF_0DBM, "turn": 0.0, "turn_knee": 1.0},
        "supply": {"idle": 0.1, "slope": 0.0, "curvature": 0.0},
        "supply_v": 1.2, "noise_v": 1e-9, "memory_s": 0.0,
    }


def run_dict(band, boost):
    # One step at 0 dBm available: 3.162 V into 50 ohm is 100 mW, 100 mA from 1.2 V
    step = {"level_dbm": 0, "emf_v": EMF_0DBM, "output_v": math.sqrt(0.2 * 50), "phase_deg": 0.0,
            "supply_a": 0.1, "lift": 1.0}
    wrapped = {**step, "level_dbm": -10, "phase_deg": 350.0}
    return {"band": band, "boost": boost, "gain": 10.0, "phase_deg": 10.0, "idle_a": 0.1, "noise_v": 1e-9,
            "supply_v": 1.2, "avg_tau_s": None, "steps": [wrapped, step]}


# INPUT FILES

def write_sparam(path, s11, s12, s21, s22, points=41):
    frequency = np.logspace(8, 10, points)
    columns = [frequency.astype(complex)] + [np.full(points, value, dtype=complex) for value in (s11, s12, s21, s22)]
    names = ("frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2")
    header = ["Title: gotab plots test", "Date: today", "Plotname: SP Analysis", "Flags: complex",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 's-param'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns)
    values = np.stack((table.real, table.imag), axis=-1).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.tobytes())


def make_inputs(folder):
    model_root = folder / "sweeps" / "tt"
    model_json = model_root / "spec" / "model" / "tt" / "model.json"
    sparam = folder / "sparam" / "spec" / "sparam" / "tt"
    for root in (model_root, folder / "sparam"):
        (root / "netlists").mkdir(parents=True)
        for cell in CELLS:
            (root / "netlists" / f"{cell}.spice").write_text("")
    model_json.parent.mkdir(parents=True)
    sparam.mkdir(parents=True)

    record = {"corner": "tt", "fixed_dbm": -12.0, "figures": {},
              "runs": [run_dict(band, boost) for band in ("hi", "lo") for boost in ("on", "cut")],
              "ranges": {key: range_dict() for key in ("hi_on", "lo_on", "hi_cut", "lo_cut")}}
    model_json.write_text(json.dumps(record))
    for band in ("hi", "lo"):
        write_sparam(sparam / f"sparam_{band}.raw", 0.2, 0.1, 2.0, 0.3)
    return model_json, sparam


# KNOWN ANSWERS

def test_model_curves_at_0_dbm():
    curves = plots.model_curves(model.Range.from_dict(range_dict()), [0.0])
    assert curves["pout_dbm"][0] == pytest.approx(20.0, abs=1e-3)
    assert curves["gain_db"][0] == pytest.approx(20.0, abs=1e-3)
    assert curves["supply_ma"][0] == pytest.approx(100.0, rel=1e-6)

    # (100 mW out less 1 mW in) over 120 mW
    assert curves["pae_pct"][0] == pytest.approx(82.5, abs=0.01)
    assert curves["ampm_deg"][0] == pytest.approx(-10.0, abs=1e-6)


def test_transistor_points_at_0_dbm():
    points = plots.transistor_points(run_dict("hi", "on"))
    assert points["drive_dbm"][1] == pytest.approx(0.0, abs=1e-9)
    assert points["pout_dbm"][1] == pytest.approx(20.0, abs=1e-9)
    assert points["gain_db"][1] == pytest.approx(20.0, abs=1e-9)
    assert points["pae_pct"][1] == pytest.approx(82.5, abs=1e-6)
    assert points["supply_ma"][1] == pytest.approx(100.0)
    assert points["ampm_deg"][1] == pytest.approx(-10.0)

    # 350 degrees against a small-signal 10 degrees is 20 degrees behind, not 340 ahead
    assert points["ampm_deg"][0] == pytest.approx(-20.0)


def test_sparam_curves(tmp_path):
    path = tmp_path / "sparam_hi.raw"
    write_sparam(path, 0.2, 0.1, 2.0, 0.3)
    curves = plots.sparam_curves(path)

    # Delta = 0.06 - 0.2 = -0.14, K = (1 - 0.04 - 0.09 + 0.0196) / (2 * 0.2)
    assert curves["k"] == pytest.approx(np.full(41, 2.224), abs=1e-9)
    assert curves["delta"] == pytest.approx(np.full(41, 0.14), abs=1e-9)
    assert curves["s21"][0] == pytest.approx(6.0206, abs=1e-4)
    assert curves["s11"][0] == pytest.approx(-13.9794, abs=1e-4)
    assert curves["frequency_ghz"][[0, -1]] == pytest.approx([0.1, 10.0])


def test_run_label(tmp_path):
    (tmp_path / "netlists").mkdir()
    for cell in CELLS:
        (tmp_path / "netlists" / f"{cell}.spice").write_text("")
    assert plots.run_label(tmp_path, "model", "tt") == "model bench at tt, gotab_boost and gotab_power extracted"
    for cell in ("gotab_boost", "gotab_power"):
        (tmp_path / "netlists" / f"{cell}.spice").rename(tmp_path / "netlists" / f"{cell}.schematic.spice")
    assert plots.run_label(tmp_path, "model", "tt") == "model bench at tt, all schematic"


def test_four_small_pngs(tmp_path, capsys):
    model_json, sparam = make_inputs(tmp_path)
    assert plots.main([str(model_json), str(sparam), str(tmp_path / "doc")]) == 0
    for name in ("gain_pae", "ampm", "sparam", "supply"):
        path = tmp_path / "doc" / f"{name}.png"
        assert path.stat().st_size < plots.LARGEST_BYTES
        assert Image.open(path).size == (640, 420)


# BAD INPUT

def test_missing_model_fails(tmp_path, capsys):
    model_json, sparam = make_inputs(tmp_path)
    model_json.unlink()
    assert plots.main([str(model_json), str(sparam), str(tmp_path / "doc")]) == 1
    assert "model.json" in capsys.readouterr().err


def test_garbled_model_fails(tmp_path):
    model_json, sparam = make_inputs(tmp_path)
    model_json.write_text(model_json.read_text()[:200])
    assert plots.main([str(model_json), str(sparam), str(tmp_path / "doc")]) == 1


def test_model_without_steps_fails(tmp_path, capsys):
    model_json, sparam = make_inputs(tmp_path)
    record = json.loads(model_json.read_text())
    record["runs"][3]["steps"][1]["supply_a"] = "0.1"
    model_json.write_text(json.dumps(record))
    assert plots.main([str(model_json), str(sparam), str(tmp_path / "doc")]) == 1
    assert "supply_a" in capsys.readouterr().err


def test_missing_sparam_fails(tmp_path, capsys):
    model_json, sparam = make_inputs(tmp_path)
    (sparam / "sparam_lo.raw").unlink()
    assert plots.main([str(model_json), str(sparam), str(tmp_path / "doc")]) == 1
    assert "sparam_lo.raw" in capsys.readouterr().err


def test_truncated_sparam_fails(tmp_path):
    model_json, sparam = make_inputs(tmp_path)
    path = sparam / "sparam_hi.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert plots.main([str(model_json), str(sparam), str(tmp_path / "doc")]) == 1
