import itertools
import math

import gdstk

from draw import ROOT, box, finish, label, pcell, rect, snap, start, via

library = start("ota")

GAP = 1.0
GROUP_GAP = 3.5
ROW_GAP = 3.0
GATE_HEIGHT = {1: 1.15, 2: 2.5}
SPACE = 0.3

# the two slots of a half keep 0.9 um apart rather than the 0.3 um that the rules allow, because the twin
# nets of a matched pair run side by side over whole rows, and the wider gap cut the coupling of fa to fb
# by a third
SLOT_GAP = 0.9

# bus columns between the core and the boosters, inner first, where two nets share a column the first
# runs above the pair rows and the second below them
BUS = 0.8
PITCH = 1.5
COLUMNS = [("vdd",), ("vss",), ("vbp",), ("pa", "fa"), ("gpa", "gna"), ("vrefn",), ("vrefp", "bnka"),
           ("vbpc", "vbnc"), ("vbnb",)]
CROSS_TOP = ["vrefn", "vrefp", "vbpc", "vbnb"]
CROSS_BOTTOM = ["vbnc"]

# nets of the a side with a twin on the b side, besides the boosters' own bn and bp nets
TWINS = {"fa": "fb", "pa": "pb", "gna": "gnb", "gpa": "gpb"}



def stacked(specs, gap_before):
    # row tops from the top of a cell down, with a group gap above the named row
    rows, y = {}, 0.0
    for name, finger, gates in specs:
        if name == gap_before:
            y -= GROUP_GAP + 1.0
        y -= finger + GATE_HEIGHT[gates]
        rows[name] = y
        y -= ROW_GAP
    return rows

def schematic():
    devices = {}
    for line in (ROOT / "spice" / "ota.spice").read_text().lower().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=") for word in words[6:])
        width_um, length, ng = float(params["w"].rstrip("u")), float(params["l"].rstrip("u")), int(params["ng"])
        devices[name] = {"d": drain, "g": gate, "s": source, "b": bulk, "kind": model.split("_")[-1],
                         "length": length, "ng": ng, "finger": round(width_um / ng, 3)}
    return devices


DEVICES = schematic()


def twin(net):
    if net in TWINS:
        return TWINS[net]
    if net.startswith(("bn", "bp")) and net.endswith("a"):
        return net[:-1] + "b"
    return net


def twin_device(name):
    other = name[:-1] + "b"
    return other if name.endswith("a") and other in DEVICES else name


def width(length, ng):
    return 0.3 + (0.38 + length) * ng


def halves(finger):
    # track heights over the channel, a whole half or one of its two slots
    tracks = {}
    for half, (low, high) in (("low", (0.1, finger / 2 - 0.2)), ("high", (finger / 2 + 0.2, finger - 0.2))):
        cut, gap = (low + high) / 2, min(SLOT_GAP, high - low - 1.3)
        tracks[(half, "")] = (low, high)
        tracks[(half, "a")] = (low, cut - gap / 2)
        tracks[(half, "b")] = (cut + gap / 2, high)
    return tracks


def gate_slots(finger):
    return {1: (finger + 0.15, finger + 1.15), 2: (finger + 1.5, finger + 2.5)}


def unit(name, ng, top, drain="", source="", gate=1):
    # a net such as "fa:b" sits on slot b of its half, and top names the terminal on the upper half
    device = DEVICES[name]
    nets = {"d": device["d"] + (f":{drain}" if drain else ""), "s": device["s"] + (f":{source}" if source else "")}
    high, low = (nets["d"], nets["s"]) if top == "d" else (nets["s"], nets["d"])
    return {"name": name, "ng": ng, "top": top, "gate": device["g"], "gate_slot": gate, "high": high, "low": low}


def dummy(ng=2):
    return {"ng": ng, "dummy": True}


def matched(first, second, ng, r, top):
    # ABBA in row 0 and BAAB in row 1, each side's own nets on the slot that the other row leaves
    sides = {first: ("b", 1) if r == 0 else ("a", 2), second: ("a", 2) if r == 0 else ("b", 1)}
    units = {}
    for name, other in ((first, second), (second, first)):
        slot, gate = sides[name]
        own = {t: slot if DEVICES[name][t] != DEVICES[other][t] else "" for t in "ds"}
        shared_gate = DEVICES[name]["g"] == DEVICES[other]["g"]
        units[name] = unit(name, ng, top, own["d"], own["s"], 1 if shared_gate else gate)
    order = (first, second, second, first) if r == 0 else (second, first, first, second)
    return [dummy()] + [units[name] for name in order] + [dummy()]


def quarter(name, parts=4):
    ng = DEVICES[name]["ng"]
    if ng % parts:
        raise SystemExit(f"ota.py: {name} has {ng} fingers, which do not split into {parts} units")
    return ng // parts


def group_length(specs):
    return next(DEVICES[s["name"]]["length"] for s in specs if not s.get("dummy"))


def group_width(specs):
    length = group_length(specs)
    return sum(width(length, s["ng"]) for s in specs) + GAP * (len(specs) - 1)


def spans(specs, x):
    # x range of every unit of a group that starts at x
    length = group_length(specs)
    found = []
    for spec in specs:
        found.append((x, x + width(length, spec["ng"])))
        x = snap(x + width(length, spec["ng"]) + GAP)
    return found


