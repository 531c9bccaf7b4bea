import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gotab import model
from gotab.power import F0, MeasureError, find_plot, time_axis, vector

ROOT = Path(__file__).resolve().parents[1]
COMMON = ROOT / "bench" / "common.inc"
BODY = ROOT / "bench" / "model_drive.inc"
TOP = ROOT / "netlist" / "gotab.spice"

# DRIVE STEPS
# Available power in dBm. The fit leaves out every step within 1 dB of the fixed drive.
LEVELS = {
    "hi": (-30, -22, -18, -16, -15, -12.75, -11.5, -8, -5, -2, 1),
    "lo": (-30, -22, -18, -16, -15, -12.75, -11.5, -8, -5, -2, 1),
}
LEFT_OUT_DB = 1.0
FIRST_STEP = 6e-9
STEP = 16e-9
EDGE = 0.2e-9
RAMP = 2e-9
WINDOW_PERIODS = 5
POINTS_PER_PERIOD = 64

RUNS = (("hi", "on"), ("lo", "on"), ("hi", "cut"), ("lo", "cut"))

# A 9.4 nF hold on the mirror gate, as in the boost_cut testbench, freezes the boost at its idle level.
# It is an ideal capacitor, since the kit's cap_cmim at m=2500 puts 22 micro-ohms in series. With
# that part, one output stage's high-range cut run at tt factored its matrix 30 times slower and
# ran past signoff's 30 minutes.
HOLD = "chold avg vcc 9.4n"


class BenchError(Exception):
    pass


def fixed_drive_dbm(common=COMMON):
    match = re.search(r"^\.param\s+pavs_dbm\s*=\s*(-?[\d.]+)\s*$", Path(common).read_text(), re.M)
    if not match:
        raise BenchError(f"{common}: no '.param pavs_dbm = N' line")
    return float(match.group(1))


# DECKS

def step_ends(levels):
    return [FIRST_STEP + STEP * index for index in range(len(levels))]


def staircase(levels):
    amplitudes = model.emf_at(levels)
    points = [(0.0, 0.0), (RAMP, amplitudes[0])]
    for index, end in enumerate(step_ends(levels)):
        points.append((end, amplitudes[index]))
        if index + 1 < len(levels):
            points.append((end + EDGE, amplitudes[index + 1]))
    return " ".join(f"{time:.4e} {value:.6e}" for time, value in points)


def deck(band, boost, header, cells):
    levels = LEVELS[band]
    stop = step_ends(levels)[-1]
    lines = [
        f"GOTAB model run, {band} range, boost {boost}",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{COMMON}"',
        f'.include "{TOP}"',
        ".param hi_level = 0" if band == "lo" else ".param hi_level = {vdd}",
        f"vamp amp 0 pwl({staircase(levels)})",
    ]
    if boost == "cut":
        lines.append(HOLD)
    lines += [
        ".control",
        f"set stop = {stop:.4e}",
        "set rawfile = steps.raw",
        "set acfile = ac.raw",
        ".endc",
        f'.include "{BODY}"',
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    output = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{folder}: ngspice exited with {status}")
    for pattern in (r"^\s*Error", r"[Tt]imestep too small", r"simulation\(s\) aborted", r"singular matrix"):
        if re.search(pattern, output, re.M):
            raise BenchError(f"{folder}: ngspice log has '{pattern}', see run.log")
    return output


def echoed(output, name, folder):
    values = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"{folder}: expected one '{name} = ' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{folder}: '{name}' reads '{values[0]}'") from None


# MEASUREMENT

def tone(time, values, end):
    # Complex fundamental over the last whole periods of a step
    count = WINDOW_PERIODS * POINTS_PER_PERIOD
    grid = end - WINDOW_PERIODS / F0 + np.arange(count) / (POINTS_PER_PERIOD * F0)
    samples = np.interp(grid, time, values.real)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * F0 * grid))


def window_mean(time, values, end):
    grid = end - WINDOW_PERIODS / F0 + np.arange(WINDOW_PERIODS * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * F0)
    return float(np.interp(grid, time, values.real).mean())


