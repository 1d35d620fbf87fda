#!/usr/bin/env python3

import argparse
import io
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit import CORNERS, header, simulate

DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH = 2.0
VDS = 0.3
PARAMS = ("ids", "gm", "gds", "cgg", "vth", "vdss")


def deck(device, corner):
    sign = 1 if device == "nmos" else -1
    lines = [
        f"gm/id sweep {device} {corner}",
        *header(corner),
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
    ]
    saves = []
    for index, length in enumerate(LENGTHS):
        name = f"x{index}"
        lines.append(f"{name} d g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u")
        saves += [f"@n.{name}.nsg13_lv_{device}[{p}]" for p in PARAMS]
    lines.append(".save " + " ".join(saves))
    lines += [
        ".control",
        f"dc vg 0 {sign * 1.2} {sign * 0.01}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(device, corner):
    text = simulate(deck(device, corner), f"gmid_{device}_{corner}_", ["sweep.txt"])["sweep.txt"]
    return np.loadtxt(io.StringIO(text))


def tables(data, device):
    # wrdata repeats the sweep column before every vector
    vgs = np.abs(data[:, 0])
    columns = data[:, 1::2]
    for index, length in enumerate(LENGTHS):
        ids, gm, gds, cgg, vth, vdss = np.abs(columns[:, index * len(PARAMS):(index + 1) * len(PARAMS)]).T
        keep = ids > 1e-12
        table = np.column_stack([
            vgs[keep],
            gm[keep] / ids[keep],
            ids[keep] / WIDTH,
            gm[keep] / gds[keep],
            gm[keep] / (2 * math.pi * cgg[keep]),
            vth[keep],
            vdss[keep],
        ])
        yield length, table


def main():
    parser = argparse.ArgumentParser(description="gm/ID, ID/W, gm/gds and fT tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    header = "vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds,ft_hz,vth_v,vdsat_v"
    for (device, corner), data in zip(jobs, results):
        for length, table in tables(data, device):
            path = out / f"{device}_{corner}_l{length:g}u.csv"
            np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.5g")
    print(f"{len(jobs) * len(LENGTHS)} tables in {out}")


if __name__ == "__main__":
    main()
