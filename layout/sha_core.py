import gdstk

from draw import LAYER, ROOT, dummy_tab, finish, hwire, label, pcell, rect, row, stack, start, topvia, via, vwire

library = start("sha_core")


# bootstrapped switch: name, kind, w (um), l (um), ng, drain, gate, source, bulk
BOOTSW = [
    ("xsw", "nmos", 100, 0.13, 20, "in", "gate", "out", "vss"),
    ("xtrack", "nmos", 10, 0.13, 4, "in", "gate", "bottom", "vss"),
    ("xbypass", "nmos", 4, 0.13, 2, "in", "clk", "bottom", "vss"),
    ("xdischarge", "nmos", 1, 0.13, 1, "bottom", "late", "vss", "vss"),
    ("xlaten", "nmos", 1, 0.13, 1, "late", "clk", "vss", "vss"),
    ("xpgate_track", "nmos", 4, 0.13, 2, "pgate", "top", "pmid", "vss"),
    ("xpgate_down", "nmos", 4, 0.13, 2, "pmid", "clk", "bottom", "vss"),
    ("xprotect", "nmos", 2, 0.13, 1, "gate", "vdd", "mid", "vss"),
    ("xoff", "nmos", 1, 0.13, 1, "mid", "clkb", "vss", "vss"),
    ("xcharge", "pmos", 4, 0.13, 2, "vdd", "gate", "top", "top"),
    ("xtop", "pmos", 12, 0.13, 4, "gate", "pgate", "top", "top"),
    ("xpgate_up", "pmos", 2, 0.13, 1, "pgate", "gate", "top", "top"),
    ("xpgate_downp", "pmos", 4, 0.13, 2, "pmid", "clkb", "bottom", "pmid"),
    ("xlatep", "pmos", 1, 0.5, 1, "late", "clk", "vdd", "vdd"),
]
BOOT_CAP = 36.0

# small capacitors above the tracks: name, side (um), top plate, bottom plate
BOOT_CAPS = [("xlift", 7, "out", "late"), ("xkick", 10, "pgate", "clkb")]
BOOT_PORTS = ["vss", "in", "out", "clk", "clkb", "vdd"]
BOOT_NETS = {net for device in BOOTSW for net in device[5:]} | {net for cap in BOOT_CAPS for net in cap[2:]}
BOOT_TRACKS = BOOT_PORTS + sorted(BOOT_NETS - set(BOOT_PORTS) | {"top", "bottom"})

# summing-node switch driver, the same table form
SBP_DRIVER = [
    ("xsbd1n", "nmos", 1, 0.13, 1, "sbpgb", "ph1a", "vss", "vss"),
    ("xsbd2n", "nmos", 4, 0.13, 2, "sbpg", "sbpgb", "vss", "vss"),
    ("xsbd1p", "pmos", 2, 0.13, 1, "sbpgb", "ph1a", "vdd", "vdd"),
    ("xsbd2p", "pmos", 8, 0.13, 2, "sbpg", "sbpgb", "vdd", "vdd"),
]

UNIT = 12.86

# output load Cn, a block of CN_COLUMNS x CN_ROWS units of cap_cmim CN_UNIT um square on each side of the array,
# centred on it. spice/sha_core.spice lists the same units (xcnp*, xcnn*), which build() checks. The buses, the
# side switches, the bottom lines, the reset and the summing-node switches move out with the block: 2 x 4 and
# 2 x 5 units of 25.77 um (1 pF each) were drawn DRC and LVS clean.
CN_UNIT = 24.1
CN_COLUMNS = 2
CN_ROWS = 4

# sampling array, rows top to bottom: p units are sampled from inp
PATTERN = ["ppnn", "nnpp", "nnpp", "ppnn"]


# bootstrapped switch

