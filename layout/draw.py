import itertools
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


def mos(cell, kind, w, length, ng, x, y):
    cell.add(gdstk.Reference(pcell(kind, w=f"{w}u", l=f"{length}u", ng=ng), (x, y)))

    # a finger under 0.3 um still has 0.3 um contact pads, and its gate keeps 0.07 um from them
    finger = max(w / ng, 0.3)
    offset = 0.37 if w / ng < 0.3 else 0.34
    pitch = 2 * offset - 0.3 + length
    width = 0.3 + pitch * ng
    strips = [x + 0.15 + pitch * i for i in range(ng + 1)]
    gates = [x + offset + length / 2 + pitch * i for i in range(ng)]
    top = y + finger

    # gate bar above the channel
    for gate in gates:
        rect(cell, "poly", gate - length / 2, top, gate + length / 2, top + 0.3)
    bar0, bar1 = gates[0] - 0.15, gates[-1] + 0.15
    rect(cell, "poly", bar0, top + 0.25, bar1, top + 0.55)
    count = int((bar1 - bar0 - 0.3) / 0.4) + 1
    start = (bar0 + bar1) / 2 - 0.2 * (count - 1)
    for i in range(count):
        box(cell, "cont", start + 0.4 * i, top + 0.4, 0.08)
    rect(cell, "m1", bar0, top + 0.3, x + width + 0.85, top + 0.5)
    gate_at = (x + width + 0.65, top + 0.4)
    via(cell, 1, *gate_at)

    # source bus below, drain strap across the middle
    for strip in strips[0::2]:
        rect(cell, "m1", strip - 0.08, y - 0.5, strip + 0.08, y + 0.05)
    rect(cell, "m1", x - 0.85, y - 0.85, strips[-1 if ng % 2 == 0 else -2] + 0.08, y - 0.45)
    source_at = (x - 0.65, y - 0.65)
    via(cell, 1, *source_at)
    middle = y + finger / 2
    drains = strips[1::2]
    for strip in drains:
        via(cell, 1, strip, middle)
    rect(cell, "m2", drains[0] - 0.2, middle - 0.2, drains[-1] + 0.2, middle + 0.2)
    drain_at = (drains[(len(drains) - 1) // 2], middle)
    return {"d": drain_at, "g": gate_at, "s": source_at}, x + width, top + 0.6


def riser(cell, start, y):
    x, y0 = start
    vwire(cell, 2, x, y0, y, 0.3)
    via(cell, 2, x, y)


def row(cell, devices, x0, y0, tracks, tie_gap=3.6):
    # every terminal rises on metal2 to its own track on metal3
    taps = {}
    x = x0
    top = y0
    nmos_end = x0
    for (kind, bulk), group in itertools.groupby(devices, key=lambda device: (device[1], device[8])):
        well = x
        if kind == "pmos":
            x += 1.0
        group_top = y0
        for name, kind, w, length, ng, drain, gate, source, bulk in group:
            pins, end, height = mos(cell, kind, w, length, ng, x, y0)
            group_top = max(group_top, height)
            for terminal, net in zip("dgs", (drain, gate, source)):
                taps.setdefault(net, []).append(pins[terminal])
            if kind == "nmos":
                nmos_end = end
            x = end + 2.4
        top = max(top, group_top)

        # well tie right of each pmos group, wells of other nets 2 um apart
        if kind == "pmos":
            tap_x = x - 1.4
            cell.add(gdstk.Reference(pcell("ntap1", w="1u", l="3u"), (tap_x, y0)))
            via(cell, 1, tap_x + 0.5, y0 + 1.5)
            taps.setdefault(bulk, []).append((tap_x + 0.5, y0 + 1.5))
            rect(cell, "nwell", well, y0 - 0.8, tap_x + 1.5, max(group_top + 0.4, y0 + 3.3))
            x = tap_x + tie_gap

    # substrate tie under the nmos devices
    length = round(nmos_end - x0 + 3.0, 1)
    cell.add(gdstk.Reference(pcell("ptap1", w=f"{length}u", l="1u"), (x0 - 2.0, y0 - 3.0)))
    via(cell, 1, x0 - 1.5, y0 - 2.5)
    taps.setdefault("vss", []).append((x0 - 1.5, y0 - 2.5))

    for net, points in taps.items():
        if net in tracks:
            for point in points:
                riser(cell, point, tracks[net])
    return taps, x, top


def finish(top, name, width, height):
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / f"{name}.gds"
    library.write_gds(str(gds))
    (low_x, low_y), (high_x, high_y) = top.bounding_box()
    print(f"{name} {high_x - low_x:.1f} um x {high_y - low_y:.1f} um")
    picture(gds, ROOT / "doc" / f"{name}_layout.png", width, height)


def dummy_tab(cell, side, x, y, edge):
    # a dummy unit's top plate tied to the ring through a tab on its outer edge
    middle_x, middle_y = x + side / 2, y + side / 2
    if edge == "top":
        rect(cell, "m5", middle_x - 1.5, y + side, middle_x + 1.5, y + side + 2.8)
        topvia(cell, middle_x, y + side + 1.8)
        rect(cell, "tm1", middle_x - 0.82, y + side - 0.5, middle_x + 0.82, y + side + 2.62)
    elif edge == "bottom":
        rect(cell, "m5", middle_x - 1.5, y - 2.8, middle_x + 1.5, y)
        topvia(cell, middle_x, y - 1.8)
        rect(cell, "tm1", middle_x - 0.82, y - 2.62, middle_x + 0.82, y + 0.5)
    elif edge == "left":
        rect(cell, "m5", x - 2.8, middle_y - 1.5, x, middle_y + 1.5)
        topvia(cell, x - 1.8, middle_y)
        rect(cell, "tm1", x - 2.62, middle_y - 0.82, x + 0.5, middle_y + 0.82)
    else:
        rect(cell, "m5", x + side, middle_y - 1.5, x + side + 2.8, middle_y + 1.5)
        topvia(cell, x + side + 1.8, middle_y)
        rect(cell, "tm1", x + side - 0.5, middle_y - 0.82, x + side + 2.62, middle_y + 0.82)
