#!/usr/bin/env python3
"""gm/ID tables of the SG13G2 low-voltage MOS devices from ngspice sweeps.

Writes one CSV per device, corner and length with the columns
vgs, gm_id, id_w, gm_gds, ft, vth, vdsat at |VDS| = 0.3 V and VSB = 0.
"""

import argparse
import math
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {OSDI}/mosvar.osdi
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""

CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot": ("mos_ff", 85),
}
DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH = 2.0
VDS = 0.3
PARAMS = ("ids", "gm", "gds", "cgg", "vth", "vdss")


def deck(device, corner):
    lib, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    lines = [
        f"gm/id sweep {device} {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {lib}",
        f".temp {temp}",
        ".option reltol=1e-4",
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
    folder = Path(tempfile.mkdtemp(prefix=f"gmid_{device}_{corner}_"))
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "sweep.cir").write_text(deck(device, corner))
        result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0 or not (folder / "sweep.txt").exists():
            raise RuntimeError(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}")
        return np.loadtxt(folder / "sweep.txt")
    finally:
        shutil.rmtree(folder, ignore_errors=True)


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
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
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
