import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

F0 = 2.44e9
LOAD_OHMS = 50.0
WINDOW_START = 20e-9
WINDOW_STOP = 40e-9
GRID_POINTS = 8192
FLATTOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
TIME_SLACK = 1e-12
AC_TOLERANCE = 1e6

RAMP_END = 2e-9
SETTLE_STOP = 120e-9
FINAL_START = 100e-9
SETTLE_BAND = 0.05
AVERAGE_PERIODS = 5
SAMPLES_PER_AVERAGE = 1000


class MeasureError(Exception):
    pass


# RAW FILE READER
# Every bench writes binary raw files, which spicelib reads. An ASCII file is refused rather than
# read, because spicelib 1.6 hangs on an ASCII plot that is followed directly by a text line.

class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data  # points by variables

    @property
    def scale_name(self):
        return self.names[0].lower()


def _spicelib_reason(error):
    text = " ".join(str(error).split())
    if "not enough data" in text.lower():
        return f"truncated ({text})"
    return f"unreadable raw file ({type(error).__name__}: {text})"


def _spicelib_plots(blob, path):
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = []
        for data in raw.plots:
            names = data.get_trace_names()
            if len(names) != data.nVariables:
                raise MeasureError(f"{path}: {len(names)} variables listed, {data.nVariables} announced")
            columns = [np.asarray(data.get_wave(index)) for index in range(len(names))]
            plots.append(Plot(data.get_plot_name(), names, np.column_stack(columns)))
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: {_spicelib_reason(error)}") from None
    if not plots:
        raise MeasureError(f"{path}: no complete plot in the file")

    # spicelib stops after the announced points and drops a trailing header that has no data,
    # so the bytes it read must add up to the whole file.
    position = 0
    for plot in plots:
        marker = blob.find(b"\nBinary:\n", position)
        if marker < 0:
            raise MeasureError(f"{path}: plot '{plot.name}' has no binary data")
        position = marker + len(b"\nBinary:\n") + plot.data.nbytes
    if position != len(blob):
        raise MeasureError(f"{path}: {len(blob) - position} bytes after the announced points")
    return plots


def read_raw(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    if b"\nValues:" in blob:
        raise MeasureError(f"{path}: ASCII raw file, the benches write binary")
    return _spicelib_plots(blob, path)


def find_plot(path, scale, number=0):
    plots = [plot for plot in read_raw(path) if plot.scale_name == scale]
    if number >= len(plots):
        raise MeasureError(f"{path}: {len(plots)} plots with a '{scale}' scale, plot {number} wanted")
    return plots[number]


def vector(plot, name, path):
    wanted = {name.lower()}
    node = re.fullmatch(r"v\((.+)\)", name.lower())
    if node:
        wanted.add(node.group(1))
    hits = [index for index, known in enumerate(plot.names) if known.lower() in wanted]
    if not hits:
        raise MeasureError(f"{path}: vector {name} missing")
    if len(hits) > 1:
        raise MeasureError(f"{path}: vector {name} appears more than once")

    values = plot.data[:, hits[0]]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: vector {name} holds NaN or infinity")
    return values


def time_axis(plot, path, stop=WINDOW_STOP):
    time = vector(plot, "time", path).real
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time axis is not increasing")
    if time[0] > 0:
        raise MeasureError(f"{path}: time axis starts at {time[0]:g} s, after 0")
    if stop is not None and time[-1] < stop - TIME_SLACK:
        raise MeasureError(f"{path}: time axis ends at {time[-1]:g} s, before {stop:g} s")
    return time


# SPECTRAL MEASUREMENT

def window_grid():
    return WINDOW_START + (WINDOW_STOP - WINDOW_START) * np.arange(GRID_POINTS) / GRID_POINTS


def flattop(count):
    phase = 2 * np.pi * np.arange(count) / count
    window = np.zeros(count)
    for order, coefficient in enumerate(FLATTOP):
        window += (-1) ** order * coefficient * np.cos(order * phase)
    return window


def harmonic_amplitude(time, values, order):
    samples = np.interp(window_grid(), time, values.real)
    window = flattop(GRID_POINTS)
    spectrum = np.abs(np.fft.rfft(samples * window))

    center = order * F0 * (WINDOW_STOP - WINDOW_START)
    bins = [index for index in range(math.floor(center) - 1, math.ceil(center) + 2)
            if abs(index - center) <= 1]
    return 2 * spectrum[bins].max() / window.sum()


def fundamental_amplitude(time, values):
    return harmonic_amplitude(time, values, 1)


def harmonic_dbc(time, values, order):
    fundamental = fundamental_amplitude(time, values)
    harmonic = harmonic_amplitude(time, values, order)
    if not fundamental > 0 or not harmonic > 0:
        raise MeasureError(f"harmonic {order} or the fundamental has no amplitude, no dBc value")
    return 20 * math.log10(harmonic / fundamental)


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts:g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def output_power(amplitude):
    return amplitude ** 2 / (2 * LOAD_OHMS)


def available_power(amplitude):
    return amplitude ** 2 / (8 * LOAD_OHMS)


def ac_gain_db(path, output_name):
    plot = find_plot(path, "frequency")
    frequency = vector(plot, "frequency", path).real
    nearest = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[nearest] - F0) > AC_TOLERANCE:
        raise MeasureError(f"{path}: no AC point within 1 MHz of {F0:g} Hz")

    output = vector(plot, output_name, path)[nearest]
    source = vector(plot, "v(src)", path)[nearest]
    if source == 0:
        raise MeasureError(f"{path}: v(src) is zero at {F0:g} Hz")
    ratio = abs(2 * output / source)
    if ratio == 0:
        raise MeasureError(f"{path}: {output_name} is zero at {F0:g} Hz")
    return 20 * math.log10(ratio)