def vias(cell, level, x0, y0, x1, y1, pitch=0.5, margin=0.2):
    # via array inside a rectangle covered on both metals
    x0, x1 = x0 + margin, x1 - margin
    y0, y1 = y0 + margin, y1 - margin
    if x1 - x0 < 0.19 or y1 - y0 < 0.19:
        raise SystemExit(f"ota.py: no room for via{level} at ({x0:.2f}, {y0:.2f})")
    columns = int((x1 - x0 - 0.19) / pitch) + 1
    rows = int((y1 - y0 - 0.19) / pitch) + 1
    left = (x0 + x1) / 2 - pitch * (columns - 1) / 2
    bottom = (y0 + y1) / 2 - pitch * (rows - 1) / 2
    for i in range(columns):
        for j in range(rows):
            box(cell, f"via{level}", left + pitch * i, bottom + pitch * j, 0.095)


def device(cell, kind, length, finger, ng, x, y):
    cell.add(gdstk.Reference(pcell(kind, w=f"{round(finger * ng, 3):g}u", l=f"{length:g}u", ng=ng), (x, y)))
    pitch = 0.38 + length
    strips = [x + 0.15 + pitch * i for i in range(ng + 1)]
    gates = [x + 0.34 + length / 2 + pitch * i for i in range(ng)]
    top = y + finger

    # gate bar above the channel
    for gate in gates:
        rect(cell, "poly", gate - length / 2, top, gate + length / 2, top + 0.3)
    bar0 = gates[0] - max(length / 2, 0.15)
    bar1 = gates[-1] + max(length / 2, 0.15)
    rect(cell, "poly", bar0, top + 0.25, bar1, top + 0.55)
    count = int((bar1 - bar0 - 0.3) / 0.4) + 1
    first = (bar0 + bar1) / 2 - 0.2 * (count - 1)
    for i in range(count):
        box(cell, "cont", first + 0.4 * i, top + 0.4, 0.08)
    rect(cell, "m1", bar0, top + 0.3, bar1, top + 0.5)
    return {"x0": x - 0.05, "x1": x + width(length, ng) + 0.05, "y": y, "top": top, "strips": strips,
            "bar": (bar0, bar1)}


def strip_vias(cell, strips, y0, y1):
    for strip in strips:
        y = y0
        while y <= y1 + 1e-6:
            via(cell, 1, strip, y)
            y += 0.6


def gate_vias(cell, geometry):
    bar0, bar1 = geometry["bar"]
    top = geometry["top"]
    count = max(int((bar1 - bar0 - 0.4) / 1.0) + 1, 1)
    first = (bar0 + bar1) / 2 - 0.5 * (count - 1)
    for i in range(count):
        via(cell, 1, first + i, top + 0.4)
    rect(cell, "m2", bar0 - 0.05, top + 0.2, bar1 + 0.05, top + 0.6)


def mos(cell, kind, length, finger, spec, x, y, tap_y):
    geometry = device(cell, kind, length, finger, spec["ng"], x, y)
    strips = geometry["strips"]
    x0, x1, top = geometry["x0"], geometry["x1"], geometry["top"]
    middle = y + finger / 2
    gate_vias(cell, geometry)

    # dummy with every terminal on one plate and the tap below
    if spec.get("dummy"):
        strip_vias(cell, strips, y + 0.45, top - 0.85)
        rect(cell, "m2", x0, tap_y - 0.3, x1, top + 0.6)
        for strip in strips[::2]:
            via(cell, 1, strip, tap_y)
        return geometry

    # sources and drains on metal2 plates of their own
    sources, drains = strips[0::2], strips[1::2]
    high, low = (drains, sources) if spec["top"] == "d" else (sources, drains)
    strip_vias(cell, low, y + 0.45, middle - 0.55)
    strip_vias(cell, high, middle + 0.55, top - 0.85)
    rect(cell, "m2", x0, y + 0.05, x1, middle - 0.15)
    rect(cell, "m2", x0, middle + 0.15, x1, top - 0.15)
    return geometry


def split(net):
    name, _, slot = net.partition(":")
    return name, slot


def clash(key, slot, other):
    # a half's full track meets both of its slots
    if key == "gate":
        return slot == other
    return slot == "" or other == "" or slot == other


def segments(placed, key):
    # runs of one net and slot, ended by another net at the same height
    runs = []
    for spec, geometry in placed:
        if spec.get("dummy"):
            continue
        net, slot = split(spec[key]) if key != "gate" else (spec["gate"], spec["gate_slot"])
        same = [run for run in runs if run["open"] and run["net"] == net and run["slot"] == slot]
        if same:
            same[-1]["x1"] = geometry["x1"]
            same[-1]["units"].append(geometry)
        else:
            runs.append({"net": net, "slot": slot, "x0": geometry["x0"], "x1": geometry["x1"], "units": [geometry],
                         "open": True})
        for run in runs:
            if run["open"] and run["net"] != net and clash(key, run["slot"], slot):
                run["open"] = False
    return runs


