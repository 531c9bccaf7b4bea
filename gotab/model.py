import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

LOAD_OHMS = 50.0
SOURCE_OHMS = 50.0
SWEEP_STEP_DB = 0.01


class ModelError(Exception):
    pass


# POWER AND AMPLITUDE

def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(~(watts > 0)):
        raise ModelError("power without a dBm value (zero, negative or NaN)")
    return 10 * np.log10(watts / 1e-3)


def available_dbm(emf):
    return dbm(np.square(emf) / (8 * SOURCE_OHMS))


def emf_at(available):
    return np.sqrt(8 * SOURCE_OHMS * 1e-3 * np.power(10.0, np.asarray(available, dtype=float) / 10))


def output_dbm(amplitude):
    return dbm(np.square(amplitude) / (2 * LOAD_OHMS))


def knee_share(emf, knee):
    x = np.square(np.asarray(emf, dtype=float) / knee)
    return x / (1 + x)


# AM-AM
# The gain term rises with the output stage's bias lift, which follows the drive through the
# class AB stage's own rectification and the boost's averaging detector. Both are square-law
# at small drive and level off, so the lift is a knee share. A Rapp limiter follows it.

@dataclass
class AmAm:
    gain: float         # small-signal |2 vout / vemf|, from .ac
    lift: float         # gain lift at full knee share, from the stepped transient
    lift_knee: float    # EMF in V at half the lift, from the stepped transient
    saturation: float   # output amplitude in V, from the stepped transient
    smoothness: float   # Rapp exponent, from the stepped transient

    def linear(self, emf):
        return 0.5 * self.gain * emf * (1 + self.lift * knee_share(emf, self.lift_knee))

    def output(self, emf):
        linear = self.linear(np.asarray(emf, dtype=float))
        order = 2 * self.smoothness
        return linear / np.power(1 + np.power(linear / self.saturation, order), 1 / order)


# AM-PM
# Two Saleh phase terms. The first turns the phase as the stage expands, and the second, with a
# later knee, turns it back as the output stage saturates.

@dataclass
class AmPm:
    phase: float        # small-signal phase of vout against vemf in degrees, from the stepped transient
    swing: float        # phase change of the first term in degrees, from the stepped transient
    knee: float         # EMF in V at half the first term, from the stepped transient
    turn: float         # phase change of the second term in degrees, from the stepped transient
    turn_knee: float    # EMF in V at half the second term, from the stepped transient

    def output(self, emf):
        return self.phase + self.swing * knee_share(emf, self.knee) + self.turn * knee_share(emf, self.turn_knee)


# SUPPLY CURRENT
# Idle current plus the class AB stage's rectified current, which grows with the output swing.

