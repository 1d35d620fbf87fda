import os
import sys

import otaop

BOLTZMANN = 1.380649e-23
POINTS = [("centre", "ota_centre.txt"), ("low end", "ota_low.txt"), ("high end", "ota_high.txt")]


def white(path):
    # "inoise V kelvin K" written by the deck
    try:
        words = open(path).read().split()
    except OSError as error:
        raise SystemExit(f"ota: cannot read {path}: {error}")
    try:
        values = dict(zip(words[0::2], map(float, words[1::2])))
    except ValueError:
        raise SystemExit(f"ota: {path} has a value that is not a number")
    if set(values) != {"inoise", "kelvin"} or len(words) != 4 or min(values.values()) <= 0:
        raise SystemExit(f"ota: {path} needs a positive inoise and kelvin")
    return values["inoise"], values["kelvin"]


def summary(devices, point):
    # the devices of one schematic device, by part and the nets that they join
    groups = {}
    for name, (drain, gate, source, _) in devices.items():
        role = otaop.part((drain, gate, source, None))
        if role == "dummy":
            continue
        if name not in point or not {"ids", "gm", "vds", "vdss"} <= set(point[name]):
            raise SystemExit(f"ota: no operating point for ota device {name}")
        key = (role, gate, "-".join(sorted((drain, source))))
        group = groups.setdefault(key, {"ids": 0.0, "gm": 0.0, "headroom": float("inf")})
        group["ids"] += abs(point[name]["ids"])
        group["gm"] += abs(point[name]["gm"])
        group["headroom"] = min(group["headroom"], point[name]["vds"] - point[name]["vdss"])
    return groups


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    otaop.check(folder, "ota", table="ota_centre.txt")
    devices = otaop.devices(os.path.join(folder, "cells.spice"), "ota")
    inoise, kelvin = white(os.path.join(folder, "ota_white.txt"))

    for label, table in POINTS:
        groups = summary(devices, otaop.operating_point(os.path.join(folder, table), "ota"))
        for (role, gate, nets), group in sorted(groups.items()):
            print(f"{label}: {role} on {gate} ({nets}) id {1e6 * group['ids']:.2f} uA "
                  f"gm/id {group['gm'] / group['ids']:.2f} headroom {group['headroom']:.4f} V")
        if label == "centre":
            pair = [group["gm"] for (role, gate, _), group in groups.items() if role == "pair" and gate == "inp"]
            if len(pair) != 1:
                raise SystemExit("ota: the netlist has no single input device on inp")

    # the input pair's excess noise factor, from the white input noise and one side's gm
    print(f"gamma_nf = {inoise ** 2 * pair[0] / (8 * BOLTZMANN * kelvin):.4f}")


if __name__ == "__main__":
    main(sys.argv)
