import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

PIN_LAYERS = ("Metal5", "TopMetal1")
EDGE_TOLERANCE = 0.01  # um, two of Magic's 5 nm grid steps


class LefError(Exception):
    pass


@dataclass
class Pin:
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)  # (layer, x1, y1, x2, y2) in um


@dataclass
class Macro:
    name: str
    origin: tuple = (0.0, 0.0)
    size: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obstructions: set = field(default_factory=set)

    def box(self):
        # Magic writes the geometry in the cell's own coordinates, offset by ORIGIN
        left, bottom = -self.origin[0], -self.origin[1]
        return left, bottom, left + self.size[0], bottom + self.size[1]


# READER

def numbers(words, count, where):
    try:
        values = tuple(float(word) for word in words[:count])
    except ValueError:
        values = ()
    if len(values) != count:
        raise LefError(f"{where}: {count} numbers expected in '{' '.join(words)}'")
    return values


def read(text, name):
    # Only MACRO name ... END name is read. Blocks inside it open with PIN, PORT and OBS and close with END.
    lines = [line.split("#", 1)[0].split() for line in text.splitlines()]
    starts = [number for number, words in enumerate(lines) if words[:2] == ["MACRO", name]]
    if not starts:
        raise LefError(f"no MACRO {name}")
    macro, pin, layer, block = Macro(name), None, None, []
    for number, words in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not words:
            continue
        where = f"line {number}"
        keyword, rest = words[0].upper(), [word for word in words[1:] if word != ";"]
        if keyword == "END":
            if not block:
                if rest[:1] != [name]:
                    raise LefError(f"{where}: END {' '.join(rest)} closes MACRO {name}")
                return macro
            closed = block.pop()
            if closed == "PIN":
                pin = None
            layer = None
        elif keyword in ("PIN", "PORT", "OBS"):
            if keyword == "PIN":
                if not rest:
                    raise LefError(f"{where}: PIN with no name")
                pin = macro.pins.setdefault(rest[0], Pin())
            elif keyword == "PORT" and pin is None:
                raise LefError(f"{where}: PORT outside a PIN")
            block.append(keyword)
        elif keyword == "ORIGIN":
            macro.origin = numbers(rest, 2, where)
        elif keyword == "SIZE":
            if len(rest) != 3 or rest[1].upper() != "BY":
                raise LefError(f"{where}: SIZE w BY h expected")
            macro.size = numbers([rest[0], rest[2]], 2, where)
        elif keyword == "DIRECTION" and pin is not None:
            pin.direction = rest[0].upper() if rest else ""
        elif keyword == "USE" and pin is not None:
            pin.use = rest[0].upper() if rest else ""
        elif keyword == "LAYER":
            if not rest or not block:
                raise LefError(f"{where}: LAYER outside a PORT or OBS")
            layer = rest[0]
            if block[-1] == "OBS":
                macro.obstructions.add(layer)
        elif keyword == "RECT":
            if layer is None:
                raise LefError(f"{where}: RECT before any LAYER")
            rect = (layer, *numbers(rest, 4, where))
            if block[-1] == "PORT":
                pin.rects.append(rect)
    raise LefError(f"MACRO {name} has no END {name}")


# CHECKS

def on_edge(rect, box):
    _, x1, y1, x2, y2 = rect
    left, bottom, right, top = box
    return (abs(x1 - left) <= EDGE_TOLERANCE or abs(x2 - right) <= EDGE_TOLERANCE
            or abs(y1 - bottom) <= EDGE_TOLERANCE or abs(y2 - top) <= EDGE_TOLERANCE)


def problems(macro, ports):
    found = []
    if not all(value > 0 for value in macro.size):
        found.append(f"SIZE {macro.size[0]:g} BY {macro.size[1]:g}")
    if not macro.obstructions:
        found.append("no OBS")
    box = macro.box()
    for port in ports:
        pin = macro.pins.get(port)
        if pin is None:
            found.append(f"no PIN {port}")
            continue
        if not pin.direction or not pin.use:
            found.append(f"PIN {port} lacks DIRECTION or USE")
        edge = [rect for rect in pin.rects if rect[0] in PIN_LAYERS and on_edge(rect, box)]
        if not edge:
            found.append(f"PIN {port} has no {' or '.join(PIN_LAYERS)} rectangle on the cell's edge")
    found += [f"PIN {extra} is no port of the cell" for extra in sorted(set(macro.pins) - set(ports))]
    return found


def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise LefError(f"{netlist}: no .subckt {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="read a LEF back and find every port of the cell as a pin")
    parser.add_argument("lef", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        macro = read(args.lef.read_text(), args.cell)
        ports = subckt_ports(args.netlist, args.cell)
    except (OSError, LefError) as error:
        print(f"gotab.lef: {error}", file=sys.stderr)
        return 2
    found = problems(macro, ports)
    for line in found:
        print(f"gotab.lef: {args.lef}: {line}", file=sys.stderr)
    if not found:
        print(f"{args.lef}: {args.cell} {macro.size[0]:g} x {macro.size[1]:g} um, {len(ports)} pins")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
