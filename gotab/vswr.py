import sys
from pathlib import Path

import numpy as np

from gotab.power import MeasureError, figure_lines, find_plot, print_lines, read_raw, time_axis, vector
from gotab.ring import GRID_PER_PERIOD, PERIOD, residual_rms

PHASES = tuple(range(1, 9))
GROUPS = ("a", "b")
FINGERS = tuple(f"{group}_{index}x" for group in GROUPS for index in range(16))
OUTPUT = "v(xdut.xtest.pwr_out)"

# BVCER
REFERENCE_V = 1.2
BREAKDOWN_FACTOR = 2
SWEEP_SLACK = 1e-6

# PHASE RUNS (s)
RUN_STOP = 25e-9
BASE_WINDOW = (15e-9, 25e-9)
RESIDUAL_PERIODS = 12
SWING_FLOOR = 0.05  # V rms at rfout, far under the drive's

# A group's feeds are in parallel, so one finger's base current is one feed's drop over its
# nominal resistance. The rsil corners move it by a few percent, never its sign.
FEED_OHMS = 1390


def emitter(finger):
    return f"v(xdut.xtest.xcore.xpower_emit_{finger})"


# BVCER OF ONE FINGER

def breakdown_voltage(collector, current, label="finger"):
    collector = np.asarray(collector, dtype=float)
    current = np.asarray(current, dtype=float)
    if collector.size < 2 or np.any(np.diff(collector) < 0):
        raise MeasureError(f"{label}: collector sweep is not increasing")
    if abs(collector[0] - REFERENCE_V) > SWEEP_SLACK:
        raise MeasureError(f"{label}: collector sweep starts at {collector[0]:g} V, not {REFERENCE_V:g} V")

    reference = current[0]
    if not reference > 0:
        raise MeasureError(f"{label}: collector current at {REFERENCE_V:g} V is {reference:g} A, not positive")
    above = np.flatnonzero(current >= BREAKDOWN_FACTOR * reference)
    if above.size == 0:
        raise MeasureError(f"{label}: collector current does not double up to {collector[-1]:g} V")

    index = int(above[0])
    target = BREAKDOWN_FACTOR * reference
    low, high = current[index - 1], current[index]
    return float(collector[index - 1] + (collector[index] - collector[index - 1]) * (target - low) / (high - low))


def bvcer_figures(path):
    plots = [plot for plot in read_raw(path) if plot.scale_name != "time"]
    if len(plots) != 1:
        raise MeasureError(f"{path}: {len(plots)} sweep plots, one wanted")
    plot = plots[0]
    sweep = vector(plot, "v(bias_sweep)", path).real
    collector = vector(plot, "v(collector_drive)", path).real

    # Points before the bias has reached the replica's voltage are left out
    biased = sweep >= 1 - SWEEP_SLACK
    if not biased.any():
        raise MeasureError(f"{path}: bias_sweep never reaches 1, the finger is never biased")

    figures = {}
    for group in GROUPS:
        current = vector(plot, f"i(vmeter_{group})", path).real
        figures[f"bvcer_{group}_v"] = breakdown_voltage(collector[biased], current[biased], f"{path} group {group}")
        figures[f"idle_{group}_ua"] = float(current[biased][0]) * 1e6
    figures["bvcer_v"] = min(figures[f"bvcer_{group}_v"] for group in GROUPS)
    return figures


# ONE PHASE

def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def swing_rms(time, values, start, stop):
    count = int(round((stop - start) / PERIOD)) * GRID_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    return float(np.std(np.interp(grid, time, values)))


def phase_figures(path):
    plot = find_plot(path, "time")
    time = time_axis(plot, path, stop=RUN_STOP)
    output = vector(plot, OUTPUT, path).real

    peak = max(float(np.max(output - vector(plot, emitter(finger), path).real)) for finger in FINGERS)

    currents = {}
    for group in GROUPS:
        drop = vector(plot, f"v(xdut.xtest.xcore.rep_{group})", path).real - \
            vector(plot, f"v(xdut.xtest.xcore.xpower_base_{group})", path).real
        currents[group] = mean_over(time, drop, *BASE_WINDOW) / FEED_OHMS

    # Residual of the last whole periods against the swing in the same window
    stop = time[-1]
    start = stop - RESIDUAL_PERIODS * PERIOD
    rfout = vector(plot, "v(rfout)", path).real
    swing = swing_rms(time, rfout, start, stop)
    if not swing >= SWING_FLOOR:
        raise MeasureError(f"{path}: v(rfout) swings {swing:.3g} V rms, under {SWING_FLOOR:g} V, no drive")

    return {
        "vce_peak_v": peak,
        "base_current_ua": min(currents.values()) * 1e6,
        "residual": residual_rms(time, rfout, start, stop) / swing,
    }


# ALL PHASES

def vswr_figures(folder):
    folder = Path(folder)
    figures = bvcer_figures(folder / "vswr_bvcer.raw")
    runs = {phase: phase_figures(folder / f"vswr_phase_{phase}.raw") for phase in PHASES}

    for phase, run in runs.items():
        figures[f"vce_peak_k{phase}_v"] = run["vce_peak_v"]
        figures[f"base_current_k{phase}_ua"] = run["base_current_ua"]
        figures[f"residual_k{phase}"] = run["residual"]

    worst = max(runs, key=lambda phase: runs[phase]["vce_peak_v"])
    figures["vce_peak_v"] = runs[worst]["vce_peak_v"]
    figures["vce_peak_phase"] = float(worst)
    figures["vce_over_bvcer"] = figures["vce_peak_v"] / figures["bvcer_v"]
    figures["base_current_min_ua"] = min(run["base_current_ua"] for run in runs.values())
    figures["residual_max"] = max(run["residual"] for run in runs.values())
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m gotab.vswr FOLDER", file=sys.stderr)
        return 2
    return print_lines("gotab.vswr", lambda: figure_lines(vswr_figures(argv[0])))


if __name__ == "__main__":
    sys.exit(main())
