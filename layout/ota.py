import gdstk

from draw import box, finish, label, pcell, rect, snap, start, via

library = start("ota")

GAP = 1.0
GROUP_GAP = 3.5
FINGER = 10.0

# track heights over the channel, a whole half or one of its two slots
HALF = {
    ("low", ""): (0.1, 4.8), ("low", "a"): (0.1, 2.3), ("low", "b"): (2.6, 4.8),
    ("high", ""): (5.2, 9.8), ("high", "a"): (5.2, 7.35), ("high", "b"): (7.65, 9.8),
}
GATE_SLOT = {1: (10.15, 11.15), 2: (11.5, 12.5)}
GATE_HEIGHT = {1: 1.15, 2: 2.5}

# input pair rows (a is xinp, b is xinn)
PAIR = ["abba", "baab"]
PAIR_FINGERS = 8
TAIL_FINGERS = 56
SPREAD = ("inp", "inn", "fa", "fb")


def unit(ng, gate, drain, source, flip=False, gate_slot=1):
    # a net such as "fa:b" sits on slot b of its half
    high, low = (source, drain) if flip else (drain, source)
    return {"ng": ng, "gate": gate, "gate_slot": gate_slot, "high": high, "low": low, "flip": flip}


def dummy(ng=2):
    return {"ng": ng, "dummy": True}


def width(length, ng):
    return 0.3 + (0.38 + length) * ng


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


def device(cell, kind, length, ng, x, y):
    cell.add(gdstk.Reference(pcell(kind, w=f"{FINGER * ng:g}u", l=f"{length:g}u", ng=ng), (x, y)))
    pitch = 0.38 + length
    strips = [x + 0.15 + pitch * i for i in range(ng + 1)]
    gates = [x + 0.34 + length / 2 + pitch * i for i in range(ng)]
    top = y + FINGER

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


def mos(cell, kind, length, spec, x, y, tap_y):
    geometry = device(cell, kind, length, spec["ng"], x, y)
    strips = geometry["strips"]
    x0, x1, top = geometry["x0"], geometry["x1"], geometry["top"]
    gate_vias(cell, geometry)

    # dummy with every terminal on one plate and the tap below
    if spec.get("dummy"):
        strip_vias(cell, strips, y + 0.45, y + 9.15)
        rect(cell, "m2", x0, tap_y - 0.3, x1, top + 0.6)
        for strip in strips[::2]:
            via(cell, 1, strip, tap_y)
        return geometry

    # sources and drains on metal2 plates of their own
    sources, drains = strips[0::2], strips[1::2]
    low, high = (drains, sources) if spec["flip"] else (sources, drains)
    strip_vias(cell, low, y + 0.45, y + 4.45)
    strip_vias(cell, high, y + 5.55, y + 9.15)
    rect(cell, "m2", x0, y + 0.05, x1, y + 4.85)
    rect(cell, "m2", x0, y + 5.15, x1, top - 0.15)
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
    for index, (spec, geometry) in enumerate(placed):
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
    def __init__(self):
        self.cell = library.new_cell("ota")
        self.tracks = []
        self.rings = []

    def track(self, net, x0, x1, y0, y1):
        rect(self.cell, "m3", x0, y0, x1, y1)
        self.tracks.append({"net": net, "x0": x0, "x1": x1, "y0": y0, "y1": y1})

    def row(self, kind, groups, y, tap_y, reach=None, spread=()):
        # groups of one length each, sharing the row's tracks
        placed = []
        for length, specs, x in groups:
            for spec in specs:
                placed.append((spec, mos(self.cell, kind, length, spec, x, y, tap_y)))
                x = snap(x + width(length, spec["ng"]) + GAP)

        # interleaved nets run over their whole group, so both pair rows are wired alike
        runs = {key: segments(placed, key) for key in ("low", "high", "gate")}
        spread = [run for key in runs for run in runs[key] if run["net"] in spread]
        for run in spread:
            run["x0"] = min(other["x0"] for other in spread)
            run["x1"] = max(other["x1"] for other in spread)

        for half in ("low", "high"):
            for run in runs[half]:
                y0, y1 = HALF[(half, run["slot"])]
                x0, x1 = run["x0"], run["x1"]
                if reach and run["net"] in reach:
                    # out to the edge on the run's own side
                    if x0 < 0:
                        x0 = min(x0, -reach[run["net"]])
                    if x1 > 0:
                        x1 = max(x1, reach[run["net"]])
                self.track(run["net"], x0, x1, y + y0, y + y1)
                for geometry in run["units"]:
                    vias(self.cell, 2, geometry["x0"], y + y0, geometry["x1"], y + y1, pitch=0.8)

        top = y + FINGER
        for run in runs["gate"]:
            y0, y1 = GATE_SLOT[run["slot"]]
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
        return placed

    def ring(self, kind, net, x0, x1, rows):
        # tie strips under every row and over the top one, joined at both ends
        tap = "ntap1" if kind == "pmos" else "ptap1"
        over = max(y + FINGER + GATE_HEIGHT[gates] + 1.0 for y, gates in rows)
        strips = sorted([y - 2.0 for y, _ in rows] + [over])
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
        self.rings.append({"net": net, "sides": sides})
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

    def strap(self, net, x, wide):
        # metal4 across every track of the net that it crosses
        x0, x1 = x - wide / 2, x + wide / 2
        hits = [t for t in self.tracks if t["net"] == net and t["x0"] <= x0 - 0.1 and t["x1"] >= x1 + 0.1]
        if len(hits) < 2:
            raise SystemExit(f"ota.py: strap for {net} at x = {x:.2f} um meets {len(hits)} track")
        low = min(t["y0"] for t in hits)
        high = max(t["y1"] for t in hits)
        rect(self.cell, "m4", x0, low, x1, high)
        for t in hits:
            vias(self.cell, 3, x0, t["y0"], x1, t["y1"])
        return low, high


