import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gotab import model, model_bench
from gotab.power import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
LEVELS = model_bench.LEVELS["hi"]
FIXED = -12.75


def stepped_run(folder, lag_ohms):
    deck = shutil.copy(CASES / "model_steps.sp", folder)
    stop = model_bench.step_ends(LEVELS)[-1]
    (folder / "steps.inc").write_text(
        f"vamp amp 0 pwl({model_bench.staircase(LEVELS)})\n"
        f".param lag_ohms = {lag_ohms}\n"
        f".control\nset stop = {stop:.4e}\n.endc\n")
    subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, check=True, capture_output=True, timeout=300)
    return folder / "steps.raw"


@pytest.fixture(scope="module")
def fast_lag(tmp_path_factory):
    return stepped_run(tmp_path_factory.mktemp("fast"), 1000)


# STEP MEASUREMENT

def test_steps_read_known_gain_phase_and_current(fast_lag):
    steps, idle, lag = model_bench.measure_steps(fast_lag, LEVELS)
    assert idle == pytest.approx(10e-3, rel=1e-6)
    assert [step["level_dbm"] for step in steps] == list(LEVELS)
    for step, level in zip(steps, LEVELS):
        emf = float(model.emf_at(level))
        assert step["emf_v"] == pytest.approx(emf, rel=2e-3)
        assert step["output_v"] == pytest.approx(2.5 * emf, rel=2e-3)
        assert step["phase_deg"] == pytest.approx(30.0, abs=0.2)
        assert step["supply_a"] == pytest.approx(10e-3 + 20e-3 * emf, rel=2e-3)


@pytest.mark.parametrize("lag_ohms", [1000, 5000])
def test_lag_of_a_known_pole(tmp_path, lag_ohms):
    # 1 kohm into 1 pF is 1 ns, 5 kohm is 5 ns
    _, _, lag = model_bench.measure_steps(stepped_run(tmp_path, lag_ohms), LEVELS)
    assert lag == pytest.approx(lag_ohms * 1e-12, rel=0.05)


def test_lag_regression_on_a_synthetic_series():
    ends = model_bench.step_ends(LEVELS)
    time = np.linspace(0, ends[-1], 200001)
    targets = np.select([time <= end for end in ends], [np.full_like(time, value)
                        for value in np.linspace(0.2, 1.0, len(ends))], 1.0)
    series = np.empty_like(time)
    series[0] = 0.0
    step = time[1] - time[0]
    for index in range(1, time.size):
        series[index] = series[index - 1] + (targets[index] - series[index - 1]) * step / 2e-9
    series += 0.01 * np.sin(2 * np.pi * F0 * time)
    assert model_bench.lag_time_constant(time, series, ends) == pytest.approx(2e-9, rel=0.05)


def test_lag_without_movement_reads_the_whole_run():
    ends = model_bench.step_ends(LEVELS)
    time = np.linspace(0, ends[-1], 50001)
    ramp = time / ends[-1]
    assert model_bench.lag_time_constant(time, ramp, ends) == pytest.approx(ends[-1])


def test_tone_amplitude_and_phase_on_uneven_time():
    steps = np.random.default_rng(5).uniform(1e-12, 6e-12, 20000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    values = 0.7 * np.cos(2 * np.pi * F0 * time - 0.4)
    result = model_bench.tone(time, values, 30e-9)
    assert abs(result) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(result) == pytest.approx(-0.4, abs=2e-3)


# FIGURES FROM A KNOWN MODEL

def synthetic_run(band, boost, amam, tau):
    steps = []
    for level in LEVELS:
        emf = float(model.emf_at(level))
        amplitude = float(amam.output(emf))
        steps.append({"level_dbm": level, "emf_v": emf, "output_v": amplitude, "phase_deg": 20.0 - 5 * emf,
                      "supply_a": 8e-3 + 0.02 * amplitude, "lift": 1.0})
    return {"band": band, "boost": boost, "gain": amam.gain, "phase_deg": 20.0, "idle_a": 8e-3,
            "noise_v": 6e-9, "supply_v": 1.2, "avg_tau_s": tau, "steps": steps}


def synthetic_runs(hi_tau, lo_tau):
    high = model.AmAm(8.0, 2.5, 0.12, 1.9, 1.6)
    low = model.AmAm(4.5, 4.0, 0.1, 1.2, 2.0)
    held = model.AmAm(8.0, 1.5, 0.12, 1.6, 2.0)
    return {("hi", "on"): synthetic_run("hi", "on", high, hi_tau),
            ("lo", "on"): synthetic_run("lo", "on", low, lo_tau),
            ("hi", "cut"): synthetic_run("hi", "cut", held, None),
            ("lo", "cut"): synthetic_run("lo", "cut", model.AmAm(4.5, 3.0, 0.1, 1.0, 2.0), None)}, high


def test_figures_of_a_known_model():
    runs, high = synthetic_runs(1e-9, 2e-9)
    result, _ = model_bench.figures(runs, FIXED)
    assert result["agree_db"] < 0.01
    assert result["pout_transistor_dbm"] == pytest.approx(float(model.output_dbm(high.output(model.emf_at(FIXED)))))
    drive = model.sweep()
    known = model.compression_point(drive, model.output_dbm(high.output(model.emf_at(drive))), 20 * math.log10(8.0))
    assert result["p1db_hi_dbm"] == pytest.approx(known, abs=0.02)
    assert result["boost_gain_hi_db"] > 0.5


@pytest.mark.parametrize("hi_tau, lo_tau", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_memory_is_the_slower_range(hi_tau, lo_tau):
    result, _ = model_bench.figures(synthetic_runs(hi_tau, lo_tau)[0], FIXED)
    assert result["boost_tau_ns"] == pytest.approx(2.0)


def test_fit_leaves_out_the_fixed_drive():
    runs, _ = synthetic_runs(1e-9, 1e-9)
    for step in runs[("hi", "on")]["steps"]:
        if abs(step["level_dbm"] - FIXED) <= 1:
            step["output_v"] *= 1.5
    result, _ = model_bench.figures(runs, FIXED)
    assert result["agree_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)


def test_missing_fixed_drive_step_fails():
    runs, _ = synthetic_runs(1e-9, 1e-9)
    runs[("hi", "on")]["steps"] = [step for step in runs[("hi", "on")]["steps"] if step["level_dbm"] != FIXED]
    with pytest.raises(model_bench.BenchError, match="fixed drive"):
        model_bench.figures(runs, FIXED)


# MISSING AND GARBLED RUNS

def test_missing_steps_file(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.measure_steps(tmp_path / "steps.raw", LEVELS)


def test_truncated_steps_file(fast_lag, tmp_path):
    blob = fast_lag.read_bytes()
    damaged = tmp_path / "steps.raw"
    damaged.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(MeasureError):
        model_bench.measure_steps(damaged, LEVELS)


def test_failed_simulation_raises(tmp_path):
    text = "broken deck\nxmissing a b nosuchcell\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(tmp_path / "run", text)


def test_echo_line_must_be_there_once(tmp_path):
    assert model_bench.echoed("output_noise_v = 6.3e-09\n", "output_noise_v", tmp_path) == pytest.approx(6.3e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("output_noise_v = \n", "output_noise_v", tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("output_noise_v = nan-ish\n", "output_noise_v", tmp_path)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_fixed_drive_read_from_common(tmp_path):
    assert model_bench.fixed_drive_dbm() == FIXED
    bad = tmp_path / "common.inc"
    bad.write_text(".param pavs = -12\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.fixed_drive_dbm(bad)
