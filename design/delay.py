#!/usr/bin/env python3

import argparse
import io
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit import CORNERS, header, simulate

# (wn, wp, l) in um
SIZES = (
    (0.5, 1.0, 0.13),
    (1.0, 2.0, 0.13),
    (2.0, 4.0, 0.13),
    (4.0, 8.0, 0.13),
    (6.0, 12.0, 0.13),
    (8.0, 16.0, 0.13),
    (16.0, 32.0, 0.13),
    (0.5, 1.0, 0.5),
    (0.5, 2.0, 0.5),
    (0.5, 1.0, 1.0),
    (0.5, 2.0, 1.0),
)
LOADS_FF = (5, 10, 20, 50, 100, 150, 200, 300, 400, 600)

RISE_AT = 1e-9
FALL_AT = 51e-9
STOP = 100e-9
INPUT_EDGE = 200e-12
COLUMNS = ("wn_um", "wp_um", "l_um", "cload_ff", "tphl_ps", "tplh_ps",
           "tf_ps", "tr_ps", "cin_ff")


def deck(corner, size):
    vdd = CORNERS[corner][2]
    wn, wp, length = size
    lines = [
        f"inverter delay {corner} wn={wn} wp={wp} l={length}",
        *header(corner),
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 {RISE_AT} 0 {RISE_AT + INPUT_EDGE} {vdd} "
        f"{FALL_AT} {vdd} {FALL_AT + INPUT_EDGE} 0)",
        f"xp out in vdd vdd sg13_lv_pmos w={wp}u l={length}u",
        f"xn out in 0 0 sg13_lv_nmos w={wn}u l={length}u",
        f"cl out 0 {LOADS_FF[0]}f",
        ".control",
    ]
    for index, load in enumerate(LOADS_FF):
        lines += [
            f"alter cl {load}f",
            f"tran 2p {STOP} 0 10p",
            f"wrdata load{index}.txt v(in) v(out) i(vin)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, rising, after):
    mask = time >= after
    t, v = time[mask], wave[mask]
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for k in edges:
        if above[k + 1] == rising:
            return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return np.nan


def measure(table, vdd):
    time, vin, vout, iin = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    half = vdd / 2
    in_rise = crossing(time, vin, half, True, 0.0)
    in_fall = crossing(time, vin, half, False, FALL_AT)
    out_fall = crossing(time, vout, half, False, 0.0)
    out_rise = crossing(time, vout, half, True, FALL_AT)
    fall_time = (crossing(time, vout, 0.1 * vdd, False, 0.0)
                 - crossing(time, vout, 0.9 * vdd, False, 0.0))
    rise_time = (crossing(time, vout, 0.9 * vdd, True, FALL_AT)
                 - crossing(time, vout, 0.1 * vdd, True, FALL_AT))

    # source current is negative while it charges the gate
    window = (time >= 0.5 * RISE_AT) & (time < FALL_AT - 1e-9)
    charge = -np.trapezoid(iin[window], time[window])
    return (out_fall - in_rise, out_rise - in_fall, fall_time, rise_time, charge / vdd)


def run(corner, size):
    vdd = CORNERS[corner][2]
    names = [f"load{index}.txt" for index in range(len(LOADS_FF))]
    texts = simulate(deck(corner, size), f"delay_{corner}_", names)
    rows = []
    for name, load in zip(names, LOADS_FF):
        tphl, tplh, tf, tr, cin = measure(np.loadtxt(io.StringIO(texts[name])), vdd)
        rows.append((*size, load, tphl * 1e12, tplh * 1e12, tf * 1e12, tr * 1e12, cin * 1e15))
    return rows


def main():
    parser = argparse.ArgumentParser(description="inverter delay against load at the corners")
    parser.add_argument("--out", type=Path,
                        default=Path(__file__).resolve().parent.parent / "build" / "tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    jobs = [(corner, size) for corner in args.corners for size in SIZES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    for corner in args.corners:
        rows = [row for (c, _), block in zip(jobs, results) if c == corner for row in block]
        path = args.out / f"delay_{corner}.csv"
        np.savetxt(path, np.array(rows), delimiter=",", fmt="%.4g",
                   header=",".join(COLUMNS), comments="")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
