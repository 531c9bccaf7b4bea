import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from gotab import model
from gotab.model_bench import LEFT_OUT_DB
from gotab.power import worst

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
BANDS = ("hi", "lo")
BOOSTS = ("on", "cut")
BOOST_NAMES = {"on": "on", "cut": "held"}
START_DBM = -30.0
STOP_DBM = 5.0
DRIVES = (-30, -26, -22, -19, -17, -15, -14, -13, -12, -11, -10, -8, -6, -4)
PAVS_TOLERANCE_DB = 0.1


class SweepError(Exception):
    pass


# FIGURES
# Heading, unit and worst sense of each figure. AM-PM is judged by its magnitude.

FIGURES = {
    "small_signal_db": ("small-signal gain", "dB", "min"),
    "peak_gain_db": ("peak gain", "dB", "min"),
    "peak_drive_dbm": ("drive at peak gain", "dBm", "min"),
    "p1db_dbm": ("P1dB, small-signal gain", "dBm", "min"),
    "p1db_peak_dbm": ("P1dB, peak gain", "dBm", "min"),
    "ampm_fixed_deg": ("AM-PM at fixed drive", "deg", "abs"),
    "ampm_p1db_deg": ("AM-PM at P1dB", "deg", "abs"),
    "pout_fixed_dbm": ("output at fixed drive", "dBm", "min"),
}
BOOST_FIGURES = {
    "boost_gain_db": ("boost gain at fixed drive", "dB", "min"),
    "boost_p1db_db": ("boost P1dB", "dB", "min"),
}


# MODEL RECORDS

def model_path(folder, corner):
    return Path(folder) / corner / "spec" / "model" / corner / "model.json"


def load_record(path, corner=None):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise SweepError(f"{path}: not a model record")

    for key in ("corner", "fixed_dbm", "ranges", "runs"):
        if key not in record:
            raise SweepError(f"{path}: no '{key}'")
    if corner is not None and record["corner"] != corner:
        raise SweepError(f"{path}: holds corner '{record['corner']}', {corner} expected")
    fixed = record["fixed_dbm"]
    if isinstance(fixed, bool) or not isinstance(fixed, (int, float)) or not math.isfinite(fixed):
        raise SweepError(f"{path}: fixed drive '{fixed}' is not a number")

    ranges = {}
    for band in BANDS:
        for boost in BOOSTS:
            key = f"{band}_{boost}"
            data = record["ranges"].get(key) if isinstance(record["ranges"], dict) else None
            if not isinstance(data, dict):
                raise SweepError(f"{path}: no fitted range {key}")
            try:
                ranges[(band, boost)] = model.Range.from_dict(data)
            except model.ModelError as error:
                raise SweepError(f"{path}: {key}: {error}") from None
            if not all(math.isfinite(value) for value in parameters(ranges[(band, boost)])):
                raise SweepError(f"{path}: {key} has a parameter that is not a finite number")
    return {"corner": record["corner"], "fixed_dbm": float(fixed), "ranges": ranges, "runs": record["runs"]}


def parameters(fitted):
    values = []
    for group in fitted.as_dict().values():
        values += list(group.values()) if isinstance(group, dict) else [group]
    try:
        return [float(value) for value in values]
    except (TypeError, ValueError):
        raise SweepError("fitted range has a parameter that is not a number") from None


# SWEEP

def range_figures(fitted, fixed):
    drive = model.sweep(START_DBM, STOP_DBM)
    try:
        output = fitted.output_dbm(drive)
    except model.ModelError as error:
        raise SweepError(f"no output over the sweep ({error})") from None
    gain = output - drive
    peak = int(np.argmax(gain))
    small_signal = fitted.small_signal_db()

    try:
        p1db_drive = model.falling_crossing(drive, gain, small_signal - 1, peak)
        compressed_drive = model.falling_crossing(drive, gain, gain[peak] - 1, peak)
    except model.ModelError as error:
        raise SweepError(f"compression not found ({error})") from None

    return {
        "small_signal_db": small_signal,
        "peak_gain_db": float(gain[peak]),
        "peak_drive_dbm": float(drive[peak]),
        "p1db_dbm": float(np.interp(p1db_drive, drive, output)),
        "p1db_peak_dbm": float(np.interp(compressed_drive, drive, output)),
        "ampm_fixed_deg": float(fitted.ampm_deg(fixed)),
        "ampm_p1db_deg": float(fitted.ampm_deg(p1db_drive)),
        "pout_fixed_dbm": float(fitted.output_dbm(fixed)),
    }