def bootsw():
    cell = gdstk.Cell("bootsw")
    device_top = max(max(w / ng, 0.3) for _, _, w, _, ng, *_ in BOOTSW) + 0.6
    tracks = {net: device_top + 1.5 + i for i, net in enumerate(BOOT_TRACKS)}
    taps, end, _ = row(cell, BOOTSW, 0.0, 0.0, tracks)
    port_x = end + 1.0

    # boot capacitor left of the row, bottom plate on a tab, top plate on an island
    cap_x, cap_y = -BOOT_CAP - 4.0, -3.0
    cap = pcell("cmim", w=f"{BOOT_CAP}u", l=f"{BOOT_CAP}u")
    cell.add(gdstk.Reference(cap, (cap_x, cap_y)))
    bottom_y, top_y = tracks["bottom"], tracks["top"]
    rect(cell, "m5", cap_x - 2.5, bottom_y - 0.6, cap_x - 0.5, bottom_y + 0.6)
    stack(cell, 3, 5, cap_x - 1.8, bottom_y)
    rect(cell, "m5", cap_x - 7.5, top_y - 0.6, cap_x - 4.5, top_y + 0.6)
    topvia(cell, cap_x - 5.3, top_y)
    rect(cell, "tm1", cap_x - 6.1, top_y - 0.82, cap_x + 1.0, top_y + 0.82)
    stack(cell, 3, 5, cap_x - 6.9, top_y)
    taps["bottom"].append((cap_x - 1.8, bottom_y))
    taps["top"].append((cap_x - 6.9, top_y))

    # lift and kick capacitors: bottom plate down on metal5, top plate out on TopMetal1
    x, y = 2.0, max(tracks.values()) + 2.0
    for name, side, plus, minus in BOOT_CAPS:
        cell.add(gdstk.Reference(pcell("cmim", w=f"{side}u", l=f"{side}u"), (x, y)))
        vwire(cell, 5, x + 1.0, y, tracks[minus], 1.0)
        stack(cell, 3, 5, x + 1.0, tracks[minus])
        taps[minus].append((x + 1.0, tracks[minus]))
        middle = y + side / 2
        rect(cell, "tm1", x + side - 1.0, middle - 0.82, x + side + 3.02, middle + 0.82)
        topvia(cell, x + side + 2.2, middle)
        vwire(cell, 5, x + side + 2.2, middle, tracks[plus], 1.0)
        stack(cell, 3, 5, x + side + 2.2, tracks[plus])
        taps[plus].append((x + side + 2.2, tracks[plus]))
        x += side + 5.0

    for net, y in tracks.items():
        xs = [point[0] for point in taps[net]]
        right = port_x if net in BOOT_PORTS else max(xs)
        hwire(cell, 3, min(xs), right, y, 0.4)
    ports = {net: (port_x, tracks[net]) for net in BOOT_PORTS}
    return cell, ports


def place(parent, cell, ports, x, y, mirror=False):
    if mirror:
        parent.add(gdstk.Reference(cell, (x, y), rotation=3.141592653589793, x_reflection=True))
        return {net: (x - px, y + py) for net, (px, py) in ports.items()}
    parent.add(gdstk.Reference(cell, (x, y)))
    return {net: (x + px, y + py) for net, (px, py) in ports.items()}


# sampling array with its dummy ring