# SUPPLY AND BOOST PATH

def dc_power(time, supply, current):
    grid = window_grid()
    delivered = np.interp(grid, time, supply.real) * -np.interp(grid, time, current.real)
    return float(delivered.mean())


def settle_ns(time, node, name):
    span = AVERAGE_PERIODS / F0
    step = span / SAMPLES_PER_AVERAGE
    grid = np.arange(int(SETTLE_STOP / step + 1e-9) + 1) * step
    samples = np.interp(grid, time, node.real)

    start = float(np.interp(0.0, time, node.real))
    final = float(samples[grid >= FINAL_START].mean())
    jump = final - start
    if not abs(jump) > 0:
        raise MeasureError(f"{name} does not move, no step to settle")

    # Each sample stands for the step ending at its time, so the first full window ends one span after t = 0.
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    valid = np.arange(SAMPLES_PER_AVERAGE, grid.size)
    moving = (sums[valid + 1] - sums[valid + 1 - SAMPLES_PER_AVERAGE]) / SAMPLES_PER_AVERAGE

    outside = np.abs(moving - final) > SETTLE_BAND * abs(jump)

    # Still outside at the end reads as the whole run after the ramp, a lower bound that misses any
    # limit under it, so that one slow corner does not void the bench's other figures.
    if outside[-1]:
        print(f"boost_settle_ns: {name} is still outside the 5% band at {SETTLE_STOP * 1e9:g} ns", file=sys.stderr)
        return (grid[-1] - RAMP_END) * 1e9

    # Inside from the first valid time on, so that time is the earliest settle the data can show.
    last = valid[np.flatnonzero(outside)[-1]] if outside.any() else valid[0]
    return max(grid[last] - RAMP_END, 0.0) * 1e9


def boost_settle_ns(time, gates):
    """Settling of each mirror gate that carries the boost, and the latest of them."""
    if not gates:
        raise MeasureError("no mirror gate named, nothing to settle")
    each = {name: settle_ns(time, node, name) for name, node in gates.items()}
    return each, max(each.values())


# MODES

