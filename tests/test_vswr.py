import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gotab import vswr
from gotab.power import MeasureError
from test_power import parse_figures

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.44e9
PERIOD = 1 / F0
OUTPUT = "v(xdut.xtest.pwr_out)"


# RAW FILE WRITER

def write_raw(path, plotname, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    kinds = {"time": "time"}
    header = [
        "Title: gotab vswr test",
        "Date: today",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kinds.get(name, 'current' if name.startswith('i(') else 'voltage')}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())
    return path


# BVCER SWEEP
# The collector current rises as I0 (1 + ((V - 1.2) / (BV - 1.2))^4), so it doubles at exactly BV.

def sweep_raw(path, breakdown=(2.5, 2.6), idle=(180e-6, 175e-6), stop=3.1):
    sweep = np.round(np.arange(0, stop + 1e-9, 0.01), 6)
    collector = 1.2 + np.clip(sweep - 1, 0, None)
    scale = np.clip(sweep, 0, 1) ** 8
    columns = {"v(v-sweep)": sweep, "v(bias_sweep)": sweep, "v(collector_drive)": collector}
    for group, voltage, current in zip(vswr.GROUPS, breakdown, idle):
        columns[f"i(vmeter_{group})"] = current * scale * (1 + ((collector - 1.2) / (voltage - 1.2)) ** 4)
    return write_raw(path, "DC transfer characteristic", columns)


# PHASE RUNS
# The collector swings as 1.14 + amplitude sin, each emitter sits at its own DC level, and each
# group's feed drops current times 1390 ohm.

def uneven_time(stop=25e-9, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2.0e-12, int(stop / 1.2e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def phase_raw(path, amplitude=1.0, emitters=None, base_ua=(20.0, 15.0), tone=0.0, stop=25e-9, drop=()):
    time = uneven_time(stop)
    carrier = np.sin(2 * np.pi * F0 * time)
    emitters = emitters or {}
    columns = {
        "time": time,
        "v(rfout)": 1.5 * amplitude * carrier + tone * np.sin(2 * np.pi * 1.1e9 * time),
        OUTPUT: 1.14 + amplitude * carrier,
    }
    for group, current in zip(vswr.GROUPS, base_ua):
        columns[f"v(xdut.xtest.xcore.rep_{group})"] = np.full(time.size, 0.71)
        columns[f"v(xdut.xtest.xcore.xpower_base_{group})"] = 0.71 - current * 1e-6 * 1390 + 0.001 * carrier
    for finger in vswr.FINGERS:
        columns[vswr.emitter(finger)] = np.full(time.size, emitters.get(finger, 0.004)) + 0.002 * carrier
    for name in drop:
        del columns[name]
    return write_raw(path, "Transient Analysis", columns)


def folder_raws(folder, amplitudes=None, emitters=None, base_ua=None, **sweep):
    sweep_raw(folder / "vswr_bvcer.raw", **sweep)
    for phase in vswr.PHASES:
        phase_raw(folder / f"vswr_phase_{phase}.raw",
                  amplitude=(amplitudes or {}).get(phase, 0.8),
                  emitters=(emitters or {}).get(phase),
                  base_ua=(base_ua or {}).get(phase, (20.0, 15.0)))
    return folder


def figures(capsys, folder):
    assert vswr.main([str(folder)]) == 0
    return parse_figures(capsys.readouterr().out)


def fails(capsys, folder):
    assert vswr.main([str(folder)]) != 0
    error = capsys.readouterr().err.strip()
    assert error and "\n" not in error
    return error


# BVCER

def test_breakdown_known_answer(tmp_path):
    result = vswr.bvcer_figures(sweep_raw(tmp_path / "sweep.raw", breakdown=(2.43, 2.77)))
    assert result["bvcer_a_v"] == pytest.approx(2.43, abs=0.005)
    assert result["bvcer_b_v"] == pytest.approx(2.77, abs=0.005)
    assert result["bvcer_v"] == pytest.approx(2.43, abs=0.005)
    assert result["idle_a_ua"] == pytest.approx(180.0)


@pytest.mark.parametrize("breakdown, lower", [((2.3, 2.7), 2.3), ((2.7, 2.3), 2.3)])
def test_breakdown_picks_the_lower_group(tmp_path, breakdown, lower):
    result = vswr.bvcer_figures(sweep_raw(tmp_path / "sweep.raw", breakdown=breakdown))
    assert result["bvcer_v"] == pytest.approx(lower, abs=0.005)


def test_breakdown_beyond_the_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not double"):
        vswr.bvcer_figures(sweep_raw(tmp_path / "sweep.raw", breakdown=(2.5, 3.4)))


def test_breakdown_without_idle_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="not positive"):
        vswr.bvcer_figures(sweep_raw(tmp_path / "sweep.raw", idle=(180e-6, -1e-9)))


def test_breakdown_without_bias_fails(tmp_path):
    with pytest.raises(MeasureError, match="never biased"):
        vswr.bvcer_figures(sweep_raw(tmp_path / "sweep.raw", stop=0.9))


# ONE PHASE

def test_phase_known_answer(tmp_path):
    emitters = {"b_7x": -0.02}
    result = vswr.phase_figures(phase_raw(tmp_path / "phase.raw", amplitude=1.0, emitters=emitters,
                                          base_ua=(20.0, 15.0)))

    # 1.14 + 1.0 + 0.02, less the emitter's 2 mV of ripple in phase with the collector
    assert result["vce_peak_v"] == pytest.approx(2.158, abs=0.002)
    assert result["base_current_ua"] == pytest.approx(15.0, rel=0.01)
    assert result["residual"] < 0.01


def test_reversed_base_current(tmp_path):
    result = vswr.phase_figures(phase_raw(tmp_path / "phase.raw", base_ua=(-4.0, 12.0)))
    assert result["base_current_ua"] == pytest.approx(-4.0, rel=0.01)


def test_tone_beside_the_carrier(tmp_path):
    result = vswr.phase_figures(phase_raw(tmp_path / "phase.raw", amplitude=1.0, tone=0.3))

    # The difference over one period scales the 1.1 GHz tone by 2 |sin(pi f T)|
    residual = 0.3 * 2 * abs(math.sin(math.pi * 1.1e9 * PERIOD)) / math.sqrt(2)
    swing = math.sqrt((1.5 ** 2 + 0.3 ** 2) / 2)
    assert result["residual"] == pytest.approx(residual / swing, rel=0.05)


def test_no_drive_fails(tmp_path):
    with pytest.raises(MeasureError, match="no drive"):
        vswr.phase_figures(phase_raw(tmp_path / "phase.raw", amplitude=0.0))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="before"):
        vswr.phase_figures(phase_raw(tmp_path / "phase.raw", stop=20e-9))