def array(top):
    gap_x, center_gap, gap_y = 5.2, 11.9, 3.4
    plate = UNIT - 0.26
    xs = {-1: 0.0}
    for column in range(0, 5):
        xs[column] = xs[column - 1] + plate + (center_gap if column == 2 else gap_x)
    pitch_y = UNIT + 1.2 + gap_y
    ys = {r: (3 - r) * pitch_y for r in range(-1, 5)}
    center = (xs[-1] - 0.6 + xs[4] + UNIT + 0.6) / 2
    unit = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")

    # summing-node channels on TopMetal1, two in the middle one
    channel = {
        "a": (xs[-1] + xs[0] + UNIT) / 2, "b": (xs[0] + xs[1] + UNIT) / 2,
        "d": (xs[2] + xs[3] + UNIT) / 2, "e": (xs[3] + xs[4] + UNIT) / 2,
        "c_left": xs[1] + UNIT - 0.13 + 2.52, "c_right": xs[2] + 0.13 - 2.52,
    }
    channel_net = {"a": "xp", "c_left": "xp", "d": "xp", "b": "xn", "c_right": "xn", "e": "xn"}
    reach = {  # column: (channel for p, channel for n)
        0: ("a", "b"), 1: ("c_left", "b"), 2: ("d", "c_right"), 3: ("d", "e"),
    }

    # two bottom-plate lines in the gap under each row, near the row and far from it. Each row has one side's
    # units on its left half and the other's on its right, and its two lines cross on the array's axis, so each
    # runs near under its own units and far under the others': the bpn lines are the mirror images of the bpp
    # lines, and both sides pass the same neighbours (the vss ring under row 3 among them). lines[r][net] is
    # the line's height left and right of the axis.
    lines = {}
    for r in range(6 - 2):
        base = ys[r] - 0.6
        near, far = base - 1.0, base - 2.2
        first, second = "bp" + PATTERN[r][0], "bp" + PATTERN[r][-1]
        if PATTERN[r] != PATTERN[r][0] * 2 + PATTERN[r][-1] * 2 or first == second:
            raise SystemExit(f"sha_core.py: row {r} ({PATTERN[r]}) does not have one side on each half")
        lines[r] = {first: (near, far), second: (far, near)}

    for r in range(-1, 5):
        for column in range(-1, 5):
            x, y = xs[column], ys[r]
            top.add(gdstk.Reference(unit, (x, y)))
            middle_x, middle_y = x + UNIT / 2, y + UNIT / 2
            if r in (-1, 4) or column in (-1, 4):
                dummy(top, x, y, r, column)
                continue
            side = PATTERN[r][column]
            name = channel[reach[column][0 if side == "p" else 1]]
            edge = x + 0.13 if name < middle_x else x + UNIT - 0.13
            rect(top, "tm1", edge, middle_y - 1.5, name, middle_y + 1.5)
            line = lines[r]["bp" + side][0 if middle_x < center else 1]
            rect(top, "m5", middle_x - 0.5, y - 0.6, middle_x + 0.5, line - 0.25)
            via(top, 4, middle_x, line)

    # dummy ring: one plate of metal5, on vss
    left, right = xs[-1] - 0.6, xs[4] + UNIT + 0.6
    for r in (-1, 4):
        rect(top, "m5", left, ys[r] - 0.6, right, ys[r] + UNIT + 0.6)
    for x in (xs[-1], xs[4]):
        rect(top, "m5", x - 0.6, ys[4], x + UNIT + 0.6, ys[-1])

    # bottom-plate lines on metal4, bpp out to the left and bpn to the right. At the crossing, the line that is
    # near on the left steps down on metal4 on the axis, and the other passes under it on metal3; which side
    # dips alternates with the rows' pattern, two rows each.
    span = {"bpp": (left - 8.0, right - 2.0), "bpn": (left + 2.0, right + 8.0)}
    jog = 1.5
    for r, pair in lines.items():
        for net, (y_left, y_right) in pair.items():
            start, end = span[net]
            if y_left > y_right:
                hwire(top, 4, start, center, y_left, 0.6)
                vwire(top, 4, center, y_left, y_right, 0.6)
                hwire(top, 4, center, end, y_right, 0.6)
            else:
                hwire(top, 4, start, center - jog, y_left, 0.6)
                via(top, 3, center - jog, y_left)
                vwire(top, 3, center - jog, y_left, y_right, 0.6)
                hwire(top, 3, center - jog, center + jog, y_right, 0.6)
                via(top, 3, center + jog, y_right)
                hwire(top, 4, center + jog, end, y_right, 0.6)

    # channels up to the summing-node bars on metal5 above the ring
    lowest = ys[3] + UNIT / 2 - 1.5
    bar = {"xp": ys[-1] + UNIT + 0.6 + 2.2 + 1.6, "xn": ys[-1] + UNIT + 0.6 + 2.2 + 5.6}
    for name, x in channel.items():
        net = channel_net[name]
        rect(top, "tm1", x - 0.82, lowest, x + 0.82, bar[net] + 0.82)
        topvia(top, x, bar[net])
    for net in ("xp", "xn"):
        xs_net = [x for name, x in channel.items() if channel_net[name] == net]
        hwire(top, 5, min(xs_net), max(xs_net), bar[net], 1.0)

    # vss shield between the two middle channels, tied to the ring at both ends
    shield = [ys[4] + UNIT / 2, ys[-1] + UNIT / 2]
    rect(top, "tm1", center - 0.82, shield[0] - 0.82, center + 0.82, shield[1] + 0.82)
    for y in shield:
        topvia(top, center, y)

    return {
        "center": center, "left": left, "right": right, "ys": ys, "xs": xs,
        "lines": lines, "bar": bar, "bottom": ys[4] - 0.6 - 2.2, "top": ys[-1] + UNIT + 0.6 + 2.2,
    }


