import os
import re
import sys

import numpy as np

import otaop
import record

BOLTZMANN = 1.380649e-23

# fit of the summing node to two capacitances: the worst relative residual allowed
FIT_TOLERANCE = 0.02

# device groups of the ota term; an ota device goes by its part (otaop), which holds for the schematic
# and the extraction alike, and any other by the first pattern that its instance path matches
GROUPS = [
    ("pair", "input pair", None),
    ("fold", "fold sources", None),
    ("ncas", "nmos cascodes", None),
    ("pmos", "pmos sources and cascodes", None),
    ("boost", "cascode boosters, their clamps and references", None),
    ("switches", "switches of the core, their drivers and capacitors", r"xs\.xcore\."),
    ("cmfb", "cmfb", r"xs\.xcmfb\."),
    ("bias", "bias cell and ota tail", r"xs\.xbias\."),
    ("other", "anything else (bench elements, ota dummies)", r""),
]
OTA_GROUP = {"pair": "pair", "fold": "fold", "ncas": "ncas", "pmos": "pmos", "boost": "boost", "clamp": "boost",
             "tail": "bias", "dummy": "other"}


def capacitances(current_path, input_path):
    # i / jw = Cp vx + Cs (vx - vb) on every row of both passes, each row divided by |vx|, in the
    # least-squares sense. The pass that drives the node gives Cs + Cp; the split rests on the pass
    # that drives the inputs, where vb and vx differ most.
    rows, right = [], []
    for path in (current_path, input_path):
        frequency, *columns = record.load(path, 7, "noise")
        vx, vb, current = (columns[k] + 1j * columns[k + 1] for k in (0, 2, 4))
        if np.any(np.abs(vx) == 0):
            raise SystemExit(f"noise: {path} has no voltage on the summing node")
        scale = np.abs(vx)
        target = current / (2j * np.pi * frequency) / scale
        for part in (np.real, np.imag):
            rows.append(np.column_stack([part(vx / scale), part((vx - vb) / scale)]))
            right.append(part(target))
    matrix, target = np.vstack(rows), np.concatenate(right)
    (cp, cs), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = np.max(np.abs(matrix @ (cp, cs) - target)) / np.max(np.abs(target))
    if not (cs > 0 and cp >= 0) or residual > FIT_TOLERANCE:
        raise SystemExit(f"noise: the summing node is not two capacitances (Cs {cs:.4g} F, Cp {cp:.4g} F, "
                         f"residual {residual:.3g})")
    return cs, cp


def totals(path):
    # lines "name = value" of ngspice's print all in the integrated-noise plot
    values = []
    try:
        text = open(path).read()
    except OSError as error:
        raise SystemExit(f"noise: cannot read {path}: {error}")
    for line in text.splitlines():
        name, equals, value = line.rpartition(" = ")
        if not equals:
            continue
        try:
            values.append((name.strip(), float(value)))
        except ValueError:
            raise SystemExit(f"noise: {path} has a value that is not a number: {line}")
    named = dict(values)
    for name in ("kelvin", "onoise_total"):
        if name not in named or not np.isfinite(named[name]) or named[name] <= 0:
            raise SystemExit(f"noise: {path} has no {name}")
    return named["kelvin"], named["onoise_total"], [(name, value) for name, value in values
                                                    if name.startswith("onoise_total_")]


def generators(entries):
    # a device's summary (n.xs.xota.xinp.nsg13_lv_pmos) heads its generators (..._idid, ..._flicker);
    # only the generators are added, since the summaries of osdi devices are not in volts
    names = {name for name, _ in entries}
    heads = {name[:k] for name in names for k, letter in enumerate(name) if letter == "_" and name[:k] in names}
    for name, value in entries:
        if name in heads:
            continue
        if not np.isfinite(value) or value < 0:
            raise SystemExit(f"noise: {name} is {value}")
        yield name[len("onoise_total_"):], value


def groups(entries, total, parts):
    power = {key: 0.0 for key, _, _ in GROUPS}
    for name, value in generators(entries):
        # drop the device letter (n., r.) to leave the instance path
        path = name.split(".", 1)[1] if "." in name else name
        if path.startswith("xs.xota."):
            instance = path.split(".")[2]
            if instance not in parts:
                raise SystemExit(f"noise: {instance} is not a transistor of the ota netlist")
            key = OTA_GROUP[parts[instance]]
        else:
            key = next(key for key, _, pattern in GROUPS if pattern is not None and re.match(pattern, path))
        power[key] += value ** 2
    added = np.sqrt(sum(power.values()))
    if abs(added - total) > 0.01 * total:
        raise SystemExit(f"noise: the generators add to {added:.4g} V against the total {total:.4g} V")
    return power


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    parts = otaop.check(folder, "noise")
    cs, cp = capacitances(os.path.join(folder, "sampling_current.txt"), os.path.join(folder, "sampling_input.txt"))
    kelvin, ota, entries = totals(os.path.join(folder, "totals.txt"))
    power = groups(entries, ota, parts)

    # S_bp freezes kT (Cs + Cp) of charge noise a side, which the hold returns across Cs; two sides
    sampled = 2 * BOLTZMANN * kelvin * (cs + cp) / cs ** 2
    for key, about, _ in GROUPS:
        print(f"share of {about}: {1e6 * np.sqrt(power[key]):.2f} uV, {100 * power[key] / ota ** 2:.1f}% "
              f"of the ota power")
    print(f"sampling: Cs {1e12 * cs:.4f} pF, Cp {1e12 * cp:.4f} pF a side at {kelvin:.2f} K")
    for key, _, _ in GROUPS:
        print(f"{key}_uv = {1e6 * np.sqrt(power[key]):.3f}")
    print(f"cs_pf = {1e12 * cs:.4f}")
    print(f"cp_pf = {1e12 * cp:.4f}")
    print(f"sampled_uv = {1e6 * np.sqrt(sampled):.3f}")
    print(f"noise_uv = {1e6 * np.sqrt(sampled + ota ** 2):.3f}")


if __name__ == "__main__":
    main(sys.argv)
