import json
import math

import pytest

from gotab import model, sweeps

# Rapp limiter of exponent 1 at 1 dB compression: (1 + x^2)^(1/2) = 10^(1/20)
RAPP_X = math.sqrt(10 ** 0.1 - 1)
SATURATION = 2.0
GAIN = 10.0
P1DB_DBM = 10 * math.log10((RAPP_X * SATURATION / 10 ** 0.05) ** 2 / 100 / 1e-3)
P1DB_EMF = 2 * RAPP_X * SATURATION / GAIN


def range_dict(gain=GAIN, lift=0.0, saturation=SATURATION, swing=-20.0, phase_knee=P1DB_EMF):
    return {
        "amam": {"gain": gain, "lift": lift, "lift_knee": 0.1, "saturation": saturation, "smoothness": 1.0},
        "ampm": {"phase": 10.0, "swing": swing, "knee": phase_knee, "turn": 0.0, "turn_knee": 1.0},
        "supply": {"idle": 0.01, "slope": 0.02, "curvature": 0.0},
        "supply_v": 1.2, "noise_v": 1e-9, "memory_s": 0.0,
    }


def write_record(folder, corner, ranges=None, fixed=-12.0):
    ranges = ranges or {}
    record = {"corner": corner, "fixed_dbm": fixed, "figures": {}, "runs": [],
              "ranges": {key: ranges.get(key, range_dict()) for key in ("hi_on", "lo_on", "hi_cut", "lo_cut")}}
    path = sweeps.model_path(folder, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def write_corners(folder, ranges=None):
    for corner in sweeps.CORNERS:
        write_record(folder, corner, ranges)


# KNOWN ANSWERS

def test_rapp_limiter_compression():
    figures = sweeps.range_figures(model.Range.from_dict(range_dict()), -12.0)
    assert figures["small_signal_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["p1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.01)
    assert figures["peak_drive_dbm"] == pytest.approx(-30.0)
    assert figures["p1db_peak_dbm"] == pytest.approx(P1DB_DBM, abs=0.05)

    # The AM-PM knee sits at the compression drive, so half the swing shows there.
    assert figures["ampm_p1db_deg"] == pytest.approx(-10.0, abs=0.05)


def test_expansion_moves_the_peak():
    figures = sweeps.range_figures(model.Range.from_dict(range_dict(lift=3.0)), -12.0)
    assert figures["peak_drive_dbm"] > -25
    assert figures["peak_gain_db"] > figures["small_signal_db"] + 3
    assert figures["p1db_dbm"] > figures["p1db_peak_dbm"]


def test_boost_on_minus_held(tmp_path):
    write_record(tmp_path, "tt", {"hi_on": range_dict(saturation=10.0), "hi_cut": range_dict(gain=5.0, saturation=4.0)})
    record = sweeps.load_record(sweeps.model_path(tmp_path, "tt"), "tt")
    figures = sweeps.corner_figures(record)

    # Twice the linear gain, less each limiter's own loss at 12 dBm below 1 mW
    linear = 0.5 * 10.0 * math.sqrt(8 * 50 * 10 ** -4.2)
    loss_on = 10 * math.log10(1 + (linear / 10.0) ** 2)
    loss_held = 10 * math.log10(1 + (linear / 2 / 4.0) ** 2)
    assert figures["hi"]["boost_gain_db"] == pytest.approx(20 * math.log10(2) - loss_on + loss_held, abs=1e-3)
    assert figures["lo"]["boost_gain_db"] == pytest.approx(0.0, abs=1e-9)


def test_table_and_csv(tmp_path, capsys):
    write_corners(tmp_path)
    assert sweeps.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "fast_cold" in printed and "Worst corner" in printed
    rows = (tmp_path / "sweeps.csv").read_text().splitlines()
    assert len(rows) == 1 + len(sweeps.CORNERS) * 2 * (2 * len(sweeps.FIGURES) + len(sweeps.BOOST_FIGURES))


# WORST CORNER

def corner_results(values):
    results = {}
    for corner, (p1db, ampm) in values.items():
        figures = {name: 0.0 for name in sweeps.FIGURES}
        figures.update(p1db_dbm=p1db, ampm_fixed_deg=ampm)
        results[corner] = {(band, boost): figures for band in sweeps.BANDS for boost in sweeps.BOOSTS}
        results[corner].update({band: {"boost_gain_db": p1db, "boost_p1db_db": 0.0} for band in sweeps.BANDS})
    return results


def picks(results):
    return {(heading, band, boost): (corner, value) for heading, band, boost, _, corner, value in sweeps.worst_rows(results)}


@pytest.mark.parametrize("order", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_worst_corner_in_both_orders(order):
    values = {"slow_hot": (9.0, -20.0), "fast_cold": (12.0, 5.0)}
    chosen = picks(corner_results({corner: values[corner] for corner in order}))
    assert chosen[("P1dB, small-signal gain", "hi", "on")] == ("slow_hot", 9.0)
    assert chosen[("AM-PM at fixed drive", "lo", "held")] == ("slow_hot", -20.0)
    assert chosen[("boost gain at fixed drive", "lo", "on-held")] == ("slow_hot", 9.0)


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_ampm_worst_by_magnitude(order):
    values = {"tt": (10.0, -5.0), "slow_cold": (10.0, 20.0)}
    chosen = picks(corner_results({corner: values[corner] for corner in order}))
    assert chosen[("AM-PM at fixed drive", "hi", "on")] == ("slow_cold", 20.0)


# BAD INPUT

def test_missing_corner_fails(tmp_path, capsys):
    write_corners(tmp_path)
    sweeps.model_path(tmp_path, "slow_hot").unlink()
    assert sweeps.main([str(tmp_path)]) == 1
    assert "slow_hot" in capsys.readouterr().err
    assert not (tmp_path / "sweeps.csv").exists()


def test_garbled_record_fails(tmp_path):
    write_corners(tmp_path)
    path = sweeps.model_path(tmp_path, "tt")
    path.write_text(path.read_text()[:-40])
    assert sweeps.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("change", ["no range", "wrong corner", "nan", "text fixed drive"])
def test_incomplete_record_fails(tmp_path, change):
    write_corners(tmp_path)
    path = sweeps.model_path(tmp_path, "fast_cold")
    record = json.loads(path.read_text())
    if change == "no range":
        del record["ranges"]["lo_cut"]
    elif change == "wrong corner":
        record["corner"] = "tt"
    elif change == "nan":
        record["ranges"]["hi_on"]["amam"]["saturation"] = float("nan")
    else:
        record["fixed_dbm"] = "-12"
    path.write_text(json.dumps(record))
    assert sweeps.main([str(tmp_path)]) == 1


def test_no_compression_in_the_sweep_fails(tmp_path, capsys):
    write_corners(tmp_path)
    write_record(tmp_path, "slow_cold", {"lo_cut": range_dict(saturation=1e3)})
    assert sweeps.main([str(tmp_path)]) == 1
    assert "compression" in capsys.readouterr().err


# TRANSISTORS AGAINST THE MODEL

def write_drive_sweep(folder, fitted, drives, offset_at=None, offset=0.0, leave_out=None):
    for drive in drives:
        run = folder / "spec" / "rf_window" / f"tt_drive_dbm_{drive:.1f}"
        run.mkdir(parents=True)
        pout = float(fitted.output_dbm(drive)) + (offset if drive == offset_at else 0.0)
        figures = {"pout_dbm": pout, "pavs_dbm": drive, "gain_db": pout - drive,
                   "ac_gain_db": 20.0, "pdc_mw": 30.0, "pae_pct": float(fitted.pae_pct(drive))}
        (run / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()
                                              if name != leave_out))


def test_compare_finds_the_largest_difference(tmp_path, capsys):
    path = write_record(tmp_path / "model", "tt")
    fitted = model.Range.from_dict(range_dict())
    write_drive_sweep(tmp_path / "runs", fitted, (-20, -12, -11, -6), offset_at=-20, offset=0.7)
    assert sweeps.main(["compare", "--drives=-20,-12,-11,-6", str(tmp_path / "runs"), str(path)]) == 0
    printed = capsys.readouterr().out
    assert "pout -0.70 dB at -20 dBm" in printed
    assert "outside -13 to -11 dBm: pout -0.70 dB at -20 dBm, gain -0.70 dB at -20 dBm" in printed

    rows = sweeps.compare(tmp_path / "runs", sweeps.load_record(path), (-20, -12, -11, -6))
    pae = {row["drive_dbm"]: row["pae"] for row in rows}
    assert pae[-6][0] == pytest.approx(pae[-6][1], abs=1e-3)


def test_compare_missing_drive_fails(tmp_path, capsys):
    path = write_record(tmp_path / "model", "tt")
    write_drive_sweep(tmp_path / "runs", model.Range.from_dict(range_dict()), (-20, -12))
    assert sweeps.main(["compare", "--drives=-20,-12,-6", str(tmp_path / "runs"), str(path)]) == 1
    assert "-6 dBm" in capsys.readouterr().err


def test_compare_missing_figure_fails(tmp_path, capsys):
    path = write_record(tmp_path / "model", "tt")
    write_drive_sweep(tmp_path / "runs", model.Range.from_dict(range_dict()), (-20, -12), leave_out="pae_pct")
    assert sweeps.main(["compare", "--drives=-20,-12", str(tmp_path / "runs"), str(path)]) == 1
    assert "pae_pct" in capsys.readouterr().err


def test_compare_wrong_available_power_fails(tmp_path, capsys):
    path = write_record(tmp_path / "model", "tt")
    write_drive_sweep(tmp_path / "runs", model.Range.from_dict(range_dict()), (-20, -12))
    post = tmp_path / "runs" / "spec" / "rf_window" / "tt_drive_dbm_-20.0" / "post.log"
    post.write_text(post.read_text().replace("pavs_dbm = -20", "pavs_dbm = -21"))
    assert sweeps.main(["compare", "--drives=-20,-12", str(tmp_path / "runs"), str(path)]) == 1
    assert "available power" in capsys.readouterr().err