class Block:
    def __init__(self, name):
        self.cell = library.new_cell(name)
        self.tracks = []
        self.rings = []
        self.straps = []
        self.drawn = {}

    def track(self, net, x0, x1, y0, y1):
        rect(self.cell, "m3", x0, y0, x1, y1)
        self.tracks.append({"net": net, "x0": x0, "x1": x1, "y0": y0, "y1": y1})

    def row(self, groups, y, reach=None, spread=()):
        # groups of one length each, sharing the row's tracks, with reach taking a net's outer runs out
        # to the given x on the left and right
        units = [spec for specs, _ in groups for spec in specs if not spec.get("dummy")]
        kinds = {DEVICES[spec["name"]]["kind"] for spec in units}
        fingers = {DEVICES[spec["name"]]["finger"] for spec in units}
        if len(kinds) != 1 or len(fingers) != 1:
            raise SystemExit(f"ota.py: a row mixes {kinds} and fingers {fingers}")
        kind, finger = kinds.pop(), fingers.pop()
        tap_y = y - 1.5
        placed = []
        for specs, x in groups:
            length = group_length(specs)
            for spec in specs:
                placed.append((spec, mos(self.cell, kind, length, finger, spec, x, y, tap_y)))
                if not spec.get("dummy"):
                    self.drawn[spec["name"]] = self.drawn.get(spec["name"], 0) + spec["ng"]
                x = snap(x + width(length, spec["ng"]) + GAP)

        # interleaved nets run over their whole group, so both rows of a pair are wired alike
        runs = {key: segments(placed, key) for key in ("low", "high", "gate")}
        spread = [run for key in runs for run in runs[key] if run["net"] in spread]
        for run in spread:
            run["x0"] = min(other["x0"] for other in spread)
            run["x1"] = max(other["x1"] for other in spread)
        for net, (left, right) in (reach or {}).items():
            for key in runs:
                mine = sorted((run for run in runs[key] if run["net"] == net), key=lambda run: run["x0"])
                if mine and left is not None:
                    mine[0]["x0"] = min(mine[0]["x0"], left)
                if mine and right is not None:
                    mine[-1]["x1"] = max(mine[-1]["x1"], right)
        for key in runs:
            for one, two in itertools.combinations(runs[key], 2):
                if one["net"] != two["net"] and clash(key, one["slot"], two["slot"]) and \
                        one["x0"] < two["x1"] + SPACE and two["x0"] < one["x1"] + SPACE:
                    raise SystemExit(f"ota.py: {key} tracks of {one['net']} and {two['net']} meet at y = {y:.2f}")

        heights = halves(finger)
        for half in ("low", "high"):
            for run in runs[half]:
                y0, y1 = heights[(half, run["slot"])]
                self.track(run["net"], run["x0"], run["x1"], y + y0, y + y1)
                for geometry in run["units"]:
                    vias(self.cell, 2, geometry["x0"], y + y0, geometry["x1"], y + y1, pitch=0.8)

        top = y + finger
        slots = gate_slots(finger)
        for run in runs["gate"]:
            y0, y1 = slots[run["slot"]]
            self.track(run["net"], run["x0"], run["x1"], y + y0, y + y1)
            for geometry in run["units"]:
                bar0, bar1 = geometry["bar"]
                if run["slot"] == 1:
                    vias(self.cell, 2, bar0 - 0.05, top + 0.2, bar1 + 0.05, top + 0.6, margin=0.1)
                    continue
                count = max(int((bar1 - bar0 - 0.6) / 2.5) + 1, 1)
                first = (bar0 + bar1) / 2 - 1.25 * (count - 1)
                for i in range(count):
                    riser = first + 2.5 * i
                    rect(self.cell, "m2", riser - 0.3, top + 0.2, riser + 0.3, y + y1)
                    vias(self.cell, 2, riser - 0.3, y + y0, riser + 0.3, y + y1, margin=0.1)
        return {"y": y, "finger": finger, "gates": max(spec["gate_slot"] for spec in units),
                "units": [(spec, geometry) for spec, geometry in placed if not spec.get("dummy")]}

    def ring(self, kind, net, x0, x1, rows):
        # tie strips under every row and over the top one, joined at both ends
        tap = "ntap1" if kind == "pmos" else "ptap1"
        over = max(row["y"] + row["finger"] + GATE_HEIGHT[row["gates"]] + 1.0 for row in rows)
        strips = sorted([row["y"] - 2.0 for row in rows] + [over])
        length = round(x1 - x0, 2)
        for y in strips:
            self.cell.add(gdstk.Reference(pcell(tap, w=f"{length:g}u", l="1u"), (x0, y)))
        sides = []
        for lower, upper in zip(strips, strips[1:]):
            bottom, height = lower + 1.45, round(upper - lower - 1.9, 2)
            for x in (x0, x1 - 1.0):
                self.cell.add(gdstk.Reference(pcell(tap, w="1u", l=f"{height:g}u"), (x, bottom)))
                rect(self.cell, "m1", x + 0.2, lower + 0.5, x + 0.8, upper + 0.5)
                sides.append((x, bottom, bottom + height))
        if kind == "pmos":
            rect(self.cell, "nwell", x0 - 0.6, strips[0] - 0.6, x1 + 0.6, strips[-1] + 1.6)
        self.rings.append({"net": net, "sides": sides, "x0": x0, "x1": x1, "y0": strips[0], "y1": strips[-1] + 1.0})
        return strips

    def tie_rings(self):
        # ring ties where a track of the ring's net crosses a side
        for ring in self.rings:
            for x, bottom, top in ring["sides"]:
                for track in self.tracks:
                    if track["net"] != ring["net"] or track["x0"] > x or track["x1"] < x + 1.0:
                        continue
                    if track["y0"] < bottom or track["y1"] > top:
                        continue
                    rect(self.cell, "m2", x + 0.1, track["y0"], x + 0.9, track["y1"])
                    vias(self.cell, 1, x + 0.1, track["y0"], x + 0.9, track["y1"], pitch=0.6, margin=0.2)
                    vias(self.cell, 2, x + 0.1, track["y0"], x + 0.9, track["y1"], pitch=0.6, margin=0.2)

    def jog(self, net, x0, x1, y, wide=0.6):
        # a metal3 link between two straps in the gap between rows
        self.track(net, min(x0, x1) - 0.6, max(x0, x1) + 0.6, y - wide / 2, y + wide / 2)

    def strap(self, net, x, wide, least=2, low=None, high=None):
        # metal4 across every track of the net that it crosses, stretched to low and high if given
        return strap(self.cell, self.tracks, self.straps, net, x, wide, least, low, high)