def rf_figures(folder, gates):
    folder = Path(folder)
    tran_path = folder / "rf_tran.raw"
    plot = find_plot(tran_path, "time")
    time = time_axis(plot, tran_path, stop=SETTLE_STOP)

    output = vector(plot, "v(rfout)", tran_path)
    pout = output_power(fundamental_amplitude(time, output))
    pavs = available_power(fundamental_amplitude(time, vector(plot, "v(src)", tran_path)))
    pdc = dc_power(time, vector(plot, "v(vdd)", tran_path), vector(plot, "i(vsup)", tran_path))
    if not pdc > 0:
        raise MeasureError(f"{tran_path}: supply delivers {pdc:g} W, no PAE")
    each, settle = boost_settle_ns(time, {f"v({gate})": vector(plot, f"v({gate})", tran_path) for gate in gates})
    ac_gain = ac_gain_db(folder / "rf_ac.raw", "v(rfout)")

    pout_dbm = dbm(pout)
    pavs_dbm = dbm(pavs)
    gain = pout_dbm - pavs_dbm
    return {
        "pout_dbm": pout_dbm,
        "pavs_dbm": pavs_dbm,
        "gain_db": gain,
        "ac_gain_db": ac_gain,
        "compression_db": ac_gain - gain,
        "pdc_mw": pdc * 1e3,
        "pae_pct": 100 * (pout - pavs) / pdc,
        "boost_settle_ns": settle,
        **{f"settle_{gate}_ns": each[f"v({gate})"] for gate in gates},
        "h2_dbc": harmonic_dbc(time, output, 2),
        "h3_dbc": harmonic_dbc(time, output, 3),
    }


def boost_cut_figures(folder):
    folder = Path(folder)
    tran_path = folder / "cut_tran.raw"
    ac_path = folder / "cut_ac.raw"
    plot = find_plot(tran_path, "time")
    time = time_axis(plot, tran_path)
    pavs_dbm = dbm(available_power(fundamental_amplitude(time, vector(plot, "v(src)", tran_path))))

    figures = {}
    for copy in ("on", "cut"):
        output_name = f"v(rfout_{copy})"
        pout_dbm = dbm(output_power(fundamental_amplitude(time, vector(plot, output_name, tran_path))))
        figures[f"compression_{copy}_db"] = ac_gain_db(ac_path, output_name) - (pout_dbm - pavs_dbm)
        figures[f"pout_{copy}_dbm"] = pout_dbm

    return {
        "compression_on_db": figures["compression_on_db"],
        "compression_cut_db": figures["compression_cut_db"],
        "benefit_db": figures["compression_cut_db"] - figures["compression_on_db"],
        "pout_on_dbm": figures["pout_on_dbm"],
        "pout_cut_dbm": figures["pout_cut_dbm"],
    }


def worst(values, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"unknown sense '{sense}', use min or max")
    if not values:
        raise ValueError("no corner values")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"corner {name} has no finite value ({value})")

    pick = min if sense == "min" else max
    name, value = pick(values.items(), key=lambda item: item[1])
    return name, float(value)


def parse_corners(pairs):
    values = {}
    for pair in pairs:
        name, equals, text = pair.partition("=")
        if not equals or not name or any(character.isspace() for character in name):
            raise MeasureError(f"corner '{pair}' is not NAME=VALUE")
        if name in values:
            raise MeasureError(f"corner {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"corner {name} value '{text}' is not a number") from None
    return values


# COMMAND LINE

def format_number(value):
    return f"{value:.6g}"


def figure_lines(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return [f"{name} = {format_number(value)}" for name, value in figures.items()]


def run(args):
    if args.mode == "rf":
        return figure_lines(rf_figures(args.folder, args.gates))
    if args.mode == "boost_cut":
        return figure_lines(boost_cut_figures(args.folder))
    try:
        name, value = worst(parse_corners(args.corners), args.sense)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    return [f"{args.figure} worst {name} {format_number(value)}"]


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m gotab.power")
    modes = parser.add_subparsers(dest="mode", required=True)

    rf = modes.add_parser("rf", help="output, gain, PAE and boost settling of one run")
    rf.add_argument("folder", help="run folder with rf_tran.raw and rf_ac.raw")
    rf.add_argument("--gates", nargs="+", required=True, metavar="NODE",
                    help="the boost mirror's gate nodes in rf_tran.raw that carry the boost in this range")

    cut = modes.add_parser("boost_cut", help="compression with the boost path on and cut")
    cut.add_argument("folder", help="run folder with cut_tran.raw and cut_ac.raw")

    pick = modes.add_parser("worst", help="worst corner of one figure")
    pick.add_argument("figure")
    pick.add_argument("--sense", required=True, choices=("min", "max"))
    pick.add_argument("corners", nargs="+", metavar="CORNER=VALUE")
    return parser


def print_lines(program, make_lines):
    try:
        lines = make_lines()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def main(argv=None):
    args = build_parser().parse_args(argv)
    return print_lines("gotab.power", lambda: run(args))


if __name__ == "__main__":
    sys.exit(main())
