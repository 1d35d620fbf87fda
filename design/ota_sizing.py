#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

from gmid import lookup

# specification and plan
VDD_MIN = 1.08
OUTPUT_CM = 0.6
SWING = 0.2
TAIL = 700e-6
BRANCH = 200e-6
REFERENCE = 20e-6
REFERENCE_WIDTH = 64.0

# reference current at ff, 85 C over typical, from the bias bench (bcs resistors)
HOT_FACTOR = 1.35

# width grid, four fingers of 10 um
GRID = 40.0
FINGER = 10.0

# margins
NMOS_MARGIN = 0.04
FOLD_NODE = 0.2
PMOS_SOURCE_DROP = 0.17

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "ota.spice"


def devices():
    fold = TAIL / 2 + BRANCH
    # name, type, l (um), current, vds, vsb, gm/ID target or mirror ratio, reason
    return [
        ("xtail", "pmos", 0.5, TAIL, 0.45, 0.0, ("ratio", TAIL / REFERENCE),
         "copies of the 20 uA reference at the same l and density"),
        ("xinp", "pmos", 0.25, TAIL / 2, 0.45, 0.0, ("gm_id", 17.5),
         "gm to settle 7 pF a side; l=0.25u for a small summing-node cp, long enough for its flicker"),
        ("xfolda", "nmos", 1.0, fold, FOLD_NODE, 0.0, ("gm_id", 16.5),
         "vdsat under 0.17 V at ff 85 C, small gate area on the cmfb node"),
        ("xcasna", "nmos", 0.5, BRANCH, OUTPUT_CM - FOLD_NODE, FOLD_NODE, ("gm_id", 23.5),
         "boosted, so l=0.5u for a small gate on the booster and a small fold node"),
        ("xcaspa", "pmos", 0.5, BRANCH, 0.3, 0.0, ("gm_id", 21.0),
         "weak inversion to share 0.28 V with the source at 1.08 V"),
        ("xsrca", "pmos", 0.5, BRANCH, PMOS_SOURCE_DROP, 0.0, ("ratio", BRANCH / REFERENCE),
         "copies of the 20 uA reference at the same l and density"),
    ]


# the boosters at their drawn sizes: name, type, current, vds, vsb, what the size is for
BOOSTERS = [
    ("xbnina", "pmos", 60e-6, 0.25, 0.0, "nmos booster input, short for a small gate on the fold node"),
    ("xbnmoa", "nmos", 60e-6, 0.45, 0.0, "nmos booster mirror, strong inversion for low noise"),
    ("xbpina", "nmos", 54e-6, 0.35, 0.4, "pmos booster input, 1 mS for a unity gain above the loop bandwidth"),
    ("xbpsoa", "pmos", 70e-6, 0.15, 0.0, "pmos booster fold source, copies of the reference"),
    ("xbpcoa", "pmos", 16e-6, 0.3, 0.0, "pmos booster cascode"),
    ("xbpmoa", "nmos", 16e-6, 0.45, 0.0, "pmos booster mirror"),
]


def netlist_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(x\w+) .* w=([\d.]+)u l=([\d.]+)u ng=(\d+)", line)
        if match:
            sizes[match[1]] = (float(match[2]), float(match[3]), int(match[4]))
    return sizes