def dummy(top, x, y, r, column):
    edge = "top" if r == -1 else "bottom" if r == 4 else "left" if column == -1 else "right"
    dummy_tab(top, UNIT, x, y, edge)


def block(top, x, y, columns, rows, side):
    # units with one shared top plate and one shared bottom plate
    unit = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    pitch = side + 1.2
    for column in range(columns):
        for r in range(rows):
            top.add(gdstk.Reference(unit, (x + column * pitch, y + r * pitch)))
    rect(top, "m5", x - 0.6, y - 0.6, x + columns * pitch - 0.6, y + rows * pitch - 0.6)
    # the pcell's own TopMetal1 inset depends on the unit's size, so the shared plate starts from it
    (low, _), (high, _) = next(p for p in unit.polygons if (p.layer, p.datatype) == LAYER["tm1"]).bounding_box()
    rect(top, "tm1", x + low, y + low, x + (columns - 1) * pitch + high, y + (rows - 1) * pitch + high)
    return x - 0.6, x + columns * pitch - 0.6, y - 0.6, y + rows * pitch - 0.6


def check_load():
    # the units of Cn in the schematic must be the ones drawn
    netlist = (ROOT / "spice" / "sha_core.spice").read_text().lower().splitlines()
    size = f"w={CN_UNIT:g}u l={CN_UNIT:g}u"
    for prefix, net in (("xcnp", "outp"), ("xcnn", "outn")):
        lines = [line.split() for line in netlist if line.startswith(prefix)]
        drawn = [words for words in lines if words[1:4] == [net, "vss", "cap_cmim"] and " ".join(words[4:]) == size]
        if len(lines) != CN_COLUMNS * CN_ROWS or len(drawn) != len(lines):
            raise SystemExit(f"sha_core.py: spice/sha_core.spice has {len(lines)} {prefix} lines, and the layout draws "
                             f"{CN_COLUMNS} x {CN_ROWS} units of cap_cmim {size} from {net} to vss")