def strap(cell, tracks, straps, net, x, wide, least=2, low=None, high=None):
    x0, x1 = x - wide / 2, x + wide / 2
    hits = [t for t in tracks if t["net"] == net and t["x0"] <= x0 - 0.1 and t["x1"] >= x1 + 0.1]
    if len(hits) < least:
        raise SystemExit(f"ota.py: strap for {net} at x = {x:.2f} um meets {len(hits)} tracks, not {least}")
    y0 = min([t["y0"] for t in hits] + ([low] if low is not None else []))
    y1 = max([t["y1"] for t in hits] + ([high] if high is not None else []))
    rect(cell, "m4", x0, y0, x1, y1)
    for t in hits:
        vias(cell, 3, x0, t["y0"], x1, t["y1"])
    found = {"net": net, "x0": x0, "x1": x1, "y0": y0, "y1": y1}
    straps.append(found)
    return found


def placed_side(shapes, ox, oy, mirrored):
    # a booster cell's shapes in the top cell, the b side's mirrored about the axis and renamed
    moved = []
    for shape in shapes:
        if mirrored:
            x0, x1, net = -(ox + shape["x1"]), -(ox + shape["x0"]), twin(shape["net"])
        else:
            x0, x1, net = ox + shape["x0"], ox + shape["x1"], shape["net"]
        moved.append({**shape, "net": net, "x0": x0, "x1": x1, "y0": oy + shape["y0"], "y1": oy + shape["y1"]})
    return moved


def centred(specs):
    return snap(-group_width(specs) / 2)


def core(block, channel):
    # pmos sources and cascodes, the input pair between the tail halves, nmos cascodes over the fold
    # sources, each pair ABBA over BAAB
    rows = {}
    y = 0.0
    for name, device, gates in (("src0", "xsrca", 1), ("src1", "xsrca", 1), ("cas0", "xcaspa", 2),
                                ("cas1", "xcaspa", 2), ("pair0", "xinp", 2), ("pair1", "xinp", 2),
                                ("ncas0", "xcasna", 2), ("ncas1", "xcasna", 2), ("fold0", "xfolda", 1),
                                ("fold1", "xfolda", 1)):
        if name in ("pair0", "ncas0"):
            y -= GROUP_GAP + 1.0
        y -= DEVICES[device]["finger"] + GATE_HEIGHT[gates]
        rows[name] = y
        y -= ROW_GAP

    sources = [matched("xsrca", "xsrcb", quarter("xsrca"), r, "s") for r in (0, 1)]
    cascodes = [matched("xcaspa", "xcaspb", quarter("xcaspa"), r, "s") for r in (0, 1)]
    pair_rows = [matched("xinp", "xinn", quarter("xinp"), r, "d") for r in (0, 1)]
    # the nmos cascodes start with the b side on top, so that their lower row faces the fold sources'
    # gate track with fb and not fa, which brings fa and fb within 0.2 fF of each other
    nmos_cascodes = [matched("xcasnb", "xcasna", quarter("xcasna"), r, "d") for r in (0, 1)]
    folds = [matched("xfolda", "xfoldb", quarter("xfolda"), r, "d") for r in (0, 1)]
    tail = [dummy(), unit("xtail", quarter("xtail"), "s"), dummy()]

    pmos_x1 = snap(max(group_width(sources[0]), group_width(cascodes[0])) / 2 + 2.0)
    nmos_x1 = snap(max(group_width(nmos_cascodes[0]), group_width(folds[0])) / 2 + 2.0)
    pair_ring = snap(group_width(pair_rows[0]) / 2 + 2.0)
    tail_x = snap(pair_ring + GROUP_GAP + 2.0)
    tail_x1 = snap(tail_x + group_width(tail) + 2.0)
    edge = tail_x1 + 0.5
    x = channel(max(pmos_x1, nmos_x1))

    def out(net, *nets):
        # a core net's tracks out to its bus, on its own side of the axis
        found = {}
        for name in (net, *nets):
            bus = x[name] - BUS / 2 - 0.2 if x[name] < 0 else x[name] + BUS / 2 + 0.2
            found[name] = (bus, None) if bus < 0 else (None, bus)
        return found

    def both(net):
        return {net: (x[net] - BUS / 2 - 0.2, -x[net] + BUS / 2 + 0.2)}

    placed = {}
    for r in (0, 1):
        placed[f"src{r}"] = block.row([(sources[r], centred(sources[r]))], rows[f"src{r}"],
                                      {**both("vdd"), **both("vbp"), **out("pa", "pb")}, ("pa", "pb"))
        placed[f"cas{r}"] = block.row([(cascodes[r], centred(cascodes[r]))], rows[f"cas{r}"], out("gpa", "gpb"),
                                      ("pa", "pb", "outn", "outp", "gpa", "gpb"))
    block.ring("pmos", "vdd", -pmos_x1, pmos_x1, [placed["src0"], placed["src1"], placed["cas0"], placed["cas1"]])

    for r in (0, 1):
        groups = [(tail, -tail_x - group_width(tail)), (pair_rows[r], centred(pair_rows[r])), (tail, tail_x)]
        placed[f"pair{r}"] = block.row(groups, rows[f"pair{r}"], {"vdd": (-edge - 0.2, edge + 0.2)},
                                       ("inp", "inn", "fa", "fb"))
    pair_height = [placed["pair0"], placed["pair1"]]
    block.ring("pmos", "tail", -pair_ring, pair_ring, pair_height)
    block.ring("pmos", "vdd", -tail_x1, -tail_x + 2.0, pair_height)
    block.ring("pmos", "vdd", tail_x - 2.0, tail_x1, pair_height)

    # the outputs leave the nmos cascodes for a strap in the gap beside the pair's well
    outputs = pair_ring + GROUP_GAP / 2
    for r in (0, 1):
        placed[f"ncas{r}"] = block.row([(nmos_cascodes[r], centred(nmos_cascodes[r]))], rows[f"ncas{r}"],
                                       {**out("fa", "fb", "gna", "gnb"), "outn": (-outputs - 1.5, None),
                                        "outp": (None, outputs + 1.5)},
                                       ("fa", "fb", "outn", "outp", "gna", "gnb"))
    for r in (0, 1):
        placed[f"fold{r}"] = block.row([(folds[r], centred(folds[r]))], rows[f"fold{r}"], both("vss"), ("fa", "fb"))
    block.ring("nmos", "vss", -nmos_x1, nmos_x1, [placed["ncas0"], placed["ncas1"], placed["fold0"], placed["fold1"]])
    block.tie_rings()

    # metal4 straps between rows, mirrored about the axis
    ports = {}
    for left, right, at, wide in (
        ("pa", "pb", 26.0, 1.5), ("pa", "pb", 12.0, 1.5),
        ("outn", "outp", outputs, 1.5),
        ("tail", "tail", 66.0, 1.5), ("tail", "tail", 13.0, 1.0),
        ("fa", "fb", 4.0, 1.2), ("fa", "fb", 10.0, 1.2),
        ("inp", "inn", 7.0, 1.0),
        ("vcmc", "vcmc", 25.0, 1.0),
    ):
        for net, sign in ((left, -1), (right, 1)):
            found = block.strap(net, sign * at, wide)
            ports.setdefault(net, ((found["x0"] + found["x1"]) / 2, (found["y0"] + found["y1"]) / 2))
    return ports, rows