@dataclass
class Supply:
    idle: float         # A, from the transient's first point (the operating point)
    slope: float        # A per V of output amplitude, from the stepped transient
    curvature: float    # A per V squared, from the stepped transient

    def current(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return self.idle + self.slope * amplitude + self.curvature * np.square(amplitude)


@dataclass
class Range:
    amam: AmAm
    ampm: AmPm
    supply: Supply
    supply_v: float
    noise_v: float      # output noise density in V per root Hz, from .noise (an estimate)
    memory_s: float = 0.0   # boost averaging node's lag, from the stepped transient; zero when held

    def output_dbm(self, available):
        return output_dbm(self.amam.output(emf_at(available)))

    def gain_db(self, available):
        return self.output_dbm(available) - np.asarray(available, dtype=float)

    def small_signal_db(self):
        return 20 * math.log10(self.amam.gain)

    def gain_error_db(self, available):
        return self.gain_db(available) - self.small_signal_db()

    def ampm_deg(self, available):
        return self.ampm.output(emf_at(available)) - self.ampm.phase

    def supply_ma(self, available):
        return 1e3 * self.supply.current(self.amam.output(emf_at(available)))

    def pae_pct(self, available):
        available = np.asarray(available, dtype=float)
        delivered = np.power(10.0, self.output_dbm(available) / 10) - np.power(10.0, available / 10)
        return 100 * delivered / (self.supply_v * self.supply_ma(available))

    def noise_floor_dbm_hz(self):
        return float(dbm(self.noise_v ** 2 / LOAD_OHMS))

    def as_dict(self):
        return {"amam": asdict(self.amam), "ampm": asdict(self.ampm), "supply": asdict(self.supply),
                "supply_v": self.supply_v, "noise_v": self.noise_v, "memory_s": self.memory_s}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(AmAm(**data["amam"]), AmPm(**data["ampm"]), Supply(**data["supply"]),
                       float(data["supply_v"]), float(data["noise_v"]), float(data["memory_s"]))
        except (KeyError, TypeError) as error:
            raise ModelError(f"model parameters incomplete ({error})") from None


# COMPRESSION POINTS

def sweep(start=-40.0, stop=10.0):
    return np.arange(start, stop + SWEEP_STEP_DB / 2, SWEEP_STEP_DB)


def falling_crossing(drive, gain, level, start):
    # First drive past index start where the gain falls to level, linearly between sweep points
    below = np.flatnonzero(gain[start:] <= level)
    if not below.size:
        raise ModelError(f"gain stays above {level:.2f} dB up to {drive[-1]:g} dBm of drive")
    index = start + below[0]
    if index == 0:
        raise ModelError(f"gain is already below {level:.2f} dB at {drive[0]:g} dBm of drive")
    share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return drive[index - 1] + share * (drive[index] - drive[index - 1])


def compression_point(drive, output, small_signal_db, below_peak=False):
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.size < 2 or drive.shape != output.shape or np.any(np.diff(drive) <= 0):
        raise ModelError("compression needs a rising drive sweep with one output per drive")
    gain = output - drive
    peak = int(np.argmax(gain))
    reference = gain[peak] if below_peak else small_signal_db
    at = falling_crossing(drive, gain, reference - 1, peak)
    return float(np.interp(at, drive, output))


# FITS

def fit_amam(emf, amplitude, gain):
    emf = np.asarray(emf, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if emf.size < 5 or emf.shape != amplitude.shape:
        raise ModelError(f"AM-AM fit needs at least five drive steps, got {emf.size}")
    if np.any(~(amplitude > 0)) or np.any(~(emf > 0)):
        raise ModelError("AM-AM fit given a zero, negative or NaN amplitude")

    def residual(values):
        model = AmAm(gain, *values).output(emf)
        return 20 * np.log10(model / amplitude)

    start = (1.0, float(np.median(emf)), float(amplitude.max()) * 1.2, 2.0)
    lower = (0.0, emf.min() / 10, amplitude.max() * 0.5, 0.3)
    upper = (20.0, emf.max() * 10, amplitude.max() * 20, 20.0)
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    if not result.success:
        raise ModelError(f"AM-AM fit failed: {result.message}")
    return AmAm(gain, *map(float, result.x)), float(np.abs(result.fun).max())


def fit_ampm(emf, phase):
    emf = np.asarray(emf, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if emf.size < 6 or emf.shape != phase.shape or not np.all(np.isfinite(phase)):
        raise ModelError("AM-PM fit needs at least six finite drive steps")

    def residual(values):
        return AmPm(*values).output(emf) - phase

    # The first term starts at the deepest phase, the second at the last step's return from it
    deepest = int(np.argmin(phase - phase[0]))
    start = (float(phase[0]), float(phase[deepest] - phase[0]) or -1.0, float(emf[deepest]),
             float(phase[-1] - phase[deepest]) or 1.0, float(emf[-1]))
    lower = (float(phase[0]) - 90, -360.0, emf.min() / 10, -360.0, emf.min() / 10)
    upper = (float(phase[0]) + 90, 360.0, emf.max() * 10, 360.0, emf.max() * 10)
    start = tuple(np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9)))
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=8000)
    if not result.success:
        raise ModelError(f"AM-PM fit failed: {result.message}")
    return AmPm(*map(float, result.x)), float(np.abs(result.fun).max())


def fit_supply(amplitude, current, idle):
    amplitude = np.asarray(amplitude, dtype=float)
    rise = np.asarray(current, dtype=float) - idle
    if amplitude.size < 3 or amplitude.shape != rise.shape or not np.all(np.isfinite(rise)):
        raise ModelError("supply fit needs at least three finite drive steps")
    basis = np.column_stack((amplitude, np.square(amplitude)))
    (slope, curvature), *_ = np.linalg.lstsq(basis, rise, rcond=None)
    fitted = Supply(idle, float(slope), float(curvature))
    return fitted, float(np.abs(fitted.current(amplitude) - current).max())
