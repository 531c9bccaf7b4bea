"""Writes kit PCells (library SG13_dev) into one GDS, for a layout script to read.

Usage: $PYTHON_EXE layout/parts.py OUT.gds NAME=DEVICE:KEY=VALUE,KEY=VALUE ...
Each NAME becomes the device's cell name in OUT.gds, for example npn5=npn13G2:Nx=5 or
ballast=rsil:w=2u,l=3u. Values that read as whole numbers are passed as numbers, all others as strings.
"""
import os
import shutil
import sys
import tempfile


def kit_library():
    # The kit's library writes each preprocessed PCell module to TEMP/NAME_pre.py and deletes it
    # after import, so two layout builds at once remove each other's files. Each run gets its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="parts-")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise SystemExit(f"parts.py: no kit PCells under {python}")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def parse(argument):
    name, equals, rest = argument.partition("=")
    device, colon, text = rest.partition(":")
    if not equals or not name or not device:
        raise SystemExit(f"parts.py: '{argument}' is not NAME=DEVICE:KEY=VALUE,...")
    params = {}
    for pair in filter(None, text.split(",")):
        key, equals, value = pair.partition("=")
        if not equals:
            raise SystemExit(f"parts.py: '{pair}' in '{argument}' is not KEY=VALUE")
        params[key] = int(value) if value.isdigit() else value
    return name, device, params


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    import klayout.db as db

    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    # The top cell takes the file's name, so two scripts' parts never share a .mag in build/.
    top = layout.create_cell(os.path.splitext(os.path.basename(argv[0]))[0])
    for argument in argv[1:]:
        name, device, params = parse(argument)
        variant = layout.create_cell(device, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"parts.py: SG13_dev has no PCell {device}")
        # A static copy, so the cell name is ours and Magic sees plain geometry.
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        box = cell.dbbox()
        print(f"{name}: {device} {params} box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    layout.write(argv[0])
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)


if __name__ == "__main__":
    main(sys.argv[1:])