def build():
    top = library.new_cell("sha_core")
    core = array(top)
    center = core["center"]

    def mirror(x):
        return 2 * center - x

    ys = core["ys"]
    boot, boot_ports = bootsw()
    library.add(boot)

    # output load beside the array, centred on it
    check_load()
    cn_pitch = CN_UNIT + 1.2
    cn_right = core["left"] - 4.0
    cn_middle = (core["bottom"] + core["top"]) / 2
    cn_left, _, cn_bottom, cn_top = block(top, cn_right - CN_COLUMNS * cn_pitch + 0.6,
                                          cn_middle - CN_ROWS * cn_pitch / 2 + 0.6, CN_COLUMNS, CN_ROWS, CN_UNIT)
    block(top, mirror(cn_right) + 0.6, cn_bottom + 0.6, CN_COLUMNS, CN_ROWS, CN_UNIT)

    # the ring ties and the output taps sit between bottom-plate lines, inside the block's height
    ring_y = ys[2] + 10.5
    out_y = (max(max(pair) for pair in core["lines"][1].values())
             + min(min(pair) for pair in core["lines"][0].values())) / 2
    for y in (ring_y, out_y):
        if not cn_bottom + 1.5 < y < cn_top - 1.5:
            raise SystemExit(f"sha_core.py: Cn from {cn_bottom:.1f} to {cn_top:.1f} um misses its taps at {y:.1f} um")
    rect(top, "m5", cn_right, ring_y - 1.0, core["left"], ring_y + 1.0)
    rect(top, "m5", mirror(core["left"]), ring_y - 1.0, mirror(cn_right), ring_y + 1.0)
    low = min(core["bottom"], cn_bottom - 2.2)
    high = max(core["top"], cn_top + 2.2)

    # vertical buses, outer to inner
    bus_nets = ["ph1", "ph1b", "ph2", "ph2b", "vdd", "vss", "in", "out", "bp"]
    bus_inner = cn_left - 7.0
    bus_x = {net: bus_inner - 1.4 * (len(bus_nets) - 1 - i) for i, net in enumerate(bus_nets)}
    sides = ("left", "right")
    taps = {side: {net: [] for net in bus_nets} for side in sides}

    def bus(side, net):
        return bus_x[net] if side == "left" else mirror(bus_x[net])

    # array lines end on the bp buses
    joins = {side: [] for side in sides}
    for pair in core["lines"].values():
        joins["left"].append(pair["bpp"][0])
        joins["right"].append(pair["bpn"][1])
    for r, pair in core["lines"].items():
        hwire(top, 4, bus("left", "bp"), core["left"] - 8.0, pair["bpp"][0], 0.6)
        hwire(top, 4, bus("right", "bp"), core["right"] + 8.0, pair["bpn"][1], 0.6)

    # output load and ring to their buses on metal2
    for side in sides:
        sign = 1 if side == "left" else -1
        edge = cn_left if side == "left" else mirror(cn_left)
        island = edge - sign * 2.5
        rect(top, "m5", island - 1.0, out_y - 0.8, island + 1.0, out_y + 0.8)
        topvia(top, island + sign * 0.3, out_y)
        rect(top, "tm1", island - sign * 0.52, out_y - 0.82, edge + sign * 1.0, out_y + 0.82)
        stack(top, 2, 5, island - sign * 0.6, out_y)
        hwire(top, 2, bus(side, "out"), island - sign * 0.6, out_y, 0.4)
        taps[side]["out"].append((out_y, 2))

        ring_x = cn_right + 2.0 if side == "left" else mirror(cn_right + 2.0)
        stack(top, 2, 5, ring_x, ring_y)
        hwire(top, 2, bus(side, "vss"), ring_x, ring_y, 0.4)
        taps[side]["vss"].append((ring_y, 2))

    # bootstrapped switches on both sides, ports facing the buses
    boot_edge = bus_x["ph1"] - 1.5
    boot_height = BOOT_CAP + 1.2
    switches = {
        "input": ys[0] + UNIT - boot_height + 9.0,
        "feedback": ys[0] + UNIT - 2 * boot_height - 1.0,
    }
    port_x = boot_ports["vss"][0]
    for role, y in switches.items():
        clock = ("ph1", "ph1b") if role == "input" else ("ph2", "ph2b")
        nets = {"in": "in" if role == "input" else "out", "out": "bp", "clk": clock[0],
                "clkb": clock[1], "vdd": "vdd", "vss": "vss"}
        for side in sides:
            if side == "left":
                ports = place(top, boot, boot_ports, boot_edge - port_x, y)
            else:
                ports = place(top, boot, boot_ports, mirror(boot_edge - port_x), y, mirror=True)
            for port, net in nets.items():
                px, py = ports[port]
                hwire(top, 3, px, bus(side, net), py, 0.4)
                taps[side][net].append((py, 3))

    # bottom lines under the array and the load, joining the buses of the two sides; outp and outn share one
    # height, each from its own bus to its reset switch
    bottom_nets = ["ph1", "ph1b", "ph2", "ph2b", "vdd", "vss", "out"]
    line_y = {net: low - 4.0 - 1.2 * i for i, net in enumerate(bottom_nets)}

    # reset: two switches below the lines, mirrored about the array's axis, from outp and outn to rmid
    cell_high = boot.bounding_box()[1][1]
    reset_y = line_y[bottom_nets[-1]] - 4.0 - cell_high
    reset_gap = 9.0
    jumpers = {"vss": "vss", "out": "out", "clk": "ph1", "clkb": "ph1b", "vdd": "vdd"}
    jumper_x = {side: {} for side in sides}
    for side in sides:
        sign = 1 if side == "left" else -1
        if side == "left":
            ports = place(top, boot, boot_ports, center - reset_gap - port_x, reset_y)
        else:
            ports = place(top, boot, boot_ports, mirror(center - reset_gap - port_x), reset_y, mirror=True)
        for i, (port, net) in enumerate(jumpers.items()):
            px, py = ports[port]
            x = px + sign * (1.0 + 1.4 * i)
            jumper_x[side][net] = x
            hwire(top, 3, px, x, py, 0.4)
            via(top, 3, x, py)
            vwire(top, 4, x, py, line_y[net], 0.6)
            via(top, 3, x, line_y[net])
        mid_x, mid_y = ports["in"]
    hwire(top, 3, mid_x, mirror(mid_x), mid_y, 0.4)
    for net, y in line_y.items():
        if net == "out":
            hwire(top, 3, bus("left", net), jumper_x["left"][net], y, 0.4)
            hwire(top, 3, jumper_x["right"][net], bus("right", net), y, 0.4)
        else:
            hwire(top, 3, bus("left", net), bus("right", net), y, 0.4)
        taps["left"][net].append((y, 3))
        taps["right"][net].append((y, 3))

    # summing-node switches above the bars, same orientation on both sides, and their driver above them
    sbp_y = high + 12.0
    tracks = {net: sbp_y + 7.5 + i for i, net in enumerate(["vss", "vsum", "sbpg", "ph1a", "sbpgb", "vdd"])}
    device = [("x", "nmos", 20, 0.13, 4, "x", "sbpg", "vsum", "vss")]
    track_x = {net: [] for net in tracks}
    for net, x in (("xp", center - 12.0), ("xn", center + 12.0 - 2.34)):
        pins, _, _ = row(top, device, x, sbp_y, tracks)
        for name, points in pins.items():
            if name in tracks:
                track_x[name] += [p[0] for p in points]
        drain_x, drain_y = pins["x"][0]
        vwire(top, 2, drain_x, drain_y, core["bar"][net], 0.3)
        stack(top, 2, 5, drain_x, core["bar"][net])
    pins, _, _ = row(top, SBP_DRIVER, center - 32.0, tracks["vdd"] + 4.0, tracks)
    for name, points in pins.items():
        if name in tracks:
            track_x[name] += [p[0] for p in points]
    for net, y in tracks.items():
        if net in ("vss", "vdd"):
            hwire(top, 3, bus("left", net), bus("right", net), y, 0.4)
            taps["left"][net].append((y, 3))
            taps["right"][net].append((y, 3))
        else:
            hwire(top, 3, min(track_x[net]), max(track_x[net]), y, 0.4)
    spare_y = tracks["vdd"] + 1.0
    hwire(top, 3, center - 3.0, center + 3.0, spare_y, 0.4)

    for side, nets in taps.items():
        for net, points in nets.items():
            if not points:
                continue
            x = bus(side, net)
            ends = [y for y, _ in points] + (joins[side] if net == "bp" else [])
            vwire(top, 4, x, min(ends), max(ends), 0.6)
            for y, low in points:
                stack(top, low, 4, x, y)

    # port labels
    label(top, 3, "vdd", bus("left", "vdd") + 3.0, line_y["vdd"])
    label(top, 3, "vss", bus("left", "vss") + 3.0, line_y["vss"])
    for net in ("ph1", "ph1b", "ph2", "ph2b"):
        label(top, 3, net, bus("left", net) + 3.0, line_y[net])
    label(top, 4, "inp", bus("left", "in"), taps["left"]["in"][0][0])
    label(top, 4, "inn", bus("right", "in"), taps["right"]["in"][0][0])
    label(top, 4, "outp", bus("left", "out"), out_y)
    label(top, 4, "outn", bus("right", "out"), out_y)
    label(top, 5, "xp", center - 20.0, core["bar"]["xp"])
    label(top, 5, "xn", center + 20.0, core["bar"]["xn"])
    label(top, 3, "vsum", min(track_x["vsum"]), tracks["vsum"])
    label(top, 3, "ph1a", min(track_x["ph1a"]), tracks["ph1a"])
    label(top, 3, "ph1ab", center, spare_y)
    return top


def main():
    finish(build(), "sha_core", 1000, 470)


if __name__ == "__main__":
    main()
