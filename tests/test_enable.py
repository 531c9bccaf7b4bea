import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gotab import enable
from gotab.power import MeasureError
from test_power import parse_figures, write_raw as write_named_raw

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
IREF = 50e-6
OFF = 0.05e-6  # block current in power-down
EDGES = (1e-6, 4e-6, 7e-6, 10e-6)  # hi rises, hi falls, hi_b rises, hi_b falls
STOP = 13e-6
EDGE = 1e-9
ON = {"hi": 9e-3, "lo": 3.9e-3}


# RAW FILE WRITER

def write_raw(path, columns):
    write_named_raw(path, "Transient Analysis", columns)


# SIGNALS

def uneven_time(seed=7):
    steps = np.random.default_rng(seed).uniform(0.5e-9, 2e-9, int(STOP / 1.25e-9) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps), EDGES, np.add(EDGES, EDGE)))
    return np.unique(np.append(time[time < STOP], STOP))


def drive(time, rise, fall):
    return np.interp(time, [0, rise, rise + EDGE, fall, fall + EDGE, STOP], [0, 0, VDD, VDD, 0, 0])


def block_current(time, taus, bumps=()):
    # Block current with exponential entry and exit at each edge, and optional bumps (start, stop, share).
    current = np.full(time.size, OFF)
    states = (("hi", EDGES[0], EDGES[1]), ("lo", EDGES[2], EDGES[3]))
    for band, on, off in states:
        level = ON[band] - IREF
        rise_tau, fall_tau = taus[band]
        during = (time >= on) & (time < off)
        current[during] = level + (OFF - level) * np.exp(-(time[during] - on) / rise_tau)
        start = level + (OFF - level) * math.exp(-(off - on) / rise_tau)
        following = EDGES[2] if band == "hi" else STOP
        after = (time >= off) & (time <= following)
        current[after] = OFF + (start - OFF) * np.exp(-(time[after] - off) / fall_tau)
    for start, stop, share in bumps:
        current[(time >= start) & (time <= stop)] *= 1 + share
    return current


def write_run(folder, taus, bumps=(), drop=None):
    time = uneven_time()
    columns = {
        "time": time,
        "v(hi_drive)": drive(time, EDGES[0], EDGES[1]),
        "v(hi_b_drive)": drive(time, EDGES[2], EDGES[3]),
        "i(vsup)": -(block_current(time, taus, bumps) + IREF),
        "i(iref_current)": np.full(time.size, IREF),
    }
    if drop:
        del columns[drop]
    write_raw(folder / enable.RAW_NAME, columns)
    return folder


def enable_expected(band, tau):
    start = OFF + IREF
    return tau * math.log((ON[band] - start) / (enable.SETTLE_BAND * ON[band]))


def disable_expected(band, tau):
    return tau * math.log((ON[band] - IREF - OFF) / (enable.OFF_LIMIT - OFF))


def figures(capsys, folder):
    assert enable.main([str(folder)]) == 0
    return parse_figures(capsys.readouterr().out)


def fails(capsys, folder):
    assert enable.main([str(folder)]) == 1
    return capsys.readouterr().err


TAUS = {"hi": (60e-9, 40e-9), "lo": (90e-9, 30e-9)}


# KNOWN ANSWERS

def test_exponential_entry_and_exit(tmp_path, capsys):
    result = figures(capsys, write_run(tmp_path, TAUS))
    assert result["enable_hi_ns"] == pytest.approx(enable_expected("hi", 60e-9) * 1e9, rel=0.01)
    assert result["enable_lo_ns"] == pytest.approx(enable_expected("lo", 90e-9) * 1e9, rel=0.01)
    assert result["disable_hi_ns"] == pytest.approx(disable_expected("hi", 40e-9) * 1e9, rel=0.01)
    assert result["disable_lo_ns"] == pytest.approx(disable_expected("lo", 30e-9) * 1e9, rel=0.01)
    assert result["final_hi_ma"] == pytest.approx(9.0, rel=1e-4)
    assert result["final_lo_ma"] == pytest.approx(3.9, rel=1e-4)
    assert result["off_end_ua"] == pytest.approx(OFF * 1e6, rel=1e-3)


def test_late_exit_from_the_band(tmp_path, capsys):
    # Settled by about 240 ns, then 5% high from 800 to 850 ns after the edge
    bumps = [(EDGES[0] + 800e-9, EDGES[0] + 850e-9, 0.05)]
    result = figures(capsys, write_run(tmp_path, TAUS, bumps))
    assert result["enable_hi_ns"] == pytest.approx(850, abs=3)
    assert result["enable_lo_ns"] == pytest.approx(enable_expected("lo", 90e-9) * 1e9, rel=0.01)


