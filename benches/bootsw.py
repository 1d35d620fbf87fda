import os
import re
import sys
from pathlib import Path

import numpy as np

import wake

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "bootsw.spice"
CELL = "bootsw"
INSTANCE = "xswitch"
GROUND = {"0", "gnd"}

# the kit's MOS cells take drain, gate, source, bulk; the passives are not stressed here
MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
PASSIVE = {"cap_cmim", "rsil", "rppd", "rhigh"}

# pgate against the input while the switch is on, from SETTLE after clk rises to GUARD before it falls,
# where the input is within the swing
SETTLE = 10e-9
GUARD = 0.5e-9
SWING = (0.4, 0.8)


def subcircuit(path, name=CELL):
    # the ports and the MOS devices (name, drain, gate, source) of one subcircuit
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"bootsw: cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise SystemExit(f"bootsw: {path} defines {name} twice")
            ports, inside = [w for w in words[2:] if "=" not in w], True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if words[0].startswith("."):
            raise SystemExit(f"bootsw: {path}: unexpected {words[0]} inside {name}")
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop() if words[0].startswith("x") and nodes else ""
        if MOS.match(model):
            if len(nodes) != 4:
                raise SystemExit(f"bootsw: {path}: {words[0]} has {len(nodes)} terminals, not 4")
            devices.append((words[0], nodes[0], nodes[1], nodes[2]))
        elif model in PASSIVE or words[0][0] in "cr":
            continue
        else:
            raise SystemExit(f"bootsw: {path}: {words[0]} is neither a MOS device nor a known passive")
    if ports is None or inside:
        raise SystemExit(f"bootsw: {path} has no complete subcircuit {name}")
    if not devices:
        raise SystemExit(f"bootsw: {path}: {name} has no MOS device")
    return ports, devices


def column(net, ports):
    # the bench puts every port on a top-level node of the port's name
    if net in GROUND:
        return None
    return net if net in ports else f"{INSTANCE}.{net}"


def load(path, names):
    # the named columns of a wrdata file written with wr_singlescale and wr_vecnames
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                raise SystemExit(f"bootsw: {path} has no header line of vector names")
            missing = sorted(set(names) - set(header))
            if missing:
                raise SystemExit(f"bootsw: {path} lacks the node voltages {', '.join(missing)}")
            wanted = ["time"] + sorted(set(names))
            data = np.loadtxt(handle, usecols=[header.index(n) for n in wanted], ndmin=2)
    except OSError as error:
        raise SystemExit(f"bootsw: cannot read {path}: {error}")
    except ValueError as error:
        raise SystemExit(f"bootsw: {path} holds something that is not a number: {error}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SystemExit(f"bootsw: {path} is too short, has a time that does not rise, or a value that is not finite")
    return dict(zip(wanted, data.T))


def stress(data, ports, devices):
    # largest gate-source (either side) and drain-source voltages of each device over the whole run
    def v(net):
        name = column(net, ports)
        return np.zeros_like(data["time"]) if name is None else data[name]

    rows = []
    for name, drain, gate, source in devices:
        d, g, s = v(drain), v(gate), v(source)
        rows.append((name, np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s))))
    return rows


def pgate_lag(data, ports):
    time, vin, clk = data["time"], data[column("in", ports)], data[column("clk", ports)]
    pgate = data[column("pgate", ports)]
    level = data[column("vdd", ports)].max() / 2
    rises = wake.crossings(time, clk, level, rising=True)
    falls = wake.crossings(time, clk, level, rising=False)
    worst, counted = 0.0, 0
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            continue
        window = (time >= rise + SETTLE) & (time <= later[0] - GUARD) & (vin >= SWING[0]) & (vin <= SWING[1])
        if window.any():
            worst = max(worst, np.max(np.abs(vin[window] - pgate[window])))
            counted += 1
    if not counted:
        raise SystemExit("bootsw: no on phase with the input within 0.4 to 0.8 V")
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    netlist = argv[2] if len(argv) > 2 else NETLIST
    ports, devices = subcircuit(netlist)
    for net in ("in", "clk", "vdd"):
        if net not in ports:
            raise SystemExit(f"bootsw: {CELL} has no port {net}")
    nets = {column(net, ports) for _, *terminals in devices for net in terminals}
    names = (nets | {column(n, ports) for n in ("in", "clk", "vdd", "pgate")}) - {None}
    data = load(os.path.join(folder, "bootsw.txt"), names)
    rows = stress(data, ports, devices)
    for name, gs, gd, ds in rows:
        print(f"device {name}: vgs {gs:.4f} V, vgd {gd:.4f} V, vds {ds:.4f} V")
    gate = max(rows, key=lambda row: max(row[1], row[2]))
    channel = max(rows, key=lambda row: row[3])
    print(f"largest gate voltage on {gate[0]}, largest channel voltage on {channel[0]}")
    print(f"vgs_max_v = {max(gate[1], gate[2]):.4f}")
    print(f"vds_max_v = {channel[3]:.4f}")
    print(f"pgate_lag_mv = {1e3 * pgate_lag(data, ports):.3f}")


if __name__ == "__main__":
    main(sys.argv)
