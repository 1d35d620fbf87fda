import math

import gdstk

from draw import ROOT, dummy_tab, finish, hwire, label, pcell, rect, row, stack, start, topvia, via, vwire

library = start("cmfb")

# the left side's switches: name, kind, w (um), l (um), ng, drain, gate, source, bulk; the right side is its
# mirror image, with out, pm, ra and rb standing for outp, prp, rap, rbp on the left and outn, prn, ran, rbn
# on the right
SIDE = [
    ("xs2apn", "nmos", 1, 1, 1, "ra", "ph2", "vcm", "vss"),
    ("xs1apn", "nmos", 1, 1, 1, "ra", "ph1", "out", "vss"),
    ("xprapn", "nmos", 1, 1, 1, "ra", "preset", "vcm", "vss"),
    ("xs2bp", "nmos", 0.5, 0.13, 1, "rb", "ph2", "vbref", "vss"),
    ("xs1bp", "nmos", 0.5, 0.13, 1, "rb", "ph1", "vcmc", "vss"),
    ("xprbp", "nmos", 0.5, 0.13, 1, "rb", "preset", "vbref", "vss"),
    ("xprpn", "nmos", 40, 0.25, 4, "out", "opre", "pm", "vss"),
    ("xprpn2", "nmos", 40, 0.25, 4, "pm", "opre", "vcm", "vss"),
    ("xpdop", "nmos", 1, 0.13, 1, "out", "pd", "vss", "vss"),
    ("xprpp", "pmos", 40, 0.5, 4, "out", "opreb", "vcm", "vdd"),
    ("xs2app", "pmos", 1, 0.5, 1, "ra", "ph2b", "vcm", "vdd"),
    ("xs1app", "pmos", 1, 0.5, 1, "ra", "ph1b", "out", "vdd"),
    ("xprapp", "pmos", 1, 0.5, 1, "ra", "presetb", "vcm", "vdd"),
]

# on the axis between the two sides
CENTER = [
    ("xprsn", "nmos", 0.5, 0.13, 1, "presetb", "preset", "vss", "vss"),
    ("xprc", "nmos", 2, 0.13, 1, "vcmc", "preset", "vbref", "vss"),
    ("xpdin", "nmos", 0.5, 0.13, 1, "pdb", "pd", "vss", "vss"),
    ("xogn1", "nmos", 1, 0.13, 1, "opreb", "preset", "og", "vss"),
    ("xogn2", "nmos", 1, 0.13, 1, "og", "pdb", "vss", "vss"),
    ("xoin", "nmos", 2, 0.13, 1, "opre", "opreb", "vss", "vss"),
    ("xprsp", "pmos", 1, 0.13, 1, "presetb", "preset", "vdd", "vdd"),
    ("xpdip", "pmos", 1, 0.13, 1, "pdb", "pd", "vdd", "vdd"),
    ("xogp1", "pmos", 1, 0.13, 1, "opreb", "preset", "vdd", "vdd"),
    ("xogp2", "pmos", 1, 0.13, 1, "opreb", "pdb", "vdd", "vdd"),
    ("xoip", "pmos", 4, 0.13, 1, "opre", "opreb", "vdd", "vdd"),
]

# vcmc runs between two static tracks, away from the clock tracks
TRACKS = ["vss", "vcm", "out", "pm", "ra", "rb", "vbref", "vcmc", "pd", "pdb", "og", "ph1", "ph1b", "ph2", "ph2b",
          "preset", "presetb", "opre", "opreb", "vdd"]
OWN = {"out": ("outp", "outn"), "pm": ("prp", "prn"), "ra": ("rap", "ran"), "rb": ("rbp", "rbn")}
PORTS = ["vdd", "vss", "vcm", "vbref", "ph1", "ph1b", "ph2", "ph2b", "preset", "pd"]

# capacitor arrays: unit sides (um) and units per capacitor; a is the left side's capacitor, b the right one's
SENSE = 10.0
REFRESH = 14.14
UNITS = 4
PATTERN = ["abba", "baab"]
GAP_X = 5.2
GAP_Y = 3.4

# channel ends beyond the ring's tabs
NEAR = 1.6
FAR = 3.8

# every unit's top plate reaches the channel in the gap on one of its sides
CHANNEL = {0: 0, 1: 2, 2: 2, 3: 4}


def dummy(cell, side, x, y, r, column):
    edge = "top" if r == -1 else "bottom" if r == 2 else "left" if column == -1 else "right"
    dummy_tab(cell, side, x, y, edge)