# WORST PICK

@pytest.mark.parametrize("high, low", [(2, 7), (7, 2)])
def test_worst_phase_and_finger(tmp_path, capsys, high, low):
    amplitudes = {high: 1.1, low: 0.5}
    emitters = {high: {"a_3x": -0.03} if high < low else {"b_12x": -0.03}}
    base_ua = {high: (9.0, 14.0), low: (16.0, -2.5)}
    result = figures(capsys, folder_raws(tmp_path, amplitudes, emitters, base_ua, breakdown=(2.4, 2.6)))

    assert result["vce_peak_v"] == pytest.approx(1.14 + 1.1 + 0.03 - 0.002, abs=0.002)
    assert result["vce_peak_phase"] == high
    assert result[f"vce_peak_k{low}_v"] == pytest.approx(1.14 + 0.5 - 0.004 - 0.002, abs=0.002)
    assert result["bvcer_v"] == pytest.approx(2.4, abs=0.005)
    assert result["vce_over_bvcer"] == pytest.approx(result["vce_peak_v"] / 2.4, rel=0.003)
    assert result["base_current_min_ua"] == pytest.approx(-2.5, rel=0.01)
    assert result[f"base_current_k{high}_ua"] == pytest.approx(9.0, rel=0.01)


def test_worst_residual(tmp_path, capsys):
    folder = folder_raws(tmp_path)
    phase_raw(folder / "vswr_phase_5.raw", amplitude=0.8, tone=0.2)
    result = figures(capsys, folder)
    assert result["residual_max"] == result["residual_k5"]
    assert result["residual_max"] > 10 * result["residual_k4"]


# FAILURES

def test_missing_phase(tmp_path, capsys):
    folder = folder_raws(tmp_path)
    (folder / "vswr_phase_6.raw").unlink()
    assert "vswr_phase_6.raw" in fails(capsys, folder)


def test_missing_sweep(tmp_path, capsys):
    folder = folder_raws(tmp_path)
    (folder / "vswr_bvcer.raw").unlink()
    assert "vswr_bvcer.raw" in fails(capsys, folder)


def test_missing_emitter(tmp_path, capsys):
    folder = folder_raws(tmp_path)
    phase_raw(folder / "vswr_phase_3.raw", drop=[vswr.emitter("b_15x")])
    assert "emit_b_15x" in fails(capsys, folder)


def test_truncated_phase(tmp_path, capsys):
    folder = folder_raws(tmp_path)
    path = folder / "vswr_phase_8.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert "truncated" in fails(capsys, folder)


def test_garbled_sweep(tmp_path, capsys):
    folder = folder_raws(tmp_path)
    (folder / "vswr_bvcer.raw").write_bytes(b"Title: x\nPlotname: DC\nnothing here\n")
    assert "vswr_bvcer.raw" in fails(capsys, folder)


def test_command_line_exit_code(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gotab.vswr", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
