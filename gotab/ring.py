import sys
from pathlib import Path

import numpy as np

from gotab.power import F0, MeasureError, find_plot, time_axis, vector

PERIOD = 1 / F0
GRID_PER_PERIOD = 512
VECTORS = ("v(rfout)", "v(pwr_in)")
RANGES = ("hi", "lo")
DRIVES = ("idle", "driven")

# WINDOWS
# Times are from the kick's rising half-height crossing. The early window opens one carrier
# period after the pulse has ended, so neither term of the difference holds the forced pulse.
EARLY_START = 0.7e-9
EARLY_STOP = 2.7e-9
LATE_SPAN = 2e-9
BACKGROUND_PERIODS = 5
BACKGROUND_GAP = 0.2e-9  # background window ends this long before the kick

# REGISTRATION
EARLY_FLOOR = 1e-3  # V rms on every vector

# A residual already there before the kick, such as the carrier still settling, can shrink by
# itself, so the kick must at least double it to count.
BACKGROUND_FACTOR = 2

# SWITCH CHECKS
DRIVE_FACTOR = 100  # driven carrier over idle, v(rfout) rms before the kick


def kick_edges(time, kick, path):
    peak = kick.max()
    if not peak > 0:
        raise MeasureError(f"{path}: v(kick) never rises, no kick")
    above = kick > peak / 2
    rise = int(np.argmax(above))
    if rise == 0:
        raise MeasureError(f"{path}: v(kick) is high from the start")
    fall = rise + int(np.argmax(~above[rise:]))
    if fall == rise:
        raise MeasureError(f"{path}: v(kick) does not fall before the end")

    def crossing(index):
        before, after = kick[index - 1] - peak / 2, kick[index] - peak / 2
        return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)

    return crossing(rise), crossing(fall)


# PERIODIC RESIDUAL
# The waveform minus itself one carrier period earlier cancels DC, the carrier and every
# harmonic, and keeps any tone that is not a harmonic. The grid holds a whole number of
# steps a period, so the shift is exact.

def residual(time, values, start, stop):
    step = PERIOD / GRID_PER_PERIOD
    count = int(round((stop - start) / step))
    grid = start - PERIOD + step * np.arange(count + GRID_PER_PERIOD + 1)
    if grid[0] < time[0] or grid[-1] > time[-1] + step:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    samples = np.interp(grid, time, values)
    return samples[GRID_PER_PERIOD:] - samples[:-GRID_PER_PERIOD]


def residual_rms(time, values, start, stop):
    return float(np.sqrt(np.mean(residual(time, values, start, stop) ** 2)))


def carrier_rms(time, values, start, stop):
    grid = np.linspace(start, stop, 64 * BACKGROUND_PERIODS, endpoint=False)
    samples = np.interp(grid, time, values)
    return float(np.std(samples))


# ONE RUN

def run_figures(path):
    plot = find_plot(path, "time")
    time = time_axis(plot, path, stop=None)
    kick_start, kick_end = kick_edges(time, vector(plot, "v(kick)", path).real, path)

    if kick_end + PERIOD > kick_start + EARLY_START:
        raise MeasureError(f"{path}: kick lasts {kick_end - kick_start:g} s, into the early window")
    early = (kick_start + EARLY_START, kick_start + EARLY_STOP)
    late = (time[-1] - LATE_SPAN, time[-1])
    if late[0] < early[1]:
        raise MeasureError(f"{path}: run ends at {time[-1]:g} s, too soon after the kick")
    background_stop = kick_start - BACKGROUND_GAP
    background = (background_stop - BACKGROUND_PERIODS * PERIOD, background_stop)

    ratios = []
    early_levels = []
    for name in VECTORS:
        values = vector(plot, name, path).real
        early_rms = residual_rms(time, values, *early)
        late_rms = residual_rms(time, values, *late)
        background_rms = residual_rms(time, values, *background)
        if not early_rms >= EARLY_FLOOR:
            raise MeasureError(f"{path}: kick response on {name} is {early_rms:.3g} V rms, "
                               f"under the {EARLY_FLOOR:g} V floor")
        if not early_rms >= BACKGROUND_FACTOR * background_rms:
            raise MeasureError(f"{path}: kick response on {name} is {early_rms:.3g} V rms, "
                               f"under {BACKGROUND_FACTOR} times the {background_rms:.3g} V rms residual before it")
        ratios.append(late_rms / early_rms)
        early_levels.append(early_rms)

    supply = -vector(plot, "i(vsup)", path).real
    inside = (time >= background[0]) & (time <= background[1])
    return {
        "ratio": max(ratios),
        "early_mv": 1e3 * min(early_levels),
        "supply_ma": 1e3 * float(np.mean(supply[inside])),
        "carrier_v": carrier_rms(time, vector(plot, "v(rfout)", path).real, *background),
    }


# ALL RUNS

def ring_figures(folder):
    folder = Path(folder)
    runs = {(band, drive): run_figures(folder / f"kick_{band}_{drive}.raw")
            for band in RANGES for drive in DRIVES}

    for band in RANGES:
        idle, driven = runs[band, "idle"], runs[band, "driven"]
        if not driven["carrier_v"] > DRIVE_FACTOR * idle["carrier_v"]:
            raise MeasureError(f"{band} range: driven carrier {driven['carrier_v']:.3g} V rms is not "
                               f"{DRIVE_FACTOR} times the idle {idle['carrier_v']:.3g} V, drive not switched")
    if not runs["hi", "idle"]["supply_ma"] > runs["lo", "idle"]["supply_ma"]:
        raise MeasureError(f"idle supply {runs['hi', 'idle']['supply_ma']:.3g} mA in the high range is not "
                           f"above {runs['lo', 'idle']['supply_ma']:.3g} mA in the low range, range not switched")

    figures = {}
    for (band, drive), run in runs.items():
        figures[f"ring_{band}_{drive}"] = run["ratio"]
        figures[f"early_{band}_{drive}_mv"] = run["early_mv"]
        figures[f"supply_{band}_{drive}_ma"] = run["supply_ma"]
        figures[f"carrier_{band}_{drive}_v"] = run["carrier_v"]
    for band in RANGES:
        figures[f"ring_{band}"] = max(runs[band, drive]["ratio"] for drive in DRIVES)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m gotab.ring FOLDER", file=sys.stderr)
        return 2
    try:
        figures = ring_figures(argv[0])
    except MeasureError as error:
        print(f"gotab.ring: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