def period_means(time, values, start, stop):
    period = 1 / F0
    count = int((stop - start) / period + 1e-9)
    starts = start + period * np.arange(count)
    grid = starts[:, None] + np.arange(POINTS_PER_PERIOD) * period / POINTS_PER_PERIOD
    return starts, np.interp(grid, time, values.real).mean(axis=1)


def lag_time_constant(time, values, ends):
    # The node follows each step's own target through one first-order lag: m[n+1] = a m[n] + b_k,
    # fitted over period means that lie inside one step, so tau = -T / ln(a).
    period = 1 / F0
    starts, means = period_means(time, values, RAMP + period, ends[-1])
    edges = np.concatenate(([RAMP], ends[:-1]))
    step = np.searchsorted(ends, starts + period) if len(starts) else starts
    rows = []
    targets = []
    for index in range(len(starts) - 1):
        if step[index] != step[index + 1] or step[index + 1] >= len(ends):
            continue
        later = starts[index + 1]
        if np.any((edges > starts[index]) & (edges < later + period)):
            continue
        row = np.zeros(1 + len(ends))
        row[0] = means[index]
        row[1 + step[index + 1]] = 1.0
        rows.append(row)
        targets.append(means[index + 1])
    if len(rows) < len(ends) + 2:
        raise BenchError("too few whole periods inside the steps for the lift's time constant")
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    factor = float(solution[0])

    # A lag longer than the run is reported as the run's length, a lower bound.
    if not 0 < factor < math.exp(-period / ends[-1]):
        return ends[-1]
    return -period / math.log(factor)


def measure_steps(path, levels, with_lag=True):
    plot = find_plot(path, "time")
    ends = step_ends(levels)
    time = time_axis(plot, path, stop=ends[-1])
    output = vector(plot, "v(rfout)", path)
    source = vector(plot, "v(src)", path)
    supply = -vector(plot, "i(vsup)", path).real
    replica = vector(plot, "replica", path).real

    steps = []
    for level, end in zip(levels, ends):
        out_tone = tone(time, output, end)
        source_tone = tone(time, source, end)
        if not abs(source_tone) > 0 or not abs(out_tone) > 0:
            raise BenchError(f"{path}: no carrier at the {level} dBm step")
        steps.append({
            "level_dbm": level,
            "emf_v": abs(source_tone),
            "output_v": abs(out_tone),
            "phase_deg": math.degrees(np.angle(out_tone / source_tone)),
            "supply_a": window_mean(time, supply, end),
            "lift": window_mean(time, replica, end) / float(replica[0]),
        })
    lag = lag_time_constant(time, vector(plot, "v(avg)", path).real, ends) if with_lag else None
    return steps, float(supply[0]), lag


def small_signal(path):
    plot = find_plot(path, "frequency")
    frequency = vector(plot, "frequency", path).real
    index = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[index] - F0) > 1e6:
        raise BenchError(f"{path}: no AC point at {F0:g} Hz")
    ratio = 2 * vector(plot, "v(rfout)", path)[index] / vector(plot, "v(src)", path)[index]
    if not abs(ratio) > 0:
        raise BenchError(f"{path}: no small-signal gain")
    return float(abs(ratio)), math.degrees(np.angle(ratio))


# FIT

def fitted_range(run, fixed):
    steps = [step for step in run["steps"] if abs(step["level_dbm"] - fixed) > LEFT_OUT_DB]
    emf = np.array([step["emf_v"] for step in steps])
    amplitude = np.array([step["output_v"] for step in steps])
    phase = np.array([step["phase_deg"] for step in steps])
    current = np.array([step["supply_a"] for step in steps])

    # The stepped phase is unwrapped near the small-signal phase so that a 360 degree jump is no AM-PM.
    phase = run["phase_deg"] + (phase - run["phase_deg"] + 180) % 360 - 180

    amam, amam_error = model.fit_amam(emf, amplitude, run["gain"])
    ampm, ampm_error = model.fit_ampm(emf, phase)
    supply, supply_error = model.fit_supply(amplitude, current, run["idle_a"])
    fitted = model.Range(amam, ampm, supply, run["supply_v"], run["noise_v"], run["avg_tau_s"] or 0.0)
    return fitted, {"amam_db": amam_error, "ampm_deg": ampm_error, "supply_a": supply_error}