def shifted(positions, edge):
    # local x with the cell's inner edge at zero
    return {key: snap(x - edge) for key, x in positions.items()}


def pboost(reach):
    # the a side's pmos cascode booster with its inner side to the right, and the straps on which its
    # shared nets leave the cell
    block = Block("ota_pboost")
    half = {name: DEVICES[name]["ng"] // 2 for name in ("xbptaila", "xbnbp", "xrefps", "xrefpf", "xbnbn", "xrefns")}

    # the loads and the cascodes share the boundary between their two devices, and the pair sits under it
    loads = [dummy(), unit("xbpsda", DEVICES["xbpsda"]["ng"], "s"), unit("xbpsoa", DEVICES["xbpsoa"]["ng"], "s"),
             dummy()]
    upper = [dummy(), unit("xrefpf", half["xrefpf"], "d", source="b"),
             unit("xrefps", half["xrefps"], "s", drain="b", gate=2),
             unit("xbnbp", half["xbnbp"], "s", drain="b", gate=2),
             unit("xbpcda", DEVICES["xbpcda"]["ng"], "s", drain="b"),
             unit("xbpcoa", DEVICES["xbpcoa"]["ng"], "s", drain="a"), dummy()]
    pair = matched("xbpina", "xbprefa", DEVICES["xbpina"]["ng"] // 2, 0, "d")
    mirror = [dummy(), unit("xbpmoa", DEVICES["xbpmoa"]["ng"], "d"), unit("xbpmda", DEVICES["xbpmda"]["ng"], "d")]
    tails = [[dummy(1), unit("xbptaila", half["xbptaila"], "d"), unit(extra, half[extra], "d"), dummy(1)]
             for extra in ("xbnbn", "xrefns")]

    x = {"loads": -group_width(loads)}
    boundary = (spans(loads, x["loads"])[1][1] + spans(loads, x["loads"])[2][0]) / 2
    x["upper"] = boundary - (spans(upper, 0.0)[4][1] + spans(upper, 0.0)[5][0]) / 2
    x["pair"] = boundary - group_width(pair) / 2
    x["mirror"] = x["pair"] - GAP - group_width(mirror)
    x["tails"] = boundary - (spans(tails[0], 0.0)[1][0] + spans(tails[0], 0.0)[1][1]) / 2
    x["left"] = min(x.values()) - 2.0
    x["right"] = max(x["loads"] + group_width(loads), x["upper"] + group_width(upper), x["pair"] + group_width(pair),
                     x["tails"] + group_width(tails[0])) + 2.0
    x["vss"], x["vrefp"] = x["left"] - 1.6, x["left"] - 3.1
    x["boundary"] = boundary
    x = shifted(x, x["right"] + 0.6)

    rows = stacked((("tail1", DEVICES["xbptaila"]["finger"], 1), ("tail0", DEVICES["xbptaila"]["finger"], 1),
                    ("pair", DEVICES["xbpina"]["finger"], 2), ("upper", DEVICES["xbpcoa"]["finger"], 2),
                    ("loads", DEVICES["xbpsoa"]["finger"], 1)), "upper")

    margin = {net: (x[net] - 0.6, None) for net in ("vss", "vrefp")}
    vss = {"vss": (x["vss"] - 0.6, x["right"] + 0.2)}
    placed = {
        "tail1": block.row([(tails[1], x["tails"])], rows["tail1"],
                           {**vss, "vbnb": (None, reach["vbnb"]), "vrefn": (None, reach["vrefn"])}),
        "tail0": block.row([(tails[0], x["tails"])], rows["tail0"], {**vss, "vbnb": (None, reach["vbnb"])}),
        "pair": block.row([(mirror, x["mirror"]), (pair, x["pair"])], rows["pair"],
                          {**margin, "vrefp": (x["vrefp"] - 0.6, reach["vrefp"])}, ("bpoa", "bpda", "pa", "vrefp")),
    }
    bpmo = next((g["x0"] + g["x1"]) / 2 for spec, g in placed["pair"]["units"] if spec["name"] == "xbpmoa")
    placed["upper"] = block.row([(upper, x["upper"])], rows["upper"],
                                {**margin, "gpa": (bpmo - 0.6, None), "vbpc": (None, reach["vbpc"])})
    placed["loads"] = block.row([(loads, x["loads"])], rows["loads"], {"vdd": (x["left"] - 0.2, x["right"] + 0.2)})
    block.ring("nmos", "vss", x["left"], x["right"], [placed["tail1"], placed["tail0"], placed["pair"]])
    block.ring("pmos", "vdd", x["left"], x["right"], [placed["upper"], placed["loads"]])
    block.tie_rings()

    def over(row, name):
        return next((g["x0"] + g["x1"]) / 2 for spec, g in placed[row]["units"] if spec["name"] == name)

    # straps inside the cell, with bpma crossing on metal3 in the gap above the pmos rows
    labels, links = {}, {}
    cd, co = over("upper", "xbpcda"), over("upper", "xbpcoa")
    labels["bpda"] = block.strap("bpda", cd, 0.8, least=3)
    labels["bpoa"] = block.strap("bpoa", co, 0.8, least=3)
    labels["bpta"] = block.strap("bpta", x["boundary"], 0.8, least=3)
    links["pa"] = block.strap("pa", x["boundary"] + 2.1, 0.6, least=1)
    links["gpa"] = block.strap("gpa", bpmo, 0.6)
    bpmd = over("pair", "xbpmda")
    block.jog("bpma", cd - 1.8, bpmd, rows["pair"] - 3.6)
    labels["bpma"] = block.strap("bpma", cd - 1.8, 0.6)
    block.strap("bpma", bpmd, 0.6, least=3)
    refps = next(g for spec, g in placed["upper"]["units"] if spec["name"] == "xrefps")
    block.strap("vbnb", over("upper", "xbnbp"), 0.6, least=3)
    block.strap("vbnb", over("tail0", "xbnbn"), 0.8, least=3)
    links["vdd"] = block.strap("vdd", (refps["x0"] + refps["x1"]) / 2, 0.8)
    links["vbp"] = block.strap("vbp", refps["x1"] + 0.45, 0.6)
    links["vss"] = block.strap("vss", x["vss"], 0.8, least=4)
    block.strap("vrefp", x["vrefp"], 0.8)
    return block, labels, links, rows


def nboost(reach):
    # the a side's nmos cascode booster with its clamp, inner side to the right
    block = Block("ota_nboost")
    tail = DEVICES["xbntaila"]["ng"] // 2
    lower = [dummy(), unit("xbntaila", tail, "s"), unit("xbnkrefa", DEVICES["xbnkrefa"]["ng"], "s"), dummy()]
    middle = [dummy(), unit("xbntaila", tail, "s"), dummy()]
    pair = matched("xbnina", "xbnrefa", DEVICES["xbnina"]["ng"] // 2, 0, "s")

    # the mirror's diode under the pair's first unit, so that bnma drops straight onto it
    mirror = [dummy(1), unit("xbnmda", DEVICES["xbnmda"]["ng"], "d", drain="b", source="a"),
              unit("xbnmoa", DEVICES["xbnmoa"]["ng"], "d", drain="a", source="a"), dummy(1)]
    replica = [unit("xrefnf", DEVICES["xrefnf"]["ng"] // 2, "d", drain="b", source="b"), dummy(1)]
    clamp = [dummy(1), unit("xbnsensea", DEVICES["xbnsensea"]["ng"], "d", drain="a", source="a")]
    inject = [unit("xbninjecta", DEVICES["xbninjecta"]["ng"], "d", drain="b", source="b", gate=2), dummy(1)]

    x = {"lower": -group_width(lower)}
    tail_span = spans(lower, x["lower"])[1]
    x["pair"] = (tail_span[0] + tail_span[1]) / 2 - group_width(pair) / 2
    first = spans(pair, x["pair"])[1]
    diode = spans(mirror, 0.0)[1]
    x["mirror"] = first[0] + 0.6 - (diode[0] + diode[1]) / 2
    x["replica"] = x["mirror"] + group_width(mirror) + GAP
    x["inject"] = -group_width(inject)
    x["clamp"] = x["inject"] - GAP - group_width(clamp)
    x["tail"] = tail_span[0] + 1.0
    x["left"] = min(x.values()) - 2.0
    x["right"] = max(0.0, x["replica"] + group_width(replica)) + 2.0

    # gna and vdd gather on spines beside the ring
    x["gna"], x["vdd"] = x["right"] + 1.4, x["right"] + 2.8
    x = shifted(x, x["vdd"] + 1.0)

    rows = stacked((("pair", DEVICES["xbnina"]["finger"], 2), ("middle", DEVICES["xbntaila"]["finger"], 1),
                    ("lower", DEVICES["xbntaila"]["finger"], 1), ("mirror", DEVICES["xbnmda"]["finger"], 1),
                    ("clamp", DEVICES["xbnsensea"]["finger"], 2)), "mirror")

    spine = {net: (None, x[net] + 0.6) for net in ("gna", "vdd")}
    vdd = {"vdd": (x["left"] - 0.2, x["vdd"] + 0.6)}
    vss = {"vss": (x["left"] - 0.2, x["right"] + 0.2)}

    def out(*nets):
        return {net: (None, reach[net]) for net in nets}

    placed = {
        "pair": block.row([(pair, x["pair"])], rows["pair"], {"gna": spine["gna"], **out("vrefn")},
                          ("gna", "bnma", "fa", "vrefn")),
        "middle": block.row([(middle, x["lower"])], rows["middle"], vdd),
        "lower": block.row([(lower, x["lower"])], rows["lower"], {**vdd, **out("bnka")}),
        "mirror": block.row([(mirror, x["mirror"]), (replica, x["replica"])], rows["mirror"],
                            {**vss, **spine, **out("vrefn", "vbnc")}),
        "clamp": block.row([(clamp, x["clamp"]), (inject, x["inject"])], rows["clamp"],
                           {**vss, **spine, **out("bnka")}),
    }
    block.ring("pmos", "vdd", x["left"], x["right"], [placed["pair"], placed["middle"], placed["lower"]])
    block.ring("nmos", "vss", x["left"], x["right"], [placed["mirror"], placed["clamp"]])
    block.tie_rings()

    labels, links = {}, {}
    diode_x = next((g["x0"] + g["x1"]) / 2 for spec, g in placed["mirror"]["units"] if spec["name"] == "xbnmda")
    labels["bnma"] = block.strap("bnma", diode_x, 0.8, least=3)
    units = [g for spec, g in placed["pair"]["units"]]
    labels["bnta"] = block.strap("bnta", (units[1]["x0"] + units[1]["x1"]) / 2, 1.0, least=3)
    block.strap("bnta", (units[2]["x0"] + units[2]["x1"]) / 2, 1.0, least=3)
    links["fa"] = block.strap("fa", (units[3]["x0"] + units[3]["x1"]) / 2, 0.6, least=1)
    links["vbp"] = block.strap("vbp", x["tail"], 0.6)
    links["vss"] = block.strap("vss", x["left"] + 1.6, 0.8)
    links["gna"] = block.strap("gna", x["gna"], 0.8, least=4)
    links["vdd"] = block.strap("vdd", x["vdd"], 0.8, least=4)
    return block, labels, links, rows


def check(shapes, layer):
    # different nets on one metal must keep 0.21 um apart
    for one, two in itertools.combinations(shapes, 2):
        if one["net"] == two["net"]:
            continue
        if one["x0"] < two["x1"] + 0.21 and two["x0"] < one["x1"] + 0.21 and \
                one["y0"] < two["y1"] + 0.21 and two["y0"] < one["y1"] + 0.21:
            raise SystemExit(f"ota.py: {layer} of {one['net']} and {two['net']} meet near "
                             f"({one['x0']:.2f}, {one['y0']:.2f})")


def counted(core_block, cells):
    # every schematic device drawn with all its fingers, the b booster as the a one's mirror
    drawn = dict(core_block.drawn)
    for block in cells:
        for name, fingers in block.drawn.items():
            other = twin_device(name)
            if other != name and [DEVICES[other][t] for t in "dgsb"] != [twin(DEVICES[name][t]) for t in "dgsb"]:
                raise SystemExit(f"ota.py: {other} is not the mirror of {name} in spice/ota.spice")
            drawn[name] = drawn.get(name, 0) + fingers
            drawn[other] = drawn.get(other, 0) + fingers
    wrong = {name: (drawn.get(name, 0), device["ng"]) for name, device in DEVICES.items()
             if drawn.get(name, 0) != device["ng"]}
    if wrong:
        raise SystemExit(f"ota.py: fingers drawn and in the schematic differ: {wrong}")
    for name, device in DEVICES.items():
        well = "tail" if name in ("xinp", "xinn") else "vdd" if device["kind"] == "pmos" else "vss"
        if device["b"] != well:
            raise SystemExit(f"ota.py: {name} has its body on {device['b']}, the layout puts it on {well}")


def build():
    top = Block("ota")
    cell = top.cell
    where = {}

    def channel(inner):
        # bus x of every net, a side and shared nets on the left, b side on the right
        for i, nets in enumerate(COLUMNS):
            for net in nets:
                where[net] = -snap(inner + 1.5 + PITCH * i)
                if twin(net) != net:
                    where[twin(net)] = -where[net]
        return where

    ports, core_rows = core(top, channel)
    outer = min(where.values()) - BUS / 2 - 1.0
    reach = {net: x + BUS / 2 + 0.2 - outer for net, x in where.items() if x < 0}

    # boosters beside the buses, the pmos one with its foot level with the pmos cascodes and the nmos one
    # with its head level with the upper nmos cascode row
    sides = []
    for make, row, anchor in ((pboost, "loads", "cas1"), (nboost, "pair", "ncas0")):
        block, labels, links, rows = make(reach)
        oy = core_rows[anchor] - rows[row]
        cell.add(gdstk.Reference(block.cell, (outer, oy)))
        cell.add(gdstk.Reference(block.cell, (-outer, oy), rotation=math.pi, x_reflection=True))
        sides.append((block, labels, links, oy))

    tracks = list(top.tracks)
    straps = list(top.straps)
    for block, _, _, oy in sides:
        for mirrored in (False, True):
            tracks += placed_side(block.tracks, outer, oy, mirrored)
            straps += placed_side(block.straps, outer, oy, mirrored)

    # cross links of the shared booster nets, over the top and under the bottom
    high = max(t["y1"] for t in tracks) + 1.0
    low = min(t["y0"] for t in tracks) - 1.0
    for nets, base, step in ((CROSS_TOP, high, 1.4), (CROSS_BOTTOM, low, -1.4)):
        for i, net in enumerate(nets):
            y = base + step * i + (0.4 if step > 0 else -0.4)
            top.track(net, where[net] - BUS / 2 - 0.3, -where[net] + BUS / 2 + 0.3, y - 0.4, y + 0.4)
            tracks.append(top.tracks[-1])

    # a booster's shared nets reach their buses on metal5, each at its own height
    links = []
    for block, _, found, oy in sides:
        taken = []
        for net, shape in found.items():
            centre = oy + (shape["y0"] + shape["y1"]) / 2
            steps = int((shape["y1"] - shape["y0"] - 1.0) / 0.2) + 1
            heights = sorted((oy + shape["y0"] + 0.5 + 0.2 * i for i in range(steps)), key=lambda y: abs(y - centre))
            y = next((y for y in heights if all(abs(y - other) > 1.3 for other in taken)), None)
            if y is None:
                raise SystemExit(f"ota.py: no height left for the metal5 link of {net}")
            taken.append(y)
            links.append((net, outer + (shape["x0"] + shape["x1"]) / 2, shape["x1"] - shape["x0"], y))
    reach_y = {}
    for net, _, _, y in links:
        reach_y.setdefault(net, []).append(y)

    # the buses
    buses = {}
    for nets in COLUMNS:
        for net in nets:
            ends = reach_y.get(net, [])
            low, high = (min(ends) - 0.5, max(ends) + 0.5) if ends else (None, None)
            for name, x in ((net, where[net]), (twin(net), -where[net])):
                buses[name] = strap(cell, tracks, straps, name, x, BUS, low=low, high=high)

    wires = []
    for net, x, wide, y in links:
        for name, at, bus in ((net, x, where[net]), (twin(net), -x, -where[net])):
            x0, x1 = (at - wide / 2, bus + BUS / 2) if at < bus else (bus - BUS / 2, at + wide / 2)
            rect(cell, "m5", x0, y - 0.4, x1, y + 0.4)
            wires.append({"net": name, "x0": x0, "x1": x1, "y0": y - 0.4, "y1": y + 0.4})
            vias(cell, 4, at - wide / 2, y - 0.4, at + wide / 2, y + 0.4)
            vias(cell, 4, bus - BUS / 2, y - 0.4, bus + BUS / 2, y + 0.4)
    check(tracks, "metal3")
    check(straps, "metal4")
    check(wires, "metal5")
    counted(top, [block for block, _, _, _ in sides])

    # port labels, then every inner net by its schematic name
    def middle(shape):
        return (shape["x0"] + shape["x1"]) / 2, (shape["y0"] + shape["y1"]) / 2

    for net in ("vdd", "vss", "vbp", "vbpc", "vbnc"):
        label(cell, 4, net, *middle(buses[net]))
    for net in ("inp", "inn", "outn", "outp", "vcmc", "fa", "fb", "pa", "pb", "tail"):
        label(cell, 4, net, *ports[net])
    for net in ("gna", "gpa", "vbnb", "vrefn", "vrefp", "bnka"):
        label(cell, 4, net, *middle(buses[net]))
        if twin(net) != net:
            label(cell, 4, twin(net), *middle(buses[twin(net)]))
    for block, labels, _, oy in sides:
        for net, shape in labels.items():
            x, y = middle(shape)
            label(cell, 4, net, outer + x, oy + y)
            label(cell, 4, twin(net), -(outer + x), oy + y)
    return cell


def main():
    cell = build()
    (low_x, low_y), (high_x, high_y) = cell.bounding_box()
    finish(cell, "ota", 800, round(800 * (high_y - low_y) / (high_x - low_x)))


if __name__ == "__main__":
    main()