def main():
    sizes = netlist_sizes(NETLIST)
    print(f"{'device':8} {'type':5} {'l um':>5} {'id uA':>6} {'w um':>6} {'ng':>4} {'gm/id':>6} {'gm/gds':>6} "
          f"{'vdsat':>6} {'hot vdsat':>9}  netlist")
    hot = {}
    conductance = {}
    failures = 0
    for name, kind, length, current, vds, vsb, (rule, value), reason in devices():
        if rule == "ratio":
            width = round(REFERENCE_WIDTH * value, 3)
        else:
            width = current / lookup(kind, "tt", length, vds, vsb, gm_id=value)["id_w"]
            width = max(GRID, GRID * round(width / GRID))
        fingers = int(round(width / FINGER))
        typical = lookup(kind, "tt", length, vds, vsb, id_w=current / width)
        corner = lookup(kind, "ff_hot", length, vds, vsb, id_w=HOT_FACTOR * current / width)
        hot[name] = corner["vdsat"]
        conductance[name] = (typical["gm_id"] * current, typical["gm_id"] * current / typical["gm_gds"])
        drawn = sizes.get(name)
        match = "matches" if drawn == (width, length, fingers) else f"differs, drawn {drawn}"
        if drawn != (width, length, fingers):
            failures += 1
        print(f"{name:8} {kind:5} {length:5g} {current * 1e6:6.0f} {width:6g} {fingers:4d} {typical['gm_id']:6.1f} "
              f"{typical['gm_gds']:6.1f} {typical['vdsat']:6.3f} {corner['vdsat']:9.3f}  {match}")
        print(f"{'':8} {reason}")

    print()
    low = OUTPUT_CM - SWING
    high = VDD_MIN - OUTPUT_CM - SWING
    nmos = low - hot["xfolda"] - hot["xcasna"] - 2 * NMOS_MARGIN
    pmos = high - hot["xsrca"] - hot["xcaspa"]
    print(f"nmos stack at ff 85 C: {hot['xfolda']:.3f} + {hot['xcasna']:.3f} V vdsat and 2 x {NMOS_MARGIN} V "
          f"margin under the {low:.2f} V output, {nmos * 1e3:+.0f} mV left")
    print(f"pmos stack at ff 85 C and {VDD_MIN} V: {hot['xsrca']:.3f} + {hot['xcaspa']:.3f} V vdsat above the "
          f"{OUTPUT_CM + SWING:.2f} V output in {high:.2f} V, {pmos * 1e3:+.0f} mV left")

    gm_input = conductance["xinp"][0]
    low_side = 1 / (conductance["xfolda"][1] + conductance["xinp"][1])
    nmos_side = conductance["xcasna"][0] / conductance["xcasna"][1] * low_side
    pmos_side = conductance["xcaspa"][0] / conductance["xcaspa"][1] / conductance["xsrca"][1]
    output = 1 / (1 / nmos_side + 1 / pmos_side)
    print(f"output resistance at tt: nmos side {nmos_side / 1e3:.0f} kohm, pmos side {pmos_side / 1e3:.0f} kohm, "
          f"a0 about {20 * math.log10(gm_input * output):.1f} dB unboosted")

    print()
    print(f"{'booster':8} {'type':5} {'l um':>5} {'id uA':>6} {'w um':>6} {'gm/id':>6} {'gm/gds':>6} {'vdsat':>6}")
    booster = {}
    for name, kind, current, vds, vsb, reason in BOOSTERS:
        if name not in sizes:
            print(f"{name} is not in {NETLIST.name}")
            failures += 1
            continue
        width, length, _ = sizes[name]
        point = lookup(kind, "tt", length, vds, vsb, id_w=current / width)
        booster[name] = (point["gm_id"] * current, point["gm_id"] * current / point["gm_gds"])
        print(f"{name:8} {kind:5} {length:5g} {current * 1e6:6.0f} {width:6g} {point['gm_id']:6.1f} "
              f"{point['gm_gds']:6.1f} {point['vdsat']:6.3f}")
        print(f"{'':8} {reason}")
    if len(booster) == len(BOOSTERS):
        # five-transistor nmos booster: its pair against the mirror; the pmos booster's output is its
        # cascode over the fold source against the mirror
        gain_n = booster["xbnina"][0] / (booster["xbnina"][1] + booster["xbnmoa"][1])
        cascode = booster["xbpcoa"][0] / booster["xbpcoa"][1] / booster["xbpsoa"][1]
        gain_p = booster["xbpina"][0] / (1 / cascode + booster["xbpmoa"][1])
        boosted = 1 / (1 / (nmos_side * (1 + gain_n)) + 1 / (pmos_side * (1 + gain_p)))
        print(f"booster gain at tt: nmos {20 * math.log10(gain_n):.1f} dB, pmos {20 * math.log10(gain_p):.1f} dB, "
              f"a0 about {20 * math.log10(gm_input * boosted):.1f} dB boosted")
    if failures:
        print(f"{failures} devices differ from {NETLIST.name}")
        sys.exit(1)


if __name__ == "__main__":
    main()
