import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "m2": (10, 0), "via1": (19, 0), "m3": (30, 0), "via2": (29, 0),
    "m4": (50, 0), "via3": (49, 0), "m5": (67, 0), "via4": (66, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "mim": (36, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5", 6: "tm1"}


def pcell_main(kind, params, out):
    # runs under $PYTHON_EXE, which has the klayout module
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    cell = layout.create_cell(kind, "SG13_dev", params)
    cell.write(out)


def picture_main(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if sys.argv[1] == "--pcell":
        pcell_main(sys.argv[2], json.loads(sys.argv[3]), sys.argv[4])
    elif sys.argv[1] == "--picture":
        picture_main(sys.argv[2], sys.argv[3], int(sys.argv[4]), int(sys.argv[5]))
    sys.exit(0)

import gdstk  # noqa: E402

library = None
pcells = {}


def start(name):
    global library
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    pcells.clear()
    return library


def pcell(kind, **params):
    key = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in pcells:
        return pcells[key]
    out = BUILD / "pcells" / f"{key}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")

    # the kit's pcell library writes and deletes fixed file names in the temporary folder, so every call
    # gets a folder of its own, and the cell is renamed into place for builds that run side by side
    with tempfile.TemporaryDirectory(dir=out.parent) as scratch:
        part = Path(scratch) / "cell.gds"
        subprocess.run([python, __file__, "--pcell", kind, json.dumps(params), str(part)], check=True,
                       env={**os.environ, "TMPDIR": scratch})
        os.replace(part, out)
    source = gdstk.read_gds(str(out))
    cell = next(c for c in source.cells if c.name == kind)
    cell.name = key
    cell.remove(*cell.labels)
    library.add(cell)
    pcells[key] = cell
    return cell


def picture(gds, png, width=1000, height=470):
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, __file__, "--picture", str(gds), str(png), str(width), str(height)], check=True)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def box(cell, layer, x, y, half_x, half_y=None):
    rect(cell, layer, x - half_x, y - (half_y or half_x), x + half_x, y + (half_y or half_x))


def hwire(cell, level, x0, x1, y, width):
    rect(cell, METAL[level], min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, level, x, y0, y1, width):
    rect(cell, METAL[level], x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via(cell, lower, x, y):
    box(cell, f"via{lower}", x, y, 0.095)
    box(cell, METAL[lower], x, y, 0.2)
    box(cell, METAL[lower + 1], x, y, 0.2)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)


def topvia(cell, x, y):
    box(cell, "topvia1", x, y, 0.21)
    box(cell, "m5", x, y, 0.5)
    box(cell, "tm1", x, y, 0.82)


def label(cell, level, text, x, y):
    number = LAYER[METAL[level]][0]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))
    box(cell, METAL[level], x, y, 0.1)
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=number, datatype=2))
