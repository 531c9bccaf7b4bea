import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from gotab import touchstone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
WIDE = np.logspace(8, 10, 21)
BAND = np.linspace(2.3e9, 2.6e9, 31)
FREQUENCY = np.concatenate((WIDE[WIDE < 2.3e9], BAND, WIDE[WIDE > 2.6e9]))
DELAY = 100e-12


# RAW AND NETLIST WRITERS

def write_raw(path, frequency, columns):
    names = ["frequency", *columns]
    header = [
        "Title: gotab touchstone test",
        "Date: today",
        "Plotname: SP Analysis",
        "Flags: complex",
        f"No. Variables: {len(names)}",
        f"No. Points: {frequency.size}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 's-param'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([frequency.astype(complex), *columns.values()])
    pairs = np.stack((table.real, table.imag), axis=-1)
    path.write_bytes(("\n".join(header) + "\n").encode() + pairs.astype("<f8").tobytes())


def write_cells(folder, core="extracted by the project"):
    # A cell that the project extracts (folded) carries its schematic's own title line after signoff's.
    (folder / "cells.spice").write_text(
        "* The cells of bench sparam\n"
        f"* gotab_core{', ' + core if core else ''}\n* gotab_core\n.subckt gotab_core in drv_out\n.ends\n"
        "* gotab_match_in\n.subckt gotab_match_in rfin in vss\n.ends\n"
        "* gotab_match_inter\n.subckt gotab_match_inter drv_out pwr_in vcc vss\n.ends\n"
        "* gotab_match_out\n.subckt gotab_match_out pwr_out rfout vcc vss\n.ends\n")


def known_s(band, frequency=FREQUENCY):
    # Unequal S11 and S22, and S12 well under S21, so that a swapped port or index shows
    delay = np.exp(-2j * np.pi * frequency * DELAY)
    scale = 1.0 if band == "hi" else 0.25
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 * scale
    s[:, 1, 0] = 0.5 * scale * delay
    s[:, 0, 1] = 0.01 * scale * delay
    s[:, 1, 1] = -0.3j * scale
    return s


def write_sweep(path, frequency, band):
    s = known_s(band, frequency)
    write_raw(path, frequency, {"s_1_2": s[:, 0, 1], "s_2_2": s[:, 1, 1], "s_1_1": s[:, 0, 0], "s_2_1": s[:, 1, 0]})


def run_folder(folder, core="extracted by the project"):
    for band in touchstone.RANGES:
        write_sweep(folder / f"sparam_{band}.raw", WIDE, band)
        write_sweep(folder / f"sparam_{band}_band.raw", BAND, band)
    write_cells(folder, core)
    return folder


def fails(capsys, folder, outdir):
    assert touchstone.main([str(folder), str(outdir), "tt"]) != 0
    error = capsys.readouterr().err.strip()
    assert error and "\n" not in error
    assert not list(Path(outdir).glob("*.s2p"))
    return error


# KNOWN NETWORKS

def test_delayed_pad_reads_back(tmp_path, capsys):
    outdir = tmp_path / "out"
    assert touchstone.main([str(run_folder(tmp_path)), str(outdir), "tt"]) == 0
    capsys.readouterr()

    for band, name in touchstone.RANGES.items():
        network = skrf.Network(str(outdir / f"gotab_{band}_tt.s2p"))
        assert network.f == pytest.approx(FREQUENCY, rel=1e-11)
        assert np.allclose(network.z0, 50.0)
        assert np.allclose(network.s, known_s(band), rtol=1e-8, atol=1e-10)
        assert f"{name} range" in network.comments
        assert "sparam testbench at corner tt, with gotab_core extracted and gotab_match_in schematic and gotab_match_inter schematic and gotab_match_out schematic" in network.comments

    # 6.02 dB and 36 degrees of lag per 1 GHz in the high range, at a wide and an in-band point
    network = skrf.Network(str(outdir / "gotab_hi_tt.s2p"))
    at_1ghz = int(np.argmin(np.abs(network.f - 1e9)))
    assert network.s_db[at_1ghz, 1, 0] == pytest.approx(-6.0206, abs=1e-4)
    assert network.s_deg[at_1ghz, 1, 0] == pytest.approx(-36.0, abs=1e-6)
    at_carrier = int(np.argmin(np.abs(network.f - 2.44e9)))
    assert network.f[at_carrier] == pytest.approx(2.44e9, rel=1e-12)
    assert network.s_deg[at_carrier, 1, 0] == pytest.approx(-87.84, abs=1e-6)


def test_band_replaces_wide_points_inside_its_span(tmp_path, capsys):
    folder = run_folder(tmp_path)
    # A wide point inside the band that disagrees with it must not reach the file.
    frequency = np.sort(np.append(WIDE, 2.45e9))
    write_raw(folder / "sparam_hi.raw", frequency, {
        "s_1_2": np.zeros(frequency.size), "s_2_2": np.zeros(frequency.size),
        "s_1_1": np.zeros(frequency.size), "s_2_1": np.where(frequency == 2.45e9, 0.9, 0.1).astype(complex),
    })
    assert touchstone.main([str(folder), str(tmp_path / "out"), "tt"]) == 0
    capsys.readouterr()
    network = skrf.Network(str(tmp_path / "out" / "gotab_hi_tt.s2p"))
    assert network.f == pytest.approx(FREQUENCY, rel=1e-11)
    inside = (network.f >= 2.3e9) & (network.f <= 2.6e9)
    assert np.allclose(network.s[inside], known_s("hi", BAND), rtol=1e-8, atol=1e-10)
    assert np.allclose(np.abs(network.s[~inside, 1, 0]), 0.1)


def test_ngspice_pads(tmp_path, capsys):
    deck = shutil.copy(CASES / "sparam_pads.sp", tmp_path)
    subprocess.run(["ngspice", "-b", Path(deck).name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    write_cells(tmp_path)
    assert touchstone.main([str(tmp_path), str(tmp_path / "out"), "tt"]) == 0
    capsys.readouterr()

    # High range: matched 6 dB pi pad of 150, 37.5 and 150 ohm
    pad = skrf.Network(str(tmp_path / "out" / "gotab_hi_tt.s2p"))
    assert pad.f[0] == pytest.approx(1e8) and pad.f[-1] == pytest.approx(1e10)
    assert np.allclose(pad.s, [[0, 0.5], [0.5, 0]], atol=1e-9)

    # Low range: 100 ohm shunt at port 1, 30 ohm series, 60 ohm shunt at port 2
    admittance = np.array([[1 / 100 + 1 / 30, -1 / 30], [-1 / 30, 1 / 60 + 1 / 30]])
    unit = np.eye(2)
    expected = (unit - 50 * admittance) @ np.linalg.inv(unit + 50 * admittance)
    uneven = skrf.Network(str(tmp_path / "out" / "gotab_lo_tt.s2p"))
    assert np.allclose(uneven.s, expected, atol=1e-9)
    assert uneven.s[0, 0, 0].real == pytest.approx(-0.1572, abs=1e-4)
    assert uneven.s[0, 1, 1].real == pytest.approx(-0.2375, abs=1e-4)


def test_schematic_cell_named(tmp_path, capsys):
    outdir = tmp_path / "out"
    assert touchstone.main([str(run_folder(tmp_path, core="")), str(outdir), "slow_hot"]) == 0
    capsys.readouterr()
    network = skrf.Network(str(outdir / "gotab_lo_slow_hot.s2p"))
    assert "corner slow_hot, with gotab_core, gotab_match_in, gotab_match_inter, gotab_match_out schematic" in network.comments


# FAILURES

def test_missing_raw(tmp_path, capsys):
    (run_folder(tmp_path) / "sparam_lo.raw").unlink()
    assert "sparam_lo.raw" in fails(capsys, tmp_path, tmp_path / "out")


def test_missing_band_raw(tmp_path, capsys):
    (run_folder(tmp_path) / "sparam_hi_band.raw").unlink()
    assert "sparam_hi_band.raw" in fails(capsys, tmp_path, tmp_path / "out")


def test_truncated_raw(tmp_path, capsys):
    path = run_folder(tmp_path) / "sparam_hi.raw"
    path.write_bytes(path.read_bytes()[:-16])
    assert "truncated" in fails(capsys, tmp_path, tmp_path / "out")


def test_garbled_raw(tmp_path, capsys):
    (run_folder(tmp_path) / "sparam_hi.raw").write_text("Error: no such vector S_2_1\n" * 4)
    assert "sparam_hi.raw" in fails(capsys, tmp_path, tmp_path / "out")


def test_missing_s_parameter(tmp_path, capsys):
    run_folder(tmp_path)
    s = known_s("lo", WIDE)
    write_raw(tmp_path / "sparam_lo.raw", WIDE, {"s_1_1": s[:, 0, 0], "s_2_1": s[:, 1, 0], "s_2_2": s[:, 1, 1]})
    assert "s_1_2" in fails(capsys, tmp_path, tmp_path / "out")


def test_frequency_out_of_order(tmp_path, capsys):
    run_folder(tmp_path)
    s = known_s("hi", WIDE)
    write_raw(tmp_path / "sparam_hi.raw", WIDE[::-1], {
        "s_1_1": s[:, 0, 0], "s_2_1": s[:, 1, 0], "s_1_2": s[:, 0, 1], "s_2_2": s[:, 1, 1],
    })
    assert "increasing" in fails(capsys, tmp_path, tmp_path / "out")


def test_missing_cells(tmp_path, capsys):
    (run_folder(tmp_path) / "cells.spice").unlink()
    assert "cells.spice" in fails(capsys, tmp_path, tmp_path / "out")


def test_command_line_exit_code(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gotab.touchstone", str(tmp_path), str(tmp_path / "out"), "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