def run_one(folder, band, boost, header, cells):
    output = simulate(folder, deck(band, boost, header, cells))
    gain, phase = small_signal(folder / "ac.raw")
    steps, idle, lag = measure_steps(folder / "steps.raw", LEVELS[band], boost == "on")
    return {
        "band": band, "boost": boost, "gain": gain, "phase_deg": phase, "idle_a": idle,
        "noise_v": echoed(output, "output_noise_v", folder), "avg_tau_s": lag, "steps": steps,
    }


def figures(runs, fixed):
    ranges = {}
    errors = {}
    for key, run in runs.items():
        ranges[key], errors[key] = fitted_range(run, fixed)

    high = ranges[("hi", "on")]
    low = ranges[("lo", "on")]
    measured = [step for step in runs[("hi", "on")]["steps"] if step["level_dbm"] == fixed]
    if len(measured) != 1:
        raise BenchError(f"no transistor step at the fixed drive of {fixed:g} dBm")
    transistor_dbm = float(model.output_dbm(measured[0]["output_v"]))
    model_dbm = float(high.output_dbm(fixed))

    drive = model.sweep()
    result = {
        "agree_db": abs(model_dbm - transistor_dbm),
        "pout_model_dbm": model_dbm,
        "pout_transistor_dbm": transistor_dbm,
        "p1db_hi_dbm": model.compression_point(drive, high.output_dbm(drive), high.small_signal_db()),
        "p1db_lo_dbm": model.compression_point(drive, low.output_dbm(drive), low.small_signal_db()),
        "p1db_peak_hi_dbm": model.compression_point(drive, high.output_dbm(drive), 0, below_peak=True),
        "p1db_peak_lo_dbm": model.compression_point(drive, low.output_dbm(drive), 0, below_peak=True),
        "ampm_hi_deg": float(high.ampm_deg(fixed)),
        "ampm_lo_deg": float(low.ampm_deg(fixed)),
        "gain_error_hi_db": float(high.gain_error_db(fixed)),
        "gain_error_lo_db": float(low.gain_error_db(fixed)),
        "range_step_db": high.small_signal_db() - low.small_signal_db(),
        "noise_floor_estimate_hi_dbm_hz": high.noise_floor_dbm_hz(),
        "noise_floor_estimate_lo_dbm_hz": low.noise_floor_dbm_hz(),
        "boost_tau_ns": max(high.memory_s, low.memory_s) * 1e9,
        "boost_tau_hi_ns": high.memory_s * 1e9,
        "boost_tau_lo_ns": low.memory_s * 1e9,
        "fit_error_hi_db": errors[("hi", "on")]["amam_db"],
        "fit_error_lo_db": errors[("lo", "on")]["amam_db"],
        "fit_error_ampm_hi_deg": errors[("hi", "on")]["ampm_deg"],
        "fit_error_ampm_lo_deg": errors[("lo", "on")]["ampm_deg"],
    }
    for band in ("hi", "lo"):
        on = ranges[(band, "on")]
        cut = ranges[(band, "cut")]
        result[f"boost_gain_{band}_db"] = float(on.gain_db(fixed) - cut.gain_db(fixed))
        result[f"boost_p1db_{band}_db"] = (
            model.compression_point(drive, on.output_dbm(drive), on.small_signal_db())
            - model.compression_point(drive, cut.output_dbm(drive), cut.small_signal_db()))
    return result, ranges


# COMMAND LINE

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotab.model_bench")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        cells = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        supply_v = float(environment("SIGNOFF_VDD"))
        fixed = fixed_drive_dbm()

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {(band, boost): pool.submit(run_one, folder / f"{band}_{boost}", band, boost, header, cells)
                    for band, boost in RUNS}
            runs = {key: job.result() for key, job in jobs.items()}
        for run in runs.values():
            run["supply_v"] = supply_v

        result, ranges = figures(runs, fixed)
        record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "fixed_dbm": fixed, "figures": result,
                  "runs": [{**run} for run in runs.values()],
                  "ranges": {f"{band}_{boost}": fitted.as_dict() for (band, boost), fitted in ranges.items()}}
        (folder / "model.json").write_text(json.dumps(record, indent=1))
    except (BenchError, MeasureError, model.ModelError, OSError) as error:
        print(f"gotab.model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
