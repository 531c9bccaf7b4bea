import argparse
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from gotab import model
from gotab.power import MeasureError, find_plot, vector
from gotab.sweeps import BANDS, BOOST_NAMES, BOOSTS, START_DBM, STOP_DBM, SweepError, load_record

SIZE_IN = (6.4, 4.2)
DPI = 100
LARGEST_BYTES = 60_000
PALETTE_COLORS = 128
COLORS = {"hi": "tab:blue", "lo": "tab:red"}
STYLES = {"on": "-", "cut": "--"}
MARKERS = {"on": "o", "cut": "s"}
SPARAM_COLORS = {"s11": "tab:blue", "s21": "tab:green", "s22": "tab:red"}
RANGE_STYLES = {"hi": "-", "lo": "--"}
STEP_FIELDS = ("level_dbm", "emf_v", "output_v", "phase_deg", "supply_a")


class PlotError(Exception):
    pass


# CURVES

def model_curves(fitted, drive=None):
    drive = model.sweep(START_DBM, STOP_DBM) if drive is None else np.asarray(drive, dtype=float)
    return {
        "drive_dbm": drive,
        "pout_dbm": fitted.output_dbm(drive),
        "gain_db": fitted.gain_db(drive),
        "pae_pct": fitted.pae_pct(drive),
        "ampm_deg": fitted.ampm_deg(drive),
        "supply_ma": fitted.supply_ma(drive),
    }


def find_run(runs, band, boost):
    found = [run for run in runs if isinstance(run, dict) and run.get("band") == band and run.get("boost") == boost]
    if len(found) != 1:
        raise PlotError(f"{len(found)} transistor runs for the {band} range with the boost {BOOST_NAMES[boost]}")
    return found[0]


def number(data, name, where):
    value = data.get(name) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{where}: '{name}' is not a finite number")
    return float(value)


def transistor_points(run, small_signal_phase=None):
    where = f"{run.get('band')} range, boost {run.get('boost')}"
    steps = run.get("steps")
    if not isinstance(steps, list) or not steps:
        raise PlotError(f"{where}: no transistor steps")

    # AM-PM is read against the model's small-signal phase where given, which the fit takes from
    # the transient, so that the markers and lines share one reference.
    if small_signal_phase is None:
        small_signal_phase = number(run, "phase_deg", where)
    supply_v = number(run, "supply_v", where)
    table = np.array([[number(step, name, where) for name in STEP_FIELDS] for step in steps])
    _, emf, amplitude, phase, current = table.T

    # Phases are wrapped to within 180 degrees of the small-signal phase, as in the model fit.
    ampm = (phase - small_signal_phase + 180) % 360 - 180
    try:
        drive = model.available_dbm(emf)
        pout = model.output_dbm(amplitude)
    except model.ModelError as error:
        raise PlotError(f"{where}: {error}") from None
    delivered = np.power(10.0, pout / 10) - np.power(10.0, drive / 10)
    return {
        "drive_dbm": drive,
        "pout_dbm": pout,
        "gain_db": pout - drive,
        "pae_pct": 100 * delivered / (supply_v * 1e3 * current),
        "ampm_deg": ampm,
        "supply_ma": 1e3 * current,
    }


def sparam_curves(path):
    plot = find_plot(path, "frequency")
    frequency = vector(plot, "frequency", path).real
    s11, s12, s21, s22 = (vector(plot, name, path) for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency axis is not rising")
    loop = np.abs(s12 * s21)
    if np.any(~(loop > 0)):
        raise PlotError(f"{path}: S12 S21 is zero, no Rollett factor")
    delta = s11 * s22 - s12 * s21
    rollett = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    with np.errstate(divide="raise"):
        try:
            decibels = {name: 20 * np.log10(np.abs(values)) for name, values in (("s11", s11), ("s21", s21), ("s22", s22))}
        except FloatingPointError:
            raise PlotError(f"{path}: an S-parameter is zero, no dB value") from None
    return {"frequency_ghz": frequency / 1e9, **decibels, "k": rollett, "delta": np.abs(delta)}


# RUN LABELS

def run_label(root, bench, corner):
    netlists = sorted(Path(root, "netlists").glob("*.spice"))
    if not netlists:
        raise PlotError(f"{root}: no netlists folder, so extracted and schematic cells are unknown")
    extracted = [path.stem for path in netlists if not path.name.endswith(".schematic.spice")]
    cells = " and ".join([", ".join(extracted[:-1]), extracted[-1]] if len(extracted) > 1 else extracted)
    return f"{bench} bench at {corner}, " + (f"{cells} extracted" if extracted else "all schematic")


def model_run(path):
    path = Path(path)
    if len(path.parents) < 4 or path.parents[1].name != "model" or path.parents[2].name != "spec":
        raise PlotError(f"{path}: not inside a signoff sim output (ROOT/spec/model/CORNER/model.json)")
    return path.parents[3], path.parent.name


# FIGURES

def new_figure(columns):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def finish(figure, title, label, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, f"Generated by make plots from the {label}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A palette image keeps each PNG near 20 kB; the antialiased RGBA one is three times larger.
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLORS).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > LARGEST_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_BYTES}")


