import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gotab import power

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
SINE_DBM = 10 * math.log10(2.5)  # 0.5 V peak into 50 ohm
SPAN = 5 / F0
RUN = 120e-9
GATES = ("--gates", "avg", "gate_b")


# RAW FILE WRITER

def vector_type(name):
    if name in ("time", "frequency"):
        return name
    return "current" if name.startswith("i(") else "voltage"


def write_raw(path, plotname, columns, binary=True):
    names = list(columns)
    values = [np.asarray(columns[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in values)
    points = len(values[0])

    header = [
        "Title: gotab power test",
        "Date: today",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]
    header.append("Binary:" if binary else "Values:")
    text = "\n".join(header) + "\n"

    table = np.column_stack(values).astype(complex if is_complex else float)
    if binary:
        if is_complex:
            table = np.stack((table.real, table.imag), axis=-1)
        path.write_bytes(text.encode() + table.astype("<f8").tobytes())
        return

    def cell(value):
        return f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"

    rows = []
    for index, row in enumerate(table):
        rows.append(f" {index}\t" + "\n\t".join(cell(value) for value in row) + "\n")
    path.write_text(text + "\n".join(rows))


def uneven_time(stop=40e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(0.4e-12, 2.4e-12, int(stop / 1.4e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(time, amplitude, frequency=F0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def settle_step(time, tau):
    rise = 1 - np.exp(-np.clip(time - 2e-9, 0, None) / tau)
    return 0.3 + 0.5 * rise + 0.01 * sine(time, 1.0)


def expected_settle_ns(tau):
    # Trailing mean of the exponential over one span, solved for the 5% band edge.
    lag = tau / SPAN * (math.exp(SPAN / tau) - 1)
    return tau * math.log(lag / 0.05) * 1e9


def rf_folder(folder, out_peak, src_peak, ac_ratio, current=-0.01, binary=True):
    time = uneven_time(RUN)
    write_raw(folder / "rf_tran.raw", "Transient Analysis", {
        "time": time,
        "v(rfout)": sine(time, out_peak, phase=2.0),
        "v(src)": sine(time, src_peak),
        "v(vdd)": np.full(time.size, 1.2),
        "i(vsup)": np.full(time.size, current),
        "v(avg)": settle_step(time, 1e-9),
        "v(gate_b)": settle_step(time, 2e-9),
    }, binary)
    frequency = np.array([2.43e9, 2.44e9, 2.45e9], dtype=complex)
    write_raw(folder / "rf_ac.raw", "AC Analysis", {
        "frequency": frequency,
        "v(rfout)": np.array([1.0, ac_ratio, 1.0]) * np.exp(0.7j),
        "v(src)": np.ones(3, dtype=complex),
    }, binary)
    return folder


def parse_figures(text):
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def figures(capsys, *argv):
    assert power.main(list(argv)) == 0
    return parse_figures(capsys.readouterr().out)


def fails(capsys, *argv):
    assert power.main([str(arg) for arg in argv]) != 0
    error = capsys.readouterr().err.strip()
    assert error and "\n" not in error
    return error


def tran_dbm(path, name):
    plot = power.find_plot(path, "time")
    time = power.time_axis(plot, path)
    return power.dbm(power.output_power(power.fundamental_amplitude(time, power.vector(plot, name, path))))


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    deck = shutil.copy(CASES / "power_sine_50ohm.sp", folder)
    subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


# FUNDAMENTAL POWER

def test_ngspice_sine_reads_2p5_mw(ngspice_run, capsys):
    result = figures(capsys, "rf", str(ngspice_run), *GATES)
    assert result["pout_dbm"] == pytest.approx(SINE_DBM, abs=0.05)
    assert result["pavs_dbm"] == pytest.approx(SINE_DBM, abs=0.05)
    assert result["ac_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["pdc_mw"] == pytest.approx(12.0, rel=1e-3)
    assert result["settle_avg_ns"] == pytest.approx(expected_settle_ns(1e-9), abs=0.05)
    assert result["settle_gate_b_ns"] == pytest.approx(expected_settle_ns(3e-9), abs=0.05)
    assert result["boost_settle_ns"] == result["settle_gate_b_ns"]


def test_uneven_sine_reads_2p5_mw(tmp_path):
    time = uneven_time()
    path = tmp_path / "sine.raw"
    write_raw(path, "Transient Analysis", {"time": time, "v(rfout)": sine(time, 0.5, phase=1.1)})
    assert tran_dbm(path, "v(rfout)") == pytest.approx(SINE_DBM, abs=0.05)


def test_second_plot_by_number(tmp_path):
    time = uneven_time()
    first, second = tmp_path / "first.raw", tmp_path / "second.raw"
    write_raw(first, "Transient Analysis", {"time": time, "v(rfout)": sine(time, 1.0)})
    write_raw(second, "Transient Analysis", {"time": time, "v(rfout)": sine(time, 0.5)})
    path = tmp_path / "both.raw"
    path.write_bytes(first.read_bytes() + second.read_bytes())

    assert tran_dbm(path, "v(rfout)") == pytest.approx(10.0, abs=0.05)
    plot = power.find_plot(path, "time", number=1)
    time = power.time_axis(plot, path)
    amplitude = power.fundamental_amplitude(time, power.vector(plot, "v(rfout)", path))
    assert power.dbm(power.output_power(amplitude)) == pytest.approx(SINE_DBM, abs=0.05)
    with pytest.raises(power.MeasureError, match="plot 2 wanted"):
        power.find_plot(path, "time", number=2)


def test_bare_node_name_accepted(tmp_path):
    time = uneven_time()
    path = tmp_path / "bare.raw"
    write_raw(path, "Transient Analysis", {"time": time, "RFOUT": sine(time, 0.5)})
    assert tran_dbm(path, "v(rfout)") == pytest.approx(SINE_DBM, abs=0.05)


def test_second_harmonic_is_not_fundamental(tmp_path):
    time = uneven_time()
    path = tmp_path / "harmonic.raw"
    write_raw(path, "Transient Analysis", {
        "time": time,
        "v(pure)": sine(time, 2.0, 2 * F0),
        "v(mixed)": sine(time, 0.5) + sine(time, 2.0, 2 * F0, 0.4),
    })
    harmonic_dbm = 10 * math.log10(2.0 ** 2 / 100 / 1e-3)
    assert tran_dbm(path, "v(pure)") < harmonic_dbm - 40
    assert tran_dbm(path, "v(mixed)") == pytest.approx(SINE_DBM, abs=0.05)


# HARMONICS

def distorted(time, h2_dbc, h3_dbc):
    return (sine(time, 0.8, phase=0.3) + sine(time, 0.8 * 10 ** (h2_dbc / 20), 2 * F0, 1.9)
            + sine(time, 0.8 * 10 ** (h3_dbc / 20), 3 * F0, -0.6))


@pytest.mark.parametrize("h2, h3", [(-26.0, -45.0), (-45.0, -26.0)])
def test_harmonics_known_levels(h2, h3):
    time = uneven_time()
    output = distorted(time, h2, h3)
    assert power.harmonic_dbc(time, output, 2) == pytest.approx(h2, abs=0.1)
    assert power.harmonic_dbc(time, output, 3) == pytest.approx(h3, abs=0.1)


def test_harmonics_in_rf_figures(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    time = uneven_time(RUN)
    write_raw(folder / "rf_tran.raw", "Transient Analysis", {
        "time": time, "v(rfout)": distorted(time, -22.5, -44.6), "v(src)": sine(time, 0.5),
        "v(vdd)": np.full(time.size, 1.2), "i(vsup)": np.full(time.size, -0.01),
        "v(avg)": settle_step(time, 1e-9), "v(gate_b)": settle_step(time, 2e-9),
    })
    result = figures(capsys, "rf", str(folder), *GATES)
    assert result["h2_dbc"] == pytest.approx(-22.5, abs=0.1)
    assert result["h3_dbc"] == pytest.approx(-44.6, abs=0.1)
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(0.64 / 100 / 1e-3), abs=0.05)


def test_harmonics_without_fundamental():
    time = uneven_time()
    with pytest.raises(power.MeasureError, match="no dBc"):
        power.harmonic_dbc(time, np.zeros(time.size), 2)


# RF FIGURES

def test_pae_and_expansion(tmp_path, capsys):
    result = figures(capsys, "rf", str(rf_folder(tmp_path, 1.0, 0.5, 1.5)), *GATES)

    # 10 mW out, 0.625 mW available, 12 mW from the supply
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert result["pavs_dbm"] == pytest.approx(10 * math.log10(0.625), abs=0.02)
    assert result["gain_db"] == pytest.approx(10 * math.log10(16), abs=0.02)
    assert result["pdc_mw"] == pytest.approx(12.0, rel=1e-6)
    assert result["pae_pct"] == pytest.approx(100 * 9.375 / 12, abs=0.5)
    assert result["ac_gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-4)
    assert result["compression_db"] == pytest.approx(20 * math.log10(3) - 10 * math.log10(16), abs=0.02)
    assert result["compression_db"] < 0


def test_compression_positive(tmp_path, capsys):
    result = figures(capsys, "rf", str(rf_folder(tmp_path, 1.0, 0.5, 3.0)), *GATES)
    assert result["compression_db"] == pytest.approx(20 * math.log10(6) - 10 * math.log10(16), abs=0.02)


def test_supply_sign(tmp_path, capsys):
    fails(capsys, "rf", rf_folder(tmp_path, 1.0, 0.5, 1.5, current=0.01), *GATES)


def test_boost_cut(tmp_path, capsys):
    time = uneven_time()
    write_raw(tmp_path / "cut_tran.raw", "Transient Analysis", {
        "time": time,
        "v(rfout_on)": sine(time, 1.0),
        "v(rfout_cut)": sine(time, 0.5),
        "v(src)": sine(time, 0.5),
    })
    write_raw(tmp_path / "cut_ac.raw", "AC Analysis", {
        "frequency": np.array([F0], dtype=complex),
        "v(rfout_on)": np.array([1.0 + 0j]),
        "v(rfout_cut)": np.array([1.0 + 0j]),
        "v(src)": np.array([0.5 + 0j]),
    })
    result = figures(capsys, "boost_cut", str(tmp_path))

    # .ac gain 12.04 dB, large signal gain 12.04 dB on and 6.02 dB cut
    assert result["pout_on_dbm"] == pytest.approx(10.0, abs=0.02)
    assert result["pout_cut_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.02)
    assert result["compression_on_db"] == pytest.approx(0.0, abs=0.02)
    assert result["compression_cut_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert result["benefit_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


# BOOST SETTLING

def test_boost_settle_first_order():
    time = uneven_time(RUN)
    each, settle = power.boost_settle_ns(time, {"v(avg)": settle_step(time, 1e-9)})
    assert settle == pytest.approx(expected_settle_ns(1e-9), abs=0.05)
    assert each == {"v(avg)": settle}
    assert abs(expected_settle_ns(2e-9) - settle) > 1
    assert abs(expected_settle_ns(0.5e-9) - settle) > 1


@pytest.mark.parametrize("order", [("v(avg)", "v(gate_b)"), ("v(gate_b)", "v(avg)")])
def test_boost_settle_latest_gate(order):
    time = uneven_time(RUN)
    taus = {"v(avg)": 1e-9, "v(gate_b)": 4e-9}
    each, settle = power.boost_settle_ns(time, {name: settle_step(time, taus[name]) for name in order})
    assert each["v(avg)"] == pytest.approx(expected_settle_ns(1e-9), abs=0.05)
    assert each["v(gate_b)"] == pytest.approx(expected_settle_ns(4e-9), abs=0.05)
    assert settle == each["v(gate_b)"]


def test_boost_settle_long_tail():
    # A 20 ns tail settles near 59 ns after the ramp, which a 40 ns run could not show. Its mean
    # over 100 to 120 ns still lies short of the step by a fraction rest, which moves the band.
    tau = 20e-9
    time = uneven_time(RUN)
    _, settle = power.boost_settle_ns(time, {"v(gate_b)": settle_step(time, tau)})
    lag = tau / SPAN * (math.exp(SPAN / tau) - 1)
    rest = tau / 20e-9 * (math.exp(-98e-9 / tau) - math.exp(-118e-9 / tau))
    assert settle == pytest.approx(tau * math.log(lag / (0.05 * (1 - rest) + rest)) * 1e9, abs=0.2)
    assert 50 < settle < 70


def test_boost_never_settles():
    time = uneven_time(RUN)
    _, settle = power.boost_settle_ns(time, {"v(avg)": time / RUN})
    assert settle == pytest.approx(118.0, abs=0.01)


def test_boost_without_step():
    time = uneven_time(RUN)
    with pytest.raises(power.MeasureError, match="v\\(gate_b\\) does not move"):
        power.boost_settle_ns(time, {"v(avg)": settle_step(time, 1e-9), "v(gate_b)": np.full(time.size, 0.4)})


def test_boost_without_gates():
    with pytest.raises(power.MeasureError, match="no mirror gate"):
        power.boost_settle_ns(uneven_time(RUN), {})


def test_missing_gate(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    assert "v(gate_c)" in fails(capsys, "rf", folder, "--gates", "avg", "gate_c")


def test_gates_required(tmp_path):
    rf_folder(tmp_path, 1.0, 0.5, 1.5)
    result = subprocess.run([sys.executable, "-m", "gotab.power", "rf", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "--gates" in result.stderr


def test_run_shorter_than_settling_window(tmp_path, capsys):
    # A 40 ns run holds the output window but not the settled boost, and is refused.
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    time = uneven_time()
    write_raw(folder / "rf_tran.raw", "Transient Analysis", {
        "time": time, "v(rfout)": sine(time, 1.0), "v(src)": sine(time, 0.5),
        "v(vdd)": np.full(time.size, 1.2), "i(vsup)": np.full(time.size, -0.01),
        "v(avg)": settle_step(time, 1e-9), "v(gate_b)": settle_step(time, 2e-9),
    })
    assert "ends" in fails(capsys, "rf", folder, *GATES)


# WORST CORNER

@pytest.mark.parametrize("order", [("ss", "tt", "ff"), ("ff", "tt", "ss")])
@pytest.mark.parametrize("sense, corner, value", [("min", "ss", -1.5), ("max", "ff", 7.25)])
def test_worst_pick(order, sense, corner, value):
    table = {"ss": -1.5, "tt": 2.0, "ff": 7.25}
    assert power.worst({name: table[name] for name in order}, sense) == (corner, value)


@pytest.mark.parametrize("values, sense", [({}, "min"), ({"tt": float("nan")}, "max"), ({"tt": 1.0}, "mean")])
def test_worst_rejects(values, sense):
    with pytest.raises(ValueError):
        power.worst(values, sense)


def test_worst_command(capsys):
    assert power.main(["worst", "pae_pct", "--sense", "min", "tt=31.5", "ss=24.75", "ff=33"]) == 0
    assert capsys.readouterr().out == "pae_pct worst ss 24.75\n"
    fails(capsys, "worst", "pae_pct", "--sense", "max", "tt=nan")


# FAILURES

def test_truncated_raw(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    path = folder / "rf_tran.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 300])
    with pytest.raises(power.MeasureError, match="truncated"):
        power.read_raw(path)
    fails(capsys, "rf", folder, *GATES)


def test_ascii_raw_refused(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5, binary=False)
    with pytest.raises(power.MeasureError, match="ASCII"):
        power.read_raw(folder / "rf_tran.raw")
    assert "ASCII" in fails(capsys, "rf", folder, *GATES)


def test_truncated_ngspice_raw(ngspice_run, tmp_path, capsys):
    for name in ("rf_tran.raw", "rf_ac.raw"):
        shutil.copy(ngspice_run / name, tmp_path)
    path = tmp_path / "rf_tran.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert "truncated" in fails(capsys, "rf", tmp_path, *GATES)


def test_missing_raw(tmp_path, capsys):
    rf_folder(tmp_path, 1.0, 0.5, 1.5)
    (tmp_path / "rf_ac.raw").unlink()
    assert "rf_ac.raw" in fails(capsys, "rf", tmp_path, *GATES)


@pytest.mark.parametrize("damage", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables: 7", b"No. Variables: six"),
    (b"Variables:\n", b"Vars\n"),
    (b"No. Variables: 7", b"No. Variables: 8"),
    (b"Flags: real\n", b""),
])
def test_damaged_header(tmp_path, capsys, damage):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    path = folder / "rf_tran.raw"
    path.write_bytes(path.read_bytes().replace(*damage, 1))
    fails(capsys, "rf", folder, *GATES)


def test_points_beyond_header(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    path = folder / "rf_ac.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points: 3", b"No. Points: 2", 1))
    fails(capsys, "rf", folder, *GATES)


def test_not_a_raw_file(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    (folder / "rf_ac.raw").write_text("Error: no such vector v(rfout)\n" * 4)
    assert "rf_ac.raw" in fails(capsys, "rf", folder, *GATES)


def test_missing_vector(tmp_path, capsys):
    time = uneven_time(RUN)
    rf_folder(tmp_path, 1.0, 0.5, 1.5)
    write_raw(tmp_path / "rf_tran.raw", "Transient Analysis", {
        "time": time,
        "v(rfout)": sine(time, 1.0),
        "v(src)": sine(time, 0.5),
        "i(vsup)": np.full(time.size, -0.01),
        "v(avg)": settle_step(time, 1e-9),
        "v(gate_b)": settle_step(time, 2e-9),
    })
    assert "v(vdd)" in fails(capsys, "rf", tmp_path, *GATES)


def test_duplicated_vector(tmp_path):
    time = uneven_time()
    path = tmp_path / "twice.raw"
    write_raw(path, "Transient Analysis", {"time": time, "v(rfout)": sine(time, 0.5), "rfout": sine(time, 1.0)})
    with pytest.raises(power.MeasureError, match="more than once"):
        tran_dbm(path, "v(rfout)")


def test_short_time_axis(tmp_path):
    time = uneven_time(30e-9)
    path = tmp_path / "short.raw"
    write_raw(path, "Transient Analysis", {"time": time, "v(rfout)": sine(time, 0.5)})
    with pytest.raises(power.MeasureError, match="ends"):
        power.time_axis(power.find_plot(path, "time"), path)


def test_nan_value(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    time = uneven_time(RUN)
    output = sine(time, 1.0)
    output[5000] = np.nan
    write_raw(folder / "rf_tran.raw", "Transient Analysis", {
        "time": time, "v(rfout)": output, "v(src)": sine(time, 0.5),
        "v(vdd)": np.full(time.size, 1.2), "i(vsup)": np.full(time.size, -0.01),
        "v(avg)": settle_step(time, 1e-9), "v(gate_b)": settle_step(time, 2e-9),
    })
    fails(capsys, "rf", folder, *GATES)


def test_ac_point_too_far(tmp_path, capsys):
    folder = rf_folder(tmp_path, 1.0, 0.5, 1.5)
    write_raw(folder / "rf_ac.raw", "AC Analysis", {
        "frequency": np.array([2.438e9], dtype=complex),
        "v(rfout)": np.array([1.0 + 0j]),
        "v(src)": np.array([1.0 + 0j]),
    })
    fails(capsys, "rf", folder, *GATES)


def test_command_line_exit_code(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gotab.power", "rf", str(tmp_path), *GATES],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