def array(cell, center, bottom, side, split):
    # 2 x 4 units in PATTERN inside a ring of dummies; bottom is the lowest edge of the ring's tabs
    unit = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    pitch_x = side + GAP_X
    pitch_y = side + 1.2 + GAP_Y
    x0 = center - 3 * pitch_x + GAP_X / 2
    xs = {column: x0 + (column + 1) * pitch_x for column in range(-1, 5)}
    ys = {r: bottom + 2.8 + (2 - r) * pitch_y for r in range(-1, 3)}
    gaps = {g: xs[g] - GAP_X / 2 for g in range(5)}
    top = ys[-1] + side + 2.8

    # bottom-plate lines on metal4 between each row and the ring, so that a and b swap under a half turn
    lines = {}
    for r, base, sign in ((0, ys[0] + side + 0.6, 1), (1, ys[1] - 0.6, -1)):
        inside, outside = base + sign * 1.0, base + sign * 2.2
        lines[r] = {"a": inside, "b": outside} if r == 0 else {"b": inside, "a": outside}

    channels = []
    for r in range(-1, 3):
        for column in range(-1, 5):
            x, y = xs[column], ys[r]
            cell.add(gdstk.Reference(unit, (x, y)))
            if r in (-1, 2) or column in (-1, 4):
                dummy(cell, side, x, y, r, column)
                continue
            middle_x, middle_y = x + side / 2, y + side / 2
            gap = CHANNEL[column]
            rect(cell, "tm1", middle_x, middle_y - 1.5, gaps[gap], middle_y + 1.5)
            line = lines[r][PATTERN[r][column]]
            edge = y + side + 0.6 if r == 0 else y - 0.6
            rect(cell, "m5", middle_x - 0.5, edge, middle_x + 0.5, line + (0.25 if r == 0 else -0.25))
            via(cell, 4, middle_x, line)
            channels.append((r, gap, middle_y))

    # dummy ring: one plate of metal5
    left, right = xs[-1] - 0.6, xs[4] + side + 0.6
    for r in (-1, 2):
        rect(cell, "m5", left, ys[r] - 0.6, right, ys[r] + side + 0.6)
    for x in (xs[-1], xs[4]):
        rect(cell, "m5", x - 0.6, ys[2], x + side + 0.6, ys[-1])

    # channels on TopMetal1 out through the ring; a split array takes row 0 up and row 1 down, the
    # outer channels to the near bar and the middle one to the far bar
    ends = {}
    for r, gap, middle_y in channels:
        if split and r == 0:
            end = top + (NEAR if gap != 2 else FAR)
            begin = middle_y - 1.5
        else:
            end = bottom - (FAR if split and gap == 2 else NEAR)
            begin = middle_y + 1.5 if split else ys[0] + side / 2 + 1.5
        rect(cell, "tm1", gaps[gap] - 0.82, min(begin, end), gaps[gap] + 0.82, max(begin, end))
        ends[(gap, end)] = gaps[gap]
    for (gap, end), x in ends.items():
        topvia(cell, x, end)

    return {"left": left, "right": right, "gaps": gaps, "lines": lines, "top": top, "bottom": bottom,
            "tie": ys[-1] + side / 2}


def check_units():
    # the units in the schematic must be the ones drawn
    netlist = (ROOT / "spice" / "cmfb.spice").read_text().lower().splitlines()
    for prefix, side, nets in (("xccp", SENSE, ["vcmc", "outp"]), ("xccn", SENSE, ["vcmc", "outn"]),
                               ("xcrp", REFRESH, ["rbp", "rap"]), ("xcrn", REFRESH, ["rbn", "ran"])):
        size = f"w={side:g}u l={side:g}u"
        lines = [line.split() for line in netlist if line.startswith(prefix)]
        drawn = [words for words in lines if words[1:4] == nets + ["cap_cmim"] and " ".join(words[4:]) == size]
        if len(lines) != UNITS or len(drawn) != UNITS:
            raise SystemExit(f"cmfb.py: spice/cmfb.spice has {len(drawn)} of {len(lines)} {prefix} lines as drawn, "
                             f"{UNITS} units of cap_cmim {size} from {nets[0]} to {nets[1]}")