def range_name(band, boost):
    return f"{band} range, boost {BOOST_NAMES[boost]}"


def plot_gain_pae(record, label, path):
    figure, (gain_axes, pae_axes) = new_figure(2)
    for band in BANDS:
        for boost in BOOSTS:
            curves = model_curves(record["ranges"][(band, boost)])
            points = transistor_points(find_run(record["runs"], band, boost))
            for axes, name in ((gain_axes, "gain_db"), (pae_axes, "pae_pct")):
                axes.plot(curves["pout_dbm"], curves[name], STYLES[boost], color=COLORS[band], lw=1.2,
                          label=range_name(band, boost))
                axes.plot(points["pout_dbm"], points[name], MARKERS[boost], color=COLORS[band], ms=4, mfc="none")
    gain_axes.set_ylabel("gain (dB)")
    pae_axes.set_ylabel("PAE (%)")
    for axes in (gain_axes, pae_axes):
        axes.set_xlabel("output power (dBm)")
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=7, loc="lower left")
    finish(figure, f"Gain and PAE at {record['corner']}: model lines, transistor steps as markers", label, path)


def plot_ampm(record, label, path):
    figure, (axes,) = new_figure(1)
    for band in BANDS:
        curves = model_curves(record["ranges"][(band, "on")])
        points = transistor_points(find_run(record["runs"], band, "on"), record["ranges"][(band, "on")].ampm.phase)
        axes.plot(curves["pout_dbm"], curves["ampm_deg"], "-", color=COLORS[band], lw=1.2, label=range_name(band, "on"))
        axes.plot(points["pout_dbm"], points["ampm_deg"], "o", color=COLORS[band], ms=4, mfc="none")
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("AM-PM (degrees)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, f"AM-PM at {record['corner']}: model lines, transistor steps as markers", label, path)


def plot_sparam(curves, corner, label, path):
    figure, (magnitude_axes, k_axes) = new_figure(2)
    for band in BANDS:
        data = curves[band]
        for name, color in SPARAM_COLORS.items():
            magnitude_axes.plot(data["frequency_ghz"], data[name], RANGE_STYLES[band], color=color, lw=1.1,
                                label=f"|{name.upper()}| {band}")
        k_axes.plot(data["frequency_ghz"], data["k"], RANGE_STYLES[band], color="k", lw=1.1, label=f"K {band}")
    k_axes.axhline(1.0, color="tab:red", lw=0.8, ls=":")
    k_axes.set_yscale("log")
    magnitude_axes.set_ylabel("magnitude (dB)")
    k_axes.set_ylabel("Rollett factor K")
    for axes in (magnitude_axes, k_axes):
        axes.set_xscale("log")
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3, which="both")
    magnitude_axes.legend(fontsize=6, ncol=2, loc="lower left")
    k_axes.legend(fontsize=7)
    finish(figure, f"S-parameters of both ranges at {corner}", label, path)


def plot_supply(record, label, path):
    figure, (axes,) = new_figure(1)
    for band in BANDS:
        for boost in BOOSTS:
            curves = model_curves(record["ranges"][(band, boost)])
            points = transistor_points(find_run(record["runs"], band, boost))
            axes.plot(curves["drive_dbm"], curves["supply_ma"], STYLES[boost], color=COLORS[band], lw=1.2,
                      label=range_name(band, boost))
            axes.plot(points["drive_dbm"], points["supply_ma"], MARKERS[boost], color=COLORS[band], ms=4, mfc="none")
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("supply current (mA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    finish(figure, f"Supply current at {record['corner']}: model lines, transistor steps as markers", label, path)


# COMMAND LINE

def make_plots(model_json, sparam_folder, out):
    root, corner = model_run(model_json)
    record = load_record(model_json, corner)
    if not isinstance(record["runs"], list):
        raise PlotError(f"{model_json}: 'runs' is not a list")
    label = run_label(root, "model", corner)

    sparam_folder = Path(sparam_folder)
    sparam = {band: sparam_curves(sparam_folder / f"sparam_{band}.raw") for band in BANDS}
    sparam_label = run_label(sparam_folder.parents[2], "sparam", sparam_folder.name)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = [out / name for name in ("gain_pae.png", "ampm.png", "sparam.png", "supply.png")]
    plot_gain_pae(record, label, written[0])
    plot_ampm(record, label, written[1])
    plot_sparam(sparam, sparam_folder.name, sparam_label, written[2])
    plot_supply(record, label, written[3])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotab.plots")
    parser.add_argument("model", help="model.json from signoff sim ... model")
    parser.add_argument("sparam", help="run folder of the sparam bench, with sparam_hi.raw and sparam_lo.raw")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        written = make_plots(args.model, args.sparam, args.out)
    except (PlotError, SweepError, MeasureError, model.ModelError, OSError) as error:
        print(f"gotab.plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path} {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
