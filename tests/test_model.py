import math

import numpy as np
import pytest

from gotab import model

KNOWN = model.AmAm(gain=8.0, lift=2.5, lift_knee=0.12, saturation=1.9, smoothness=1.6)
DRIVES = np.array([-30, -22, -18, -16, -14, -10, -8, -5, -2, 1], dtype=float)


# FORMS GIVEN THEIR OWN SAMPLES

def test_amam_fit_returns_its_parameters():
    emf = model.emf_at(DRIVES)
    fitted, error = model.fit_amam(emf, KNOWN.output(emf), KNOWN.gain)
    assert error < 1e-6
    for name in ("lift", "lift_knee", "saturation", "smoothness"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-3)


def test_ampm_fit_returns_its_parameters():
    known = model.AmPm(phase=27.0, swing=-30.0, knee=0.15, turn=20.0, turn_knee=0.6)
    emf = model.emf_at(DRIVES)
    fitted, error = model.fit_ampm(emf, known.output(emf))
    assert error < 1e-4
    for name in ("phase", "swing", "knee", "turn", "turn_knee"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-3)


def test_ampm_turns_back():
    known = model.AmPm(phase=27.0, swing=-30.0, knee=0.15, turn=20.0, turn_knee=0.6)
    dip = known.output(model.emf_at(-12.0))
    assert dip < known.output(model.emf_at(-30.0)) - 10
    assert known.output(model.emf_at(10.0)) > dip + 2


def test_supply_fit_returns_its_parameters():
    known = model.Supply(idle=8e-3, slope=0.02, curvature=0.01)
    amplitude = np.linspace(0.05, 2.0, 9)
    fitted, error = model.fit_supply(amplitude, known.current(amplitude), known.idle)
    assert error < 1e-12
    assert (fitted.slope, fitted.curvature) == pytest.approx((0.02, 0.01), rel=1e-9)


def test_amam_shape():
    # Small drive gives the .ac gain, the knee adds the lift, and the limiter holds the output
    small = model.emf_at(-60.0)
    assert KNOWN.output(small) / small == pytest.approx(KNOWN.gain / 2, rel=1e-3)
    assert KNOWN.linear(KNOWN.lift_knee) == pytest.approx(0.5 * 8.0 * 0.12 * (1 + 2.5 / 2))
    assert KNOWN.output(model.emf_at(20.0)) < KNOWN.saturation


# COMPRESSION POINTS

def broken_line(drive, points):
    return np.interp(drive, [point[0] for point in points], [point[1] for point in points])


def test_p1db_of_a_known_curve():
    # Gain 20 dB up to -10 dBm, then falling 0.5 dB per dB: 1 dB down at -8 dBm, 11 dBm out
    drive = model.sweep(-30, 5)
    gain = broken_line(drive, [(-30, 20), (-10, 20), (5, 12.5)])
    assert model.compression_point(drive, drive + gain, 20.0) == pytest.approx(11.0, abs=1e-6)


def test_p1db_with_expansion_against_small_signal_and_peak():
    # Gain rises 20 to 23 dB at -15 dBm, then falls 0.5 dB per dB:
    # peak minus 1 at -13 dBm (9 dBm out), small-signal minus 1 at -7 dBm (12 dBm out)
    drive = model.sweep(-30, 5)
    gain = broken_line(drive, [(-30, 20), (-15, 23), (5, 13)])
    output = drive + gain
    assert model.compression_point(drive, output, 20.0) == pytest.approx(12.0, abs=1e-6)
    assert model.compression_point(drive, output, 0.0, below_peak=True) == pytest.approx(9.0, abs=1e-6)


def test_p1db_never_reached_fails():
    drive = model.sweep(-30, 5)
    with pytest.raises(model.ModelError, match="stays above"):
        model.compression_point(drive, drive + 20.0, 20.0)


def test_p1db_rejects_a_falling_sweep():
    drive = model.sweep(-30, 5)[::-1]
    with pytest.raises(model.ModelError, match="rising"):
        model.compression_point(drive, drive + 20.0, 20.0)


# RANGE FIGURES

def known_range():
    return model.Range(KNOWN, model.AmPm(27.0, -30.0, 0.2, 0.0, 1.0), model.Supply(8e-3, 0.02, 0.01), 1.2, 6.3e-9, 1e-9)


def test_pae_known_answer():
    fitted = known_range()
    drive = -12.0
    amplitude = float(KNOWN.output(model.emf_at(drive)))
    delivered = amplitude ** 2 / 100 - 10 ** (drive / 10) * 1e-3
    supply = 8e-3 + 0.02 * amplitude + 0.01 * amplitude ** 2
    assert fitted.pae_pct(drive) == pytest.approx(100 * delivered / (1.2 * supply), rel=1e-9)


def test_gain_error_and_noise_floor():
    fitted = known_range()
    assert fitted.small_signal_db() == pytest.approx(20 * math.log10(8.0))
    assert fitted.gain_error_db(-60.0) == pytest.approx(0.0, abs=0.01)
    assert fitted.gain_error_db(-14.0) > 1.0
    # 6.3 nV per root Hz across 50 ohm is -151 dBm/Hz
    assert fitted.noise_floor_dbm_hz() == pytest.approx(10 * math.log10(6.3e-9 ** 2 / 50 / 1e-3), abs=1e-9)
    assert fitted.ampm_deg(-60.0) == pytest.approx(0.0, abs=1e-3)
    assert fitted.ampm_deg(10.0) < -25.0


def test_range_round_trip_and_missing_key():
    fitted = known_range()
    assert model.Range.from_dict(fitted.as_dict()) == fitted
    damaged = fitted.as_dict()
    del damaged["amam"]["saturation"]
    with pytest.raises(model.ModelError):
        model.Range.from_dict(damaged)


# GARBLED INPUT

def test_fit_rejects_nan_and_too_few_steps():
    emf = model.emf_at(DRIVES)
    amplitude = KNOWN.output(emf)
    amplitude[3] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_amam(emf, amplitude, KNOWN.gain)
    with pytest.raises(model.ModelError):
        model.fit_amam(emf[:3], KNOWN.output(emf[:3]), KNOWN.gain)


def test_dbm_of_zero_fails():
    with pytest.raises(model.ModelError):
        model.output_dbm(0.0)
