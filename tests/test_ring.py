import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gotab import ring
from gotab.power import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
PERIOD = 1 / F0
TONE = 1.1e9
RISE = 50e-12
WIDTH = 100e-12

# Kick start, end of run and supply current of each run, as bench/kick.sp runs them
RUNS = {
    ("hi", "idle"): (4e-9, 20e-9, 9e-3),
    ("hi", "driven"): (22e-9, 40e-9, 60e-3),
    ("lo", "idle"): (4e-9, 20e-9, 3.5e-3),
    ("lo", "driven"): (22e-9, 40e-9, 35e-3),
}


# RAW FILE WRITER

def write_raw(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = [
        "Title: gotab ring test",
        "Date: today",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


# SIGNALS

def uneven_time(stop, seed=5):
    steps = np.random.default_rng(seed).uniform(0.4e-12, 2.0e-12, int(stop / 1.2e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def kick_pulse(time, start):
    return np.interp(time, [0, start, start + RISE, start + RISE + WIDTH, start + 2 * RISE + WIDTH, 1],
                     [0, 0, 1, 1, 0, 0])


def half_height(start):
    return start + RISE / 2


def carrier(time, amplitude):
    phase = 2 * np.pi * F0 * time
    return 0.4 + amplitude * (np.sin(phase) + 0.3 * np.sin(2 * phase + 0.5) + 0.1 * np.sin(3 * phase + 1.0))


def tone(time, start, amplitude, tau, frequency=TONE):
    elapsed = np.clip(time - start, 0, None)
    decay = np.exp(-elapsed / tau) if tau else 1.0
    return np.where(time >= start, amplitude * decay * np.sin(2 * np.pi * frequency * elapsed), 0.0)


def expected_ratio(start, stop, tau):
    return math.exp(-((stop - ring.LATE_SPAN) - (half_height(start) + ring.EARLY_START)) / tau)


def expected_early(amplitude, tau, frequency=TONE):
    # The difference of a decaying tone is the same tone scaled by |1 - exp(T/tau - j w T)|.
    scale = abs(1 - math.exp(PERIOD / tau) * np.exp(-2j * np.pi * frequency * PERIOD))
    span = ring.EARLY_STOP - ring.EARLY_START
    mean_decay = math.exp(-2 * ring.EARLY_START / tau) * tau / (2 * span) * (1 - math.exp(-2 * span / tau))
    return amplitude * scale / math.sqrt(2) * math.sqrt(mean_decay)


def run_raw(path, start, stop, supply, carrier_amplitude, responses):
    time = uneven_time(stop)
    columns = {"time": time, "v(kick)": kick_pulse(time, start), "i(vsup)": np.full(time.size, -supply)}
    for name in ring.VECTORS:
        columns[name] = carrier(time, carrier_amplitude) + responses[name](time)
    write_raw(path, columns)
    return path


def decaying(start, amplitude, tau, frequency=TONE):
    return lambda time: tone(time, half_height(start), amplitude, tau, frequency)


def four_runs(folder, taus, hi_lo_idle_ma=(9e-3, 3.5e-3), driven_carrier=1.0):
    for (band, drive), (start, stop, supply) in RUNS.items():
        if drive == "idle":
            supply = hi_lo_idle_ma[0] if band == "hi" else hi_lo_idle_ma[1]
        amplitude = driven_carrier if drive == "driven" else 0.0
        out_tau, in_tau = taus[band, drive]
        run_raw(folder / f"kick_{band}_{drive}.raw", start, stop, supply, amplitude, {
            "v(rfout)": decaying(start, 0.05, out_tau),
            "v(pwr_in)": decaying(start, 0.02, in_tau),
        })
    return folder


def figures(capsys, folder):
    assert ring.main([str(folder)]) == 0
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def fails(capsys, folder):
    assert ring.main([str(folder)]) != 0
    error = capsys.readouterr().err.strip()
    assert error and "\n" not in error
    return error


def both(response):
    return {name: response for name in ring.VECTORS}


# DECAY RATIO

@pytest.mark.parametrize("start, stop", [(4e-9, 20e-9), (22e-9, 40e-9)])
def test_decaying_tone_under_carrier(tmp_path, start, stop):
    path = run_raw(tmp_path / "run.raw", start, stop, 0.01, 1.0, both(decaying(start, 0.05, 5e-9)))
    result = ring.run_figures(path)

    # 13.3 ns idle and 15.3 ns driven between the windows, 0.070 and 0.047 for tau = 5 ns
    assert result["ratio"] == pytest.approx(expected_ratio(start, stop, 5e-9), rel=0.1)
    assert result["early_mv"] == pytest.approx(1e3 * expected_early(0.05, 5e-9), rel=0.05)
    assert result["carrier_v"] == pytest.approx(math.sqrt((1 + 0.09 + 0.01) / 2), rel=0.01)
    assert result["supply_ma"] == pytest.approx(10.0)


def test_sustained_tone_does_not_decay(tmp_path):
    path = run_raw(tmp_path / "run.raw", 22e-9, 40e-9, 0.01, 1.0, both(decaying(22e-9, 0.05, None)))
    assert ring.run_figures(path)["ratio"] == pytest.approx(1.0, abs=0.1)


def test_oscillation_before_the_kick(tmp_path):
    def response(time):
        return 0.03 * np.sin(2 * np.pi * 0.7e9 * time) + decaying(22e-9, 0.1, 2.5e-9)(time)

    path = run_raw(tmp_path / "run.raw", 22e-9, 40e-9, 0.01, 1.0, both(response))
    result = ring.run_figures(path)

    # The sustained tone stays in the late window, the kick's ringing has gone by then
    sustained = 0.03 * 2 * abs(math.sin(math.pi * 0.7e9 * PERIOD)) / math.sqrt(2)
    early = math.hypot(sustained, expected_early(0.1, 2.5e-9))
    assert result["ratio"] == pytest.approx(sustained / early, rel=0.1)
    assert result["ratio"] > 0.3


def test_ringing_at_the_carrier_decays(tmp_path):
    response = decaying(22e-9, 0.1, 1e-9, frequency=F0)
    path = run_raw(tmp_path / "run.raw", 22e-9, 40e-9, 0.01, 1.0, both(response))
    result = ring.run_figures(path)
    assert result["ratio"] < 0.02
    assert result["early_mv"] == pytest.approx(1e3 * expected_early(0.1, 1e-9, F0), rel=0.05)


def test_carrier_alone_fails(tmp_path):
    path = run_raw(tmp_path / "run.raw", 22e-9, 40e-9, 0.01, 1.0, both(lambda time: 0.0 * time))
    with pytest.raises(MeasureError, match="floor"):
        ring.run_figures(path)


def test_settling_carrier_without_response_fails(tmp_path):
    # Envelope settling leaves a residual that shrinks by itself, and must not pass for a kick response.
    def drifting(time):
        return 2.0 * np.exp(-time / 8e-9) * np.sin(2 * np.pi * F0 * time)

    path = run_raw(tmp_path / "run.raw", 22e-9, 40e-9, 0.01, 1.0, both(drifting))
    with pytest.raises(MeasureError, match="times"):
        ring.run_figures(path)


# WORST PICK

def test_worst_of_vectors_and_runs(tmp_path, capsys):
    taus = {
        ("hi", "idle"): (2.5e-9, 5e-9),
        ("hi", "driven"): (10e-9, 2.5e-9),
        ("lo", "idle"): (8e-9, 2.5e-9),
        ("lo", "driven"): (2.5e-9, 5e-9),
    }
    result = figures(capsys, four_runs(tmp_path, taus))

    hi_idle = expected_ratio(4e-9, 20e-9, 5e-9)
    hi_driven = expected_ratio(22e-9, 40e-9, 10e-9)
    lo_idle = expected_ratio(4e-9, 20e-9, 8e-9)
    lo_driven = expected_ratio(22e-9, 40e-9, 5e-9)
    assert result["ring_hi_idle"] == pytest.approx(hi_idle, rel=0.1)
    assert result["ring_hi_driven"] == pytest.approx(hi_driven, rel=0.1)
    assert result["ring_lo_idle"] == pytest.approx(lo_idle, rel=0.1)
    assert result["ring_lo_driven"] == pytest.approx(lo_driven, rel=0.1)
    assert result["ring_hi"] == result["ring_hi_driven"]
    assert result["ring_lo"] == result["ring_lo_idle"]
    assert result["supply_hi_idle_ma"] == pytest.approx(9.0)
    assert result["supply_lo_idle_ma"] == pytest.approx(3.5)


# SWITCH CHECKS

def test_range_not_switched(tmp_path, capsys):
    taus = dict.fromkeys(RUNS, (2.5e-9, 2.5e-9))
    assert "range not switched" in fails(capsys, four_runs(tmp_path, taus, hi_lo_idle_ma=(9e-3, 9e-3)))


def test_drive_not_switched(tmp_path, capsys):
    taus = dict.fromkeys(RUNS, (2.5e-9, 2.5e-9))
    assert "drive not switched" in fails(capsys, four_runs(tmp_path, taus, driven_carrier=0.0))


# NGSPICE TANKS

def test_ngspice_tanks(tmp_path, capsys):
    deck = shutil.copy(CASES / "ring_tank.sp", tmp_path)
    subprocess.run(["ngspice", "-b", Path(deck).name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    result = figures(capsys, tmp_path)

    # rfout decays with 5 ns and pwr_in with 10 ns in the low range
    assert result["ring_hi_idle"] == pytest.approx(expected_ratio(4e-9, 20e-9, 5e-9), rel=0.1)
    assert result["ring_hi_driven"] == pytest.approx(expected_ratio(22e-9, 40e-9, 5e-9), rel=0.1)
    assert result["ring_lo"] == pytest.approx(expected_ratio(4e-9, 20e-9, 10e-9), rel=0.1)
    assert result["carrier_hi_driven_v"] > 0.1
    assert result["supply_lo_idle_ma"] == pytest.approx(3.0)


# FAILURES

def test_missing_raw(tmp_path, capsys):
    four_runs(tmp_path, dict.fromkeys(RUNS, (2.5e-9, 2.5e-9)))
    (tmp_path / "kick_lo_driven.raw").unlink()
    assert "kick_lo_driven.raw" in fails(capsys, tmp_path)


def test_missing_vector(tmp_path, capsys):
    four_runs(tmp_path, dict.fromkeys(RUNS, (2.5e-9, 2.5e-9)))
    time = uneven_time(20e-9)
    write_raw(tmp_path / "kick_hi_idle.raw", {
        "time": time, "v(kick)": kick_pulse(time, 4e-9), "i(vsup)": np.full(time.size, -9e-3),
        "v(rfout)": decaying(4e-9, 0.05, 2.5e-9)(time),
    })
    assert "v(pwr_in)" in fails(capsys, tmp_path)


def test_truncated_raw(tmp_path, capsys):
    four_runs(tmp_path, dict.fromkeys(RUNS, (2.5e-9, 2.5e-9)))
    path = tmp_path / "kick_hi_driven.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert "truncated" in fails(capsys, tmp_path)


def test_no_kick(tmp_path):
    time = uneven_time(20e-9)
    path = tmp_path / "run.raw"
    write_raw(path, {
        "time": time, "v(kick)": np.zeros(time.size), "i(vsup)": np.full(time.size, -9e-3),
        "v(rfout)": decaying(4e-9, 0.05, 2.5e-9)(time), "v(pwr_in)": decaying(4e-9, 0.05, 2.5e-9)(time),
    })
    with pytest.raises(MeasureError, match="no kick"):
        ring.run_figures(path)


def test_run_too_short(tmp_path):
    path = run_raw(tmp_path / "run.raw", 4e-9, 8e-9, 0.01, 0.0, both(decaying(4e-9, 0.05, 2.5e-9)))
    with pytest.raises(MeasureError, match="too soon"):
        ring.run_figures(path)


def test_command_line_exit_code(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gotab.ring", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
