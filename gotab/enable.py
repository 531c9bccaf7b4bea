import argparse
import sys
from pathlib import Path

import numpy as np

from gotab.power import MeasureError, figure_lines, find_plot, print_lines, time_axis, vector

RAW_NAME = "enable.raw"
SETTLE_BAND = 0.02  # of the final supply current
FINAL_SPAN = 1e-6  # final value is the mean over the last microsecond of each state
FINAL_POINTS = 2000
OFF_LIMIT = 1e-6  # A, block current back in power-down
SWING_MIN = 0.5  # V on each pin's drive

# A state ends this long before the next edge's half-swing crossing, so the start of the next
# edge's own response is not judged as part of it.
EDGE_GUARD = 5e-9


# PIN EDGES

def pin_edges(time, drive, name, path):
    low, high = float(drive.min()), float(drive.max())
    if not high - low >= SWING_MIN:
        raise MeasureError(f"{path}: {name} swings {high - low:.3g} V, the pin never switches")
    middle = (low + high) / 2
    above = drive > middle
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 2 or above[changes[0]] or not above[changes[1]]:
        raise MeasureError(f"{path}: {name} has {changes.size} edges, one rise and one fall expected")

    def crossing(index):
        before, after = drive[index] - middle, drive[index + 1] - middle
        return time[index] + (time[index + 1] - time[index]) * before / (before - after)

    return crossing(changes[0]), crossing(changes[1])


# SETTLING

def entry_time(time, excess, edge, end):
    # Time after the edge from which excess stays at or under zero up to the end of the state.
    inside = (time >= edge) & (time <= end)
    indices = np.flatnonzero(inside)
    if indices.size < 2:
        raise MeasureError(f"state from {edge:g} to {end:g} s holds {indices.size} points")
    outside = excess[indices] > 0

    # Still outside at the end reads as the whole state, a lower bound that fails any limit under
    # it, so that one slow state does not void the bench's other figures.
    if outside[-1]:
        print(f"gotab.enable: still outside at {end:g} s, state from {edge:g} s", file=sys.stderr)
        return end - edge
    if not outside.any():
        return 0.0

    last = indices[np.flatnonzero(outside)[-1]]
    step = time[last + 1] - time[last]
    crossing = time[last] + step * excess[last] / (excess[last] - excess[last + 1])
    return max(crossing - edge, 0.0)


def final_mean(time, values, end):
    grid = np.linspace(end - FINAL_SPAN, end, FINAL_POINTS)
    return float(np.interp(grid, time, values).mean())


def enable_time(time, supply, edge, end):
    final = final_mean(time, supply, end)
    if not final > 0:
        raise MeasureError(f"final supply current {final:g} A after the edge at {edge:g} s is not positive")
    return entry_time(time, np.abs(supply - final) - SETTLE_BAND * final, edge, end), final


def disable_time(time, block, edge, end):
    return entry_time(time, block - OFF_LIMIT, edge, end)


# ONE RUN

def enable_figures(folder):
    path = Path(folder) / RAW_NAME
    plot = find_plot(path, "time")
    time = time_axis(plot, path, stop=None)
    supply = -vector(plot, "i(vsup)", path).real
    block = supply - vector(plot, "i(iref_current)", path).real

    hi_on, hi_off = pin_edges(time, vector(plot, "v(hi_drive)", path).real, "v(hi_drive)", path)
    lo_on, lo_off = pin_edges(time, vector(plot, "v(hi_b_drive)", path).real, "v(hi_b_drive)", path)
    end = float(time[-1])
    if not hi_off <= lo_on:
        raise MeasureError(f"{path}: hi_b rises at {lo_on:g} s, before hi falls at {hi_off:g} s")
    states = ((hi_on, hi_off - EDGE_GUARD), (hi_off, lo_on - EDGE_GUARD), (lo_on, lo_off - EDGE_GUARD), (lo_off, end))
    for start, stop in states:
        if stop - start < 2 * FINAL_SPAN:
            raise MeasureError(f"{path}: state from {start:g} to {stop:g} s is shorter than {2 * FINAL_SPAN:g} s")

    enable_hi, final_hi = enable_time(time, supply, *states[0])
    disable_hi = disable_time(time, block, *states[1])
    enable_lo, final_lo = enable_time(time, supply, *states[2])
    disable_lo = disable_time(time, block, *states[3])
    return {
        "enable_hi_ns": enable_hi * 1e9,
        "enable_lo_ns": enable_lo * 1e9,
        "disable_hi_ns": disable_hi * 1e9,
        "disable_lo_ns": disable_lo * 1e9,
        "disable_ns": max(disable_hi, disable_lo) * 1e9,
        "final_hi_ma": final_hi * 1e3,
        "final_lo_ma": final_lo * 1e3,
        "off_end_ua": final_mean(time, block, end) * 1e6,
    }


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotab.enable")
    parser.add_argument("folder", help=f"run folder with {RAW_NAME}")
    args = parser.parse_args(argv)
    return print_lines("gotab.enable", lambda: figure_lines(enable_figures(args.folder)))


if __name__ == "__main__":
    sys.exit(main())