def build():
    check_units()
    top = library.new_cell("cmfb")

    # switch rows: the left side, the middle devices, the mirrored right side
    device_top = max(max(w / ng, 0.3) for _, _, w, _, ng, *_ in SIDE) + 0.6
    tracks = {net: device_top + 1.5 + i for i, net in enumerate(TRACKS)}
    side = gdstk.Cell("cmfb_side")
    side_taps, side_end, _ = row(side, SIDE, 0.0, 0.0, tracks, tie_gap=2.5)
    library.add(side)
    center_taps, center_end, _ = row(top, CENTER, side_end + 2.0, 0.0, tracks, tie_gap=2.5)
    axis = (side_end + center_end) / 2 + 0.5

    def mirror(x):
        return 2 * axis - x

    top.add(gdstk.Reference(side, (0, 0)))
    top.add(gdstk.Reference(side, (mirror(0), 0), rotation=math.pi, x_reflection=True))

    reach = {}
    for net, points in side_taps.items():
        xs = [p[0] for p in points]
        if net in OWN:
            reach[OWN[net][0]] = xs
            reach[OWN[net][1]] = [mirror(x) for x in xs]
        else:
            reach.setdefault(net, []).extend(xs + [mirror(x) for x in xs])
    for net, points in center_taps.items():
        reach.setdefault(net, []).extend(p[0] for p in points)

    heights = {**tracks, **{name: tracks[net] for net, pair in OWN.items() for name in pair}}

    # sense array above the tracks, refresh array above it
    bar = tracks["vdd"] + 2.2
    sense = array(top, axis, bar + NEAR, SENSE, split=False)
    refresh = array(top, axis, sense["top"] + NEAR + FAR + 1.1, REFRESH, split=True)

    # vertical buses beside the arrays, outer to inner: rb (metal5), vss, ra, out (metal4)
    inner = refresh["left"] - 2.8 - 1.5
    bus_x = {"out": inner, "ra": inner - 1.4, "vss": inner - 2.8, "rb": inner - 4.6}
    sides = ((0, lambda x: x), (1, mirror))

    # sense bottom plates and top plates
    for pair in sense["lines"].values():
        hwire(top, 4, bus_x["out"], sense["right"] - 2.0, pair["a"], 0.6)
        hwire(top, 4, mirror(bus_x["out"]), mirror(sense["right"] - 2.0), pair["b"], 0.6)
    hwire(top, 5, sense["gaps"][0], sense["gaps"][4], bar, 1.0)
    vwire(top, 6, axis, tracks["vcmc"], bar, 1.64)
    topvia(top, axis, tracks["vcmc"])
    stack(top, 3, 5, axis, tracks["vcmc"])
    reach["vcmc"].append(axis)

    # refresh bottom plates, then top plates: rbp on the upper near bar and the lower far point,
    # rbn the other way round
    for pair in refresh["lines"].values():
        hwire(top, 4, bus_x["ra"], refresh["right"] - 2.0, pair["a"], 0.6)
        hwire(top, 4, mirror(bus_x["ra"]), mirror(refresh["right"] - 2.0), pair["b"], 0.6)
    gaps = refresh["gaps"]
    upper_near, upper_far = refresh["top"] + NEAR, refresh["top"] + FAR
    lower_near, lower_far = refresh["bottom"] - NEAR, refresh["bottom"] - FAR
    hwire(top, 5, bus_x["rb"], gaps[4], upper_near, 1.0)
    hwire(top, 5, bus_x["rb"], gaps[2], lower_far, 1.0)
    hwire(top, 5, mirror(bus_x["rb"]), gaps[0], lower_near, 1.0)
    hwire(top, 5, mirror(bus_x["rb"]), gaps[2], upper_far, 1.0)

    # dummy rings to the vss buses
    for block in (sense, refresh):
        for _, place in sides:
            rect(top, "m5", place(block["left"]), block["tie"] - 1.0, place(bus_x["vss"]), block["tie"] + 1.0)
            stack(top, 4, 5, place(bus_x["vss"]), block["tie"])

    # buses down to their tracks
    for index, place in sides:
        for net, upper in (("out", max(sense["lines"][0].values())), ("ra", max(refresh["lines"][0].values())),
                           ("vss", refresh["tie"]), ("rb", upper_far)):
            x = place(bus_x[net])
            name = OWN[net][index] if net in OWN else net
            level = 5 if net == "rb" else 4
            vwire(top, level, x, tracks[net], upper, 1.0 if level == 5 else 0.6)
            stack(top, 3, level, x, tracks[net])
            reach.setdefault(name, []).append(x)

    # tracks
    for net, xs in reach.items():
        hwire(top, 3, min(xs), max(xs), heights[net], 0.4)

    # port labels
    for net in PORTS + ["vcmc"]:
        label(top, 3, net, min(reach[net]) + 0.5, tracks[net])
    label(top, 4, "outp", bus_x["out"], tracks["out"] + 3.0)
    label(top, 4, "outn", mirror(bus_x["out"]), tracks["out"] + 3.0)
    return top


def main():
    finish(build(), "cmfb", 560, 760)


if __name__ == "__main__":
    main()
