"""Folds the parallel MOS fingers of an extracted cell into one multi-finger device each.

Usage: python3 -m gotab.fold EXTRACTED.spice FOLDED.spice
Magic extracts every gate stripe as its own device, so an array of 5 um fingers becomes hundreds
of PSP instances that ngspice evaluates one by one. Fingers with the same gate, bulk, length,
model and source and drain nets (in either order) become one device with their widths, finger
counts and junction areas and perimeters summed. A device with every terminal on one net (a
shorted dummy) carries no current and is dropped, since an npn13G2 with no current leaves its
self-heating node singular. Every other line passes unchanged.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class FoldError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise FoldError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line, where):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5].lower() not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        key, equals, text = token.partition("=")
        if not equals or not key:
            raise FoldError(f"{where}: '{token}' is not KEY=VALUE")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise FoldError(f"{where}: {name} has no {key}")
    return {"name": name, "nets": (drain, gate, source, bulk), "model": model, "params": params, "where": where}


def shorted(line):
    tokens = line.split()
    params = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    nets = tokens[1:params - 1]
    return len(nets) > 1 and len(set(nets)) == 1


def fold_key(device):
    drain, gate, source, bulk = device["nets"]
    length = round(value(device["params"]["l"], device["where"]) * 1e12)
    extra = tuple(sorted((key, text) for key, text in device["params"].items()
                         if key not in SUMMED + ("l", "ng")))
    return (device["model"].lower(), gate, bulk, frozenset((drain, source)), length, extra)


def folded_line(group):
    first = group[0]
    drain, gate, source, bulk = first["nets"]
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for device in group:
        params = device["params"]
        swapped = device["nets"][0] != drain
        for key in SUMMED:
            # A finger extracted with source and drain the other way round brings its areas across.
            taken = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            if taken in params:
                totals[key] += value(params[taken], device["where"])
        fingers += int(value(params.get("ng", "1"), device["where"]))
    words = [first["name"], drain, gate, source, bulk, first["model"]]
    words += [f"{key}={totals[key]:.6g}" for key in SUMMED if key == "w" or key in first["params"]]
    words += [f"l={first['params']['l']}", f"ng={fingers}"]
    words += [f"{key}={text}" for key, text in first["params"].items() if key not in SUMMED + ("l", "ng")]
    return " ".join(words)


def fold(text, source="netlist"):
    # Continuation lines are joined first, so every device is one line.
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    out = []
    groups = {}
    inside = False
    for number, line in lines:
        where = f"{source}:{number}"
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise FoldError(f"{where}: .ends without .subckt")
            # The folded devices go just before their .ends.
            out.extend(folded_line(group) for group in groups.values())
            groups = {}
            inside = False
        if inside and lowered[:1] == "x" and shorted(line):
            continue
        device = parse_mos(line, where) if inside and lowered[:1] == "x" else None
        if device is None:
            out.append(line)
        else:
            groups.setdefault(fold_key(device), []).append(device)
    if inside:
        raise FoldError(f"{source}: the last .subckt has no .ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m gotab.fold EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"gotab.fold: {source}: cannot read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        folded = fold(text, str(source))
    except FoldError as error:
        print(f"gotab.fold: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(folded)
    return 0


if __name__ == "__main__":
    sys.exit(main())
