#!/usr/bin/env python3

import argparse
import io
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit import CORNERS, header, simulate

DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
WIDTH = 2.0
VDS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6)
VSB = (0.0, 0.2, 0.4)
VGS_STEP = 0.01
VGS_MAX = 1.2
PARAMS = ("ids", "gm", "gds", "cgg", "vth", "vdss")


def deck(device, corner, vsb):
    # source at ground, body below it by vsb; vds is the outer sweep
    sign = 1 if device == "nmos" else -1
    lines = [
        f"gm/id sweep {device} {corner} vsb {vsb:g}",
        *header(corner),
        "vd d 0 0",
        "vg g 0 0",
        f"vb b 0 {-sign * vsb}",
    ]
    saves = []
    for index, length in enumerate(LENGTHS):
        name = f"x{index}"
        lines.append(f"{name} d g 0 b sg13_lv_{device} w={WIDTH}u l={length}u")
        saves += [f"@n.{name}.nsg13_lv_{device}[{p}]" for p in PARAMS]
    lines.append(".save " + " ".join(saves))
    lines.append(".control")
    for vds in VDS:
        lines += [
            f"alter vd dc = {sign * vds}",
            f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
            f"wrdata sweep_{vds:g}.txt " + " ".join(saves),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, vsb):
    outputs = [f"sweep_{vds:g}.txt" for vds in VDS]
    texts = simulate(deck(device, corner, vsb), f"gmid_{device}_{corner}_", outputs)
    return [np.loadtxt(io.StringIO(texts[name])) for name in outputs]


def tables(sweeps, vsb):
    # wrdata repeats the sweep column before every vector
    for index, length in enumerate(LENGTHS):
        rows = []
        for vds, data in zip(VDS, sweeps):
            vgs = np.abs(data[:, 0])
            columns = data[:, 1::2]
            ids, gm, gds, cgg, vth, vdss = np.abs(columns[:, index * len(PARAMS):(index + 1) * len(PARAMS)]).T
            keep = ids > 1e-12
            count = int(keep.sum())
            rows.append(np.column_stack([
                np.full(count, vsb),
                np.full(count, vds),
                vgs[keep],
                gm[keep] / ids[keep],
                ids[keep] / WIDTH,
                gm[keep] / gds[keep],
                gm[keep] / (2 * math.pi * cgg[keep]),
                vth[keep],
                vdss[keep],
            ]))
        yield length, np.vstack(rows)


def main():
    parser = argparse.ArgumentParser(
        description="gm/ID, ID/W, gm/gds and fT tables of sg13_lv_nmos and sg13_lv_pmos over VGS, VDS and VSB")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(device, corner, vsb) for device in DEVICES for corner in CORNERS for vsb in VSB]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    merged = {}
    for (device, corner, vsb), sweeps in zip(jobs, results):
        for length, table in tables(sweeps, vsb):
            merged.setdefault((device, corner, length), []).append(table)

    header = "vsb_v,vds_v,vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds,ft_hz,vth_v,vdsat_v"
    for (device, corner, length), parts in merged.items():
        path = out / f"{device}_{corner}_l{length:g}u.csv"
        np.savetxt(path, np.vstack(parts), delimiter=",", header=header, comments="", fmt="%.5g")
    print(f"{len(merged)} tables in {out}, {len(VDS)} values of vds and {len(VSB)} of vsb each")


if __name__ == "__main__":
    main()


def load(device, corner, length, folder="build/tables"):
    path = Path(folder) / f"{device}_{corner}_l{length:g}u.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run design/gmid.py first")
    return np.loadtxt(path, delimiter=",", skiprows=1)


def lookup(device, corner, length, vds, vsb=0.0, gm_id=None, id_w=None, folder="build/tables"):
    """ID/W, gm/ID, gm/gds, vdsat and VGS at one gm/ID or one ID/W, interpolated linearly in vds and vsb."""
    if (gm_id is None) == (id_w is None):
        raise ValueError("give exactly one of gm_id and id_w")
    table = load(device, corner, length, folder)

    def bracket(grid, value, name):
        if not grid[0] <= value <= grid[-1]:
            raise ValueError(f"{name} {value} V is outside the table ({grid[0]} to {grid[-1]} V)")
        upper = max(int(np.searchsorted(grid, value)), 1)
        lower = upper - 1
        return lower, upper, (value - grid[lower]) / (grid[upper] - grid[lower])

    def at(vds_grid, vsb_grid):
        rows = table[np.isclose(table[:, 0], vsb_grid) & np.isclose(table[:, 1], vds_grid)]
        # moderate and strong inversion only, where gm/ID falls and ID/W rises with VGS
        rows = rows[rows[:, 2] >= rows[np.argmax(rows[:, 3]), 2]]
        key = rows[:, 3] if gm_id is not None else rows[:, 4]
        target = gm_id if gm_id is not None else id_w
        order = np.argsort(key)
        if not key[order[0]] <= target <= key[order[-1]]:
            raise ValueError(f"{target:g} is out of reach for {device} l={length}u at vds {vds_grid} V")
        return np.array([np.interp(target, key[order], rows[order, column]) for column in (4, 3, 5, 8, 2)])

    vds_lower, vds_upper, vds_weight = bracket(VDS, vds, "vds")
    vsb_lower, vsb_upper, vsb_weight = bracket(VSB, vsb, "vsb")
    values = 0
    for vds_index, vds_part in ((vds_lower, 1 - vds_weight), (vds_upper, vds_weight)):
        for vsb_index, vsb_part in ((vsb_lower, 1 - vsb_weight), (vsb_upper, vsb_weight)):
            if vds_part * vsb_part > 0:
                values = values + vds_part * vsb_part * at(VDS[vds_index], VSB[vsb_index])
    return dict(zip(("id_w", "gm_id", "gm_gds", "vdsat", "vgs"), values))