def test_late_rise_over_the_off_limit(tmp_path, capsys):
    # A 2 uA leak from 1.5 to 1.6 us after the return to power-down
    time = uneven_time()
    leak = np.where((time >= EDGES[3] + 1.5e-6) & (time <= EDGES[3] + 1.6e-6), 2e-6, 0.0)
    write_run(tmp_path, TAUS)
    columns = {
        "time": time,
        "v(hi_drive)": drive(time, EDGES[0], EDGES[1]),
        "v(hi_b_drive)": drive(time, EDGES[2], EDGES[3]),
        "i(vsup)": -(block_current(time, TAUS) + leak + IREF),
        "i(iref_current)": np.full(time.size, IREF),
    }
    write_raw(tmp_path / enable.RAW_NAME, columns)
    result = figures(capsys, tmp_path)
    assert result["disable_lo_ns"] == pytest.approx(1600, abs=3)
    assert result["disable_ns"] == pytest.approx(1600, abs=3)


def test_slow_tail_reads_the_whole_state(tmp_path, capsys):
    taus = {"hi": (60e-9, 40e-9), "lo": (2e-6, 30e-9)}
    result = figures(capsys, write_run(tmp_path, taus))
    assert result["enable_lo_ns"] == pytest.approx(3000 - enable.EDGE_GUARD * 1e9, abs=2)
    assert result["enable_hi_ns"] < 300


# WORST OF THE TWO RETURNS

@pytest.mark.parametrize("hi_tau, lo_tau", [(40e-9, 120e-9), (120e-9, 40e-9)])
def test_disable_takes_the_slower_return(tmp_path, capsys, hi_tau, lo_tau):
    taus = {"hi": (60e-9, hi_tau), "lo": (90e-9, lo_tau)}
    result = figures(capsys, write_run(tmp_path, taus))
    slower = max(disable_expected("hi", hi_tau), disable_expected("lo", lo_tau))
    assert result["disable_ns"] == pytest.approx(slower * 1e9, rel=0.01)
    assert result["disable_ns"] == max(result["disable_hi_ns"], result["disable_lo_ns"])


# NGSPICE CASE

def test_ngspice_first_order_steps(tmp_path, capsys):
    deck = shutil.copy(CASES / "enable_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", Path(deck).name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    result = figures(capsys, tmp_path)

    # The supply starts at the 50 uA reference, so the step to settle is 9 mA of 9.05 mA
    assert result["enable_hi_ns"] == pytest.approx(100 * math.log(9 / (0.02 * 9.05)), rel=0.01)
    assert result["enable_lo_ns"] == pytest.approx(50 * math.log(3.9 / (0.02 * 3.95)), rel=0.01)
    assert result["disable_hi_ns"] == pytest.approx(100 * math.log(9e-3 / 1e-6), rel=0.01)
    assert result["disable_lo_ns"] == pytest.approx(50 * math.log(3.9e-3 / 1e-6), rel=0.01)
    assert result["final_hi_ma"] == pytest.approx(9.05, rel=1e-3)
    assert abs(result["off_end_ua"]) < 1e-3


# FAILURES

def test_missing_raw(tmp_path, capsys):
    assert enable.RAW_NAME in fails(capsys, tmp_path)


def test_truncated_raw(tmp_path, capsys):
    path = write_run(tmp_path, TAUS) / enable.RAW_NAME
    path.write_bytes(path.read_bytes()[:-8])
    assert "truncated" in fails(capsys, tmp_path)


def test_garbled_raw(tmp_path, capsys):
    (tmp_path / enable.RAW_NAME).write_bytes(b"not a raw file\n")
    assert enable.RAW_NAME in fails(capsys, tmp_path)


@pytest.mark.parametrize("name", ["i(iref_current)", "i(vsup)", "v(hi_b_drive)"])
def test_missing_vector(tmp_path, capsys, name):
    assert name in fails(capsys, write_run(tmp_path, TAUS, drop=name))


def test_pin_that_never_switches(tmp_path, capsys):
    write_run(tmp_path, TAUS)
    time = uneven_time()
    write_raw(tmp_path / enable.RAW_NAME, {
        "time": time,
        "v(hi_drive)": drive(time, EDGES[0], EDGES[1]),
        "v(hi_b_drive)": np.zeros(time.size),
        "i(vsup)": -(block_current(time, TAUS) + IREF),
        "i(iref_current)": np.full(time.size, IREF),
    })
    assert "never switches" in fails(capsys, tmp_path)