def centred(length, specs):
    return snap(-(sum(width(length, s["ng"]) for s in specs) + GAP * (len(specs) - 1)) / 2)


def build():
    block = Block()
    cell = block.cell

    # pmos sources over pmos cascodes, one vdd well
    sources = [dummy(), unit(64, "vbp", "pa", "vdd", flip=True), unit(64, "vbp", "pb", "vdd", flip=True), dummy()]
    cascodes = [dummy(), unit(64, "vbpc", "outn", "pa", flip=True), unit(64, "vbpc", "outp", "pb", flip=True),
                dummy()]
    pmos_width = -2 * centred(0.5, sources)
    pmos_x1 = snap(pmos_width / 2 + 2.0)

    # input pair between the tail halves, which share its tail track
    pair_rows = []
    for r, pattern in enumerate(PAIR):
        plus_slot, minus_slot = (1, 2) if r == 0 else (2, 1)
        fa, fb = ("fa:b", "fb:a") if r == 0 else ("fa:a", "fb:b")
        devices = {"a": unit(PAIR_FINGERS, "inp", fa, "tail", gate_slot=plus_slot),
                   "b": unit(PAIR_FINGERS, "inn", fb, "tail", gate_slot=minus_slot)}
        pair_rows.append([dummy()] + [devices[letter] for letter in pattern] + [dummy()])
    pair_x0 = centred(0.25, pair_rows[0])
    pair_ring = snap(-pair_x0 + 2.0)
    tail = [dummy(), unit(TAIL_FINGERS, "vbp", "tail", "vdd", flip=True), dummy()]
    tail_width = -2 * centred(0.5, tail)
    tail_x1 = snap(pair_ring + GROUP_GAP + tail_width + 4.0)
    edge = tail_x1 + 0.5

    # nmos cascodes over fold sources
    folds = [dummy(), unit(44, "vcmc", "fa", "vss"), unit(44, "vcmc", "fb", "vss"), dummy()]
    nmos_cascodes = [dummy(), unit(32, "vbnc", "outn", "fa"), unit(32, "vbnc", "outp", "fb"), dummy()]
    nmos_x1 = snap(-centred(1.0, folds) + 2.0)

    # rows top to bottom, each tap strip 2 um under its channel
    rows = {}
    y = 0.0
    for name, gates in (("sources", 1), ("cascodes", 1), ("pair0", 2), ("pair1", 2), ("ncascodes", 1),
                        ("folds", 1)):
        if name in ("pair0", "ncascodes"):
            y -= GROUP_GAP + 1.0
        y -= FINGER + GATE_HEIGHT[gates]
        rows[name] = (y, gates)
        y -= 3.0

    def place(name, kind, groups, reach=None, spread=()):
        base = rows[name][0]
        return block.row(kind, groups, base, base - 1.5, reach, spread)

    place("sources", "pmos", [(0.5, sources, centred(0.5, sources))], {"vdd": edge + 0.2})
    place("cascodes", "pmos", [(0.5, cascodes, centred(0.5, cascodes))])
    block.ring("pmos", "vdd", -pmos_x1, pmos_x1, [rows["sources"], rows["cascodes"]])

    pair_fingers = {"inp": 0, "inn": 0}
    tail_x = snap(pair_ring + GROUP_GAP + 2.0)
    for r, specs in enumerate(pair_rows):
        groups = [(0.5, tail, -tail_x - tail_width), (0.25, specs, pair_x0), (0.5, tail, tail_x)]
        for spec, _ in place(f"pair{r}", "pmos", groups, {"vdd": edge + 0.2}, SPREAD):
            if spec.get("gate") in pair_fingers:
                pair_fingers[spec["gate"]] += spec["ng"]
    pair_height = [rows["pair0"], rows["pair1"]]
    block.ring("pmos", "tail", -pair_ring, pair_ring, pair_height)
    block.ring("pmos", "vdd", -tail_x1, -tail_x1 + tail_width + 4.0, pair_height)
    block.ring("pmos", "vdd", tail_x1 - tail_width - 4.0, tail_x1, pair_height)

    place("ncascodes", "nmos", [(1.0, nmos_cascodes, centred(1.0, nmos_cascodes))])
    place("folds", "nmos", [(1.0, folds, centred(1.0, folds))], {"vss": nmos_x1})
    block.ring("nmos", "vss", -nmos_x1, nmos_x1, [rows["ncascodes"], rows["folds"]])
    block.tie_rings()

    if set(pair_fingers.values()) != {32}:
        raise SystemExit(f"ota.py: pair drawn with {pair_fingers} fingers, not 32 a side")

    # metal4 straps between rows, mirrored about the axis
    ports = {}
    for left, right, x, wide in (
        ("vdd", "vdd", edge - 1.0, 2.0),
        ("vbp", "vbp", 52.0, 1.0),
        ("pa", "pb", 45.0, 1.5), ("pa", "pb", 33.0, 1.5),
        ("outn", "outp", 40.0, 1.5), ("outn", "outp", 28.0, 1.5),
        ("tail", "tail", 66.0, 1.5), ("tail", "tail", pair_ring + GROUP_GAP / 2, 1.5),
        ("fa", "fb", 4.0, 1.2), ("fa", "fb", 10.0, 1.2),
        ("inp", "inn", 7.0, 1.0),
    ):
        for net, sign in ((left, -1), (right, 1)):
            low, high = block.strap(net, sign * x, wide)
            ports.setdefault(net, (sign * x, (low + high) / 2))

    # port labels
    for net in ("vdd", "vbp", "outn", "outp", "inp", "inn"):
        label(cell, 4, net, *ports[net])
    for net in ("vbpc", "vbnc", "vcmc", "vss"):
        track = next(t for t in block.tracks if t["net"] == net)
        label(cell, 3, net, track["x0"] + 1.0, (track["y0"] + track["y1"]) / 2)
    return cell


def main():
    finish(build(), "ota", 800, 490)


if __name__ == "__main__":
    main()