def corner_figures(record):
    fixed = record["fixed_dbm"]
    result = {}
    for key, fitted in record["ranges"].items():
        try:
            result[key] = range_figures(fitted, fixed)
        except SweepError as error:
            raise SweepError(f"corner {record['corner']}, {key[0]} range, boost {BOOST_NAMES[key[1]]}: {error}") from None

    for band in BANDS:
        on = record["ranges"][(band, "on")]
        held = record["ranges"][(band, "cut")]
        result[band] = {
            "boost_gain_db": float(on.gain_db(fixed) - held.gain_db(fixed)),
            "boost_p1db_db": result[(band, "on")]["p1db_dbm"] - result[(band, "cut")]["p1db_dbm"],
        }
    return result


def worst_corner(values, sense):
    if sense == "abs":
        name, _ = worst({corner: abs(value) for corner, value in values.items()}, "max")
        return name, values[name]
    return worst(values, sense)


def worst_rows(results):
    rows = []
    for name, (heading, unit, sense) in FIGURES.items():
        for band in BANDS:
            for boost in BOOSTS:
                values = {corner: figures[(band, boost)][name] for corner, figures in results.items()}
                rows.append((heading, band, BOOST_NAMES[boost], unit, *worst_corner(values, sense)))
    for name, (heading, unit, sense) in BOOST_FIGURES.items():
        for band in BANDS:
            values = {corner: figures[band][name] for corner, figures in results.items()}
            rows.append((heading, band, "on-held", unit, *worst_corner(values, sense)))
    return rows


# TABLES

def sweep_lines(results, fixed):
    lines = [f"Model sweep from {START_DBM:g} to {STOP_DBM:g} dBm of available power, fixed drive {fixed:g} dBm", ""]
    headings = ("corner", "range", "boost", "ss_gain", "peak_gain", "peak_at", "p1db_ss", "p1db_peak",
                "ampm_fix", "ampm_p1db", "pout_fix")
    units = ("", "", "", "dB", "dB", "dBm", "dBm", "dBm", "deg", "deg", "dBm")
    lines.append(f"{headings[0]:<10}{headings[1]:<6}{headings[2]:<6}" + "".join(f"{text:>10}" for text in headings[3:]))
    lines.append(" " * 22 + "".join(f"{text:>10}" for text in units[3:]))
    for corner, figures in results.items():
        for band in BANDS:
            for boost in BOOSTS:
                values = figures[(band, boost)]
                lines.append(f"{corner:<10}{band:<6}{BOOST_NAMES[boost]:<6}"
                             + "".join(f"{values[name]:>10.2f}" for name in FIGURES))

    lines += ["", f"Boost on minus held: gain at {fixed:g} dBm and P1dB (small-signal reference)", ""]
    lines.append(f"{'corner':<10}{'range':<6}{'gain':>10}{'p1db':>10}")
    lines.append(" " * 16 + f"{'dB':>10}{'dB':>10}")
    for corner, figures in results.items():
        for band in BANDS:
            values = figures[band]
            lines.append(f"{corner:<10}{band:<6}{values['boost_gain_db']:>10.2f}{values['boost_p1db_db']:>10.2f}")

    lines += ["", "Worst corner of each figure (AM-PM by magnitude)", ""]
    columns = [(band, BOOST_NAMES[boost]) for band in BANDS for boost in BOOSTS] + [(band, "on-held") for band in BANDS]
    lines.append(f"{'figure':<30}" + "".join(f"{band + ' ' + boost:>17}" for band, boost in columns))
    picks = {}
    for heading, band, boost, unit, corner, value in worst_rows(results):
        picks.setdefault((heading, unit), {})[(band, boost)] = f"{corner} {value:.2f}"
    for (heading, unit), cells in picks.items():
        row = f"{heading + ', ' + unit:<30}" + "".join(f"{cells.get(column, ''):>17}" for column in columns)
        lines.append(row.rstrip())
    return lines


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "range", "boost", "figure", "value", "unit"))
        for corner, figures in results.items():
            for band in BANDS:
                for boost in BOOSTS:
                    for name, (_, unit, _) in FIGURES.items():
                        writer.writerow((corner, band, BOOST_NAMES[boost], name, f"{figures[(band, boost)][name]:.4f}", unit))
                for name, (_, unit, _) in BOOST_FIGURES.items():
                    writer.writerow((corner, band, "on-held", name, f"{figures[band][name]:.4f}", unit))


def sweep(folder, corners=CORNERS):
    results = {}
    fixed = None
    for corner in corners:
        record = load_record(model_path(folder, corner), corner)
        if fixed is not None and record["fixed_dbm"] != fixed:
            raise SweepError(f"corner {corner} has a fixed drive of {record['fixed_dbm']:g} dBm, not {fixed:g}")
        fixed = record["fixed_dbm"]
        results[corner] = corner_figures(record)
    return results, fixed


# TRANSISTORS AGAINST THE MODEL

