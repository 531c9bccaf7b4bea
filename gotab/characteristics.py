import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
TYPICAL = "tt"

# MODEL FIGURES
# Printed by the model bench at every corner; not rows, so they come from each corner's model.json.
MODEL_FIGURES = (
    ("p1db_hi_dbm", "Output P1dB against the small-signal gain, high range", "dBm"),
    ("p1db_peak_hi_dbm", "Output 1 dB below the peak gain, high range", "dBm"),
    ("p1db_lo_dbm", "Output P1dB against the small-signal gain, low range", "dBm"),
    ("p1db_peak_lo_dbm", "Output 1 dB below the peak gain, low range", "dBm"),
    ("gain_error_hi_db", "Gain at the fixed drive over the small-signal gain, high range", "dB"),
    ("gain_error_lo_db", "Gain at the fixed drive over the small-signal gain, low range", "dB"),
    ("range_step_db", "Small-signal gain, high range over low range", "dB"),
    ("ampm_hi_deg", "AM-PM at the fixed drive, high range", "deg"),
    ("ampm_lo_deg", "AM-PM at the fixed drive, low range", "deg"),
    ("boost_gain_hi_db", "Gain the boost adds at the fixed drive, high range", "dB"),
    ("boost_gain_lo_db", "Gain the boost adds at the fixed drive, low range", "dB"),
    ("boost_p1db_hi_db", "Output P1dB the boost adds, high range", "dB"),
    ("boost_p1db_lo_db", "Output P1dB the boost adds, low range", "dB"),
    ("noise_floor_estimate_hi_dbm_hz", "Output noise floor, high range (estimate from .noise)", "dBm/Hz"),
    ("noise_floor_estimate_lo_dbm_hz", "Output noise floor, low range (estimate from .noise)", "dBm/Hz"),
)


class TableError(Exception):
    pass


def spread(values):
    # Least and greatest with their corners, and the typical value where the row runs at tt
    if not values:
        raise TableError("no corner values")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise TableError(f"{corner} value {value} is not finite")
    least = min(values.items(), key=lambda item: item[1])
    greatest = max(values.items(), key=lambda item: item[1])
    return least, values.get(TYPICAL), greatest


# INPUTS

def row_texts(configs):
    texts = {}
    drawn = set()
    for path in configs:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            texts[row["name"]] = row
        drawn |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    return texts, drawn


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path}: not a values.csv with row, where, value, unit and netlist")

    rows = {}
    for record in records:
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: row {record['row']} at {record['where']} reads '{record['value']}'") from None
        entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": set(), "values": {}})
        entry["values"][record["where"]] = value
        entry["netlist"].add(record["netlist"])
    return rows


def read_model(folder):
    values = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        try:
            figures = json.loads(path.read_text())["figures"]
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"{path}: no model figures ({error})") from None
        for name, _, _ in MODEL_FIGURES:
            if name not in figures:
                raise TableError(f"{path}: figure {name} missing")
            values.setdefault(name, {})[corner] = float(figures[name])
    return values


# TABLE

def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def table_rows(rows, texts, model_values, drawn):
    lines = []
    for name, entry in rows.items():
        if name not in texts:
            raise TableError(f"row {name} has no [[spec]] entry")
        bench = texts[name]["figure"].split(".")[0]
        if entry["netlist"] != {"schematic"}:
            raise TableError(f"row {name} ran on {sorted(entry['netlist'])}, expected the configured netlists")

        # signoff labels a row schematic while any cell is, so the drawn cells' layout keys in the
        # configuration decide whether it ran on the extracted core.
        source = "extracted core" if drawn else "schematic"
        if bench == "model":
            source = f"fitted to the {source}"
        (low_corner, low), typical, (high_corner, high) = spread(entry["values"])
        lines.append((texts[name].get("about", name), entry["unit"], f"{number(low)} ({low_corner})",
                      "" if typical is None else number(typical), f"{number(high)} ({high_corner})",
                      f"{bench}, {source}"))
    for name, about, unit in MODEL_FIGURES:
        (low_corner, low), typical, (high_corner, high) = spread(model_values[name])
        if typical is None:
            raise TableError(f"model figure {name} has no {TYPICAL} value")
        lines.append((about, unit, f"{number(low)} ({low_corner})", number(typical),
                      f"{number(high)} ({high_corner})",
                      "model, fitted to the extracted core" if drawn else "model, fitted to the schematic"))
    return lines


def render(lines, source):
    out = [
        f".. Generated by make characteristics (gotab/characteristics.py) from {source}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 8 14 10 14 14",
        "",
        "   * - Parameter",
        "     - Unit",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Run, netlist",
    ]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotab.characteristics")
    parser.add_argument("run", help="signoff run folder, build/signoff/gotab")
    parser.add_argument("output", help="reStructuredText table to write")
    parser.add_argument("--config", action="append", help="configuration with the rows and drawn cells")
    args = parser.parse_args(argv)
    configs = args.config or ["signoff/gotab.limits.toml", "signoff/gotab.toml"]
    run = Path(args.run)
    try:
        texts, drawn = row_texts(configs)
        lines = table_rows(read_values(run / "spec" / "values.csv"), texts, read_model(run / "spec" / "model"),
                           drawn)
        where = f"{run}, the signoff run of signoff/gotab.toml"
        if drawn:
            where += f" ({' and '.join(sorted(drawn))} extracted, the other cells schematic)"
        Path(args.output).write_text(render(lines, where))
    except TableError as error:
        print(f"gotab.characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