def read_figures(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SweepError(f"{path}: expected one '{name} = ' line, found {len(found)}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise SweepError(f"{path}: {name} reads '{found[0]}'") from None
        if not math.isfinite(figures[name]):
            raise SweepError(f"{path}: {name} is {found[0]}")
    return figures


def drive_runs(folder, corner, drives):
    runs = {}
    base = Path(folder) / "spec" / "rf_window"
    for path in sorted(base.glob(f"{corner}_drive_dbm_*")):
        try:
            runs[float(path.name.removeprefix(f"{corner}_drive_dbm_"))] = path
        except ValueError:
            raise SweepError(f"{path}: run folder name carries no drive") from None

    found = {}
    for drive in drives:
        matches = [path for level, path in runs.items() if abs(level - drive) < 1e-6]
        if not matches:
            raise SweepError(f"{base}: no rf_window run at {drive:g} dBm, {corner}")
        found[drive] = matches[0]
    return found


def compare(folder, record, drives):
    fitted = record["ranges"][("hi", "on")]
    rows = []
    for drive, run in drive_runs(folder, record["corner"], drives).items():
        measured = read_figures(run / "post.log", ("pavs_dbm", "pout_dbm", "gain_db", "pae_pct"))
        if abs(measured["pavs_dbm"] - drive) > PAVS_TOLERANCE_DB:
            raise SweepError(f"{run}: available power reads {measured['pavs_dbm']:.2f} dBm, set to {drive:g}")

        # The model is read at the measured available power, so its gain and output differ by the same amount.
        level = measured["pavs_dbm"]
        rows.append({
            "drive_dbm": drive,
            "pout": (measured["pout_dbm"], float(fitted.output_dbm(level))),
            "gain": (measured["gain_db"], float(fitted.gain_db(level))),
            "pae": (measured["pae_pct"], float(fitted.pae_pct(level))),
        })
    return rows


def largest_differences(rows, fixed, inside):
    chosen = [row for row in rows if (abs(row["drive_dbm"] - fixed) <= LEFT_OUT_DB) == inside]
    result = {}
    for name in ("pout", "gain", "pae"):
        if not chosen:
            raise SweepError(f"no drive {'inside' if inside else 'outside'} the window around {fixed:g} dBm")
        row = max(chosen, key=lambda item: abs(item[name][1] - item[name][0]))
        result[name] = (row[name][1] - row[name][0], row["drive_dbm"])
    return result


def compare_lines(rows, fixed, corner):
    lines = [f"rf_window transistors against the model (high range, boost on) at {corner}", ""]
    lines.append(f"{'drive':>6}" + "".join(f"{text:>9}" for text in (
        "pout_tr", "pout_mod", "diff", "gain_tr", "gain_mod", "diff", "pae_tr", "pae_mod", "diff")))
    lines.append(f"{'dBm':>6}" + "".join(f"{text:>9}" for text in (
        "dBm", "dBm", "dB", "dB", "dB", "dB", "%", "%", "points")))
    for row in rows:
        values = []
        for name in ("pout", "gain", "pae"):
            transistor, fitted = row[name]
            values += [transistor, fitted, fitted - transistor]
        lines.append(f"{row['drive_dbm']:>6g}" + "".join(f"{value:>9.2f}" for value in values))

    lines.append("")
    for inside, where in ((False, "outside"), (True, "inside")):
        largest = largest_differences(rows, fixed, inside)
        text = ", ".join(f"{name} {difference:+.2f} {'points' if name == 'pae' else 'dB'} at {drive:g} dBm"
                         for name, (difference, drive) in largest.items())
        lines.append(f"Largest model minus transistor {where} {fixed - LEFT_OUT_DB:g} to {fixed + LEFT_OUT_DB:g} dBm: {text}")
    return lines


# COMMAND LINE

def drive_list(text):
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of dBm values") from None


def sweep_parser():
    parser = argparse.ArgumentParser(prog="python3 -m gotab.sweeps")
    parser.add_argument("folder", help="folder with one signoff sim output of the model bench per corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corner names, with commas")
    parser.add_argument("--csv", help="table file, default FOLDER/sweeps.csv")
    return parser


def compare_parser():
    parser = argparse.ArgumentParser(prog="python3 -m gotab.sweeps compare")
    parser.add_argument("folder", help="signoff sim output of rf_window with --at drive_dbm=...")
    parser.add_argument("model", help="model.json of the same corner")
    parser.add_argument("--drives", type=drive_list, default=DRIVES, help="dBm values, with commas")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    comparing = argv[:1] == ["compare"]
    args = compare_parser().parse_args(argv[1:]) if comparing else sweep_parser().parse_args(argv)

    try:
        if comparing:
            record = load_record(args.model)
            lines = compare_lines(compare(args.folder, record, args.drives), record["fixed_dbm"], record["corner"])
        else:
            results, fixed = sweep(args.folder, tuple(args.corners.split(",")))
            lines = sweep_lines(results, fixed)
            write_csv(args.csv or Path(args.folder) / "sweeps.csv", results)
    except (SweepError, model.ModelError, ValueError, OSError) as error:
        print(f"gotab.sweeps: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
