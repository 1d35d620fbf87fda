import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import post

CELL = post.CASES / "bootsw_cell.spice"
VDD = 1.2
STEP = 0.1e-9
COLUMNS = ["vdd", "vss", "in", "out", "clk", "clkb", "xswitch.gate", "xswitch.pgate", "xswitch.top"]


def at(time, start, stop):
    return (time >= start - 1e-13) & (time < stop - 1e-13)


def waves(vin=0.6):
    # on from 100 to 150 ns and from 300 to 350 ns: the gate and the top plate one supply above the input,
    # pgate on the input; off: the gate at 0, the top plate and pgate at the supply
    time = np.arange(0, 400e-9 + STEP / 2, STEP)
    on = at(time, 100e-9, 150e-9) | at(time, 300e-9, 350e-9)
    w = {"time": time, "vdd": np.full_like(time, VDD), "vss": np.zeros_like(time)}
    w["in"] = np.full_like(time, vin)
    w["out"] = np.full_like(time, vin)
    w["clk"] = np.where(on, VDD, 0.0)
    w["clkb"] = VDD - w["clk"]
    w["xswitch.gate"] = np.where(on, vin + VDD, 0.0)
    w["xswitch.top"] = np.where(on, vin + VDD, VDD)
    w["xswitch.pgate"] = np.where(on, w["in"], VDD)
    return w


def write(folder, w, columns=COLUMNS):
    # as ngspice's wrdata with wr_singlescale and wr_vecnames
    data = np.column_stack([w["time"]] + [w[name] for name in columns])
    np.savetxt(folder / "bootsw.txt", data, header=" ".join(["time"] + columns), comments=" ", fmt="%.9e")


def run(folder, netlist=CELL):
    return subprocess.run([sys.executable, str(post.ROOT / "benches" / "bootsw.py"), str(folder), str(netlist)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def lag(w, start, stop, mv):
    window = at(w["time"], start, stop)
    w["xswitch.pgate"][window] = w["in"][window] - mv * 1e-3


def test_known_answer(tmp_path):
    w = waves()
    # the gate 2.0 V at 140 ns: xsw and xtop see 1.4 V from the gate
    w["xswitch.gate"][at(w["time"], 140e-9, 141e-9)] = 2.0
    # the top plate 1.5 V at 250 ns while off, with the gate at 0: 1.5 V across xtop
    w["xswitch.top"][at(w["time"], 250e-9, 251e-9)] = 1.5
    lag(w, 120e-9, 121e-9, 25)
    # not read: the first 10 ns of an on phase, and the last 0.5 ns
    lag(w, 100e-9, 105e-9, 100)
    lag(w, 349.8e-9, 350e-9, -40)
    write(tmp_path, w)
    result = figures(run(tmp_path))
    assert result["vgs_max_v"] == pytest.approx(1.4, abs=1e-4)
    assert result["vds_max_v"] == pytest.approx(1.5, abs=1e-4)
    assert result["pgate_lag_mv"] == pytest.approx(25.0, abs=1e-3)


def test_lag_only_within_the_swing(tmp_path):
    w = waves(vin=0.3)
    second = at(w["time"], 300e-9, 350e-9)
    w["in"][second] = w["xswitch.pgate"][second] = 0.7
    lag(w, 120e-9, 121e-9, 50)
    lag(w, 320e-9, 321e-9, 5)
    write(tmp_path, w)
    assert figures(run(tmp_path))["pgate_lag_mv"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(25, 35), (35, 25), (-35, 25), (25, -35)])
def test_worst_lag_in_either_phase(tmp_path, first, second):
    w = waves()
    lag(w, 120e-9, 121e-9, first)
    lag(w, 320e-9, 321e-9, second)
    write(tmp_path, w)
    assert figures(run(tmp_path))["pgate_lag_mv"] == pytest.approx(35.0, abs=1e-3)


@pytest.mark.parametrize("out, top", [(-0.1, 1.6), (-0.3, 1.4)])
def test_worst_device_in_either_order(tmp_path, out, top):
    # xsw across its channel: 0.6 V less out; xtop from the grounded gate to the top plate while off
    w = waves()
    w["out"][at(w["time"], 200e-9, 201e-9)] = out
    w["xswitch.top"][at(w["time"], 250e-9, 251e-9)] = top
    write(tmp_path, w)
    assert figures(run(tmp_path))["vds_max_v"] == pytest.approx(max(0.6 - out, top), abs=1e-4)


def test_device_order_in_the_netlist(tmp_path):
    w = waves()
    w["xswitch.gate"][at(w["time"], 140e-9, 141e-9)] = 2.1
    write(tmp_path, w)
    lines = CELL.read_text().splitlines()
    swapped = tmp_path / "swapped.spice"
    sw = next(i for i, line in enumerate(lines) if line.startswith("xsw "))
    down = next(i for i, line in enumerate(lines) if line.startswith("xdown "))
    lines[sw], lines[down] = lines[down], lines[sw]
    swapped.write_text("\n".join(lines) + "\n")
    assert figures(run(tmp_path, swapped)) == figures(run(tmp_path))


def test_the_switch_netlist_is_read_whole():
    # every MOS line of the switch, with its terminals
    sys.path.insert(0, str(post.ROOT / "benches"))
    import bootsw

    text = (post.ROOT / "spice" / "bootsw.spice").read_text()
    ports, devices = bootsw.subcircuit(post.ROOT / "spice" / "bootsw.spice")
    assert ports == ["vdd", "vss", "in", "out", "clk", "clkb"]
    assert len(devices) == len(re.findall(r"^x\S+ .* sg13_lv_[np]mos ", text, re.M))
    assert ("xpgate_downp", "pmid", "clkb", "bottom") in devices


def test_garbled_record_fails(tmp_path):
    shutil.copy(post.CASES / "garbled_bootsw.txt", tmp_path / "bootsw.txt")
    result = run(tmp_path)
    assert result.returncode != 0 and "vgs_max_v" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and "vgs_max_v" not in result.stdout


def test_net_not_written_fails(tmp_path):
    # a device on a net the record lacks must not be left out
    write(tmp_path, waves(), [name for name in COLUMNS if name != "xswitch.top"])
    result = run(tmp_path)
    assert result.returncode != 0 and "xswitch.top" in result.stderr


def test_unknown_device_fails(tmp_path):
    write(tmp_path, waves())
    netlist = tmp_path / "unknown.spice"
    netlist.write_text(CELL.read_text().replace(".ends", "mextra in gate out vss nch w=1u l=1u\n.ends"))
    result = run(tmp_path, netlist)
    assert result.returncode != 0 and "mextra" in result.stderr


def test_missing_subcircuit_fails(tmp_path):
    write(tmp_path, waves())
    netlist = tmp_path / "other.spice"
    netlist.write_text(CELL.read_text().replace("bootsw", "other"))
    result = run(tmp_path, netlist)
    assert result.returncode != 0 and "vgs_max_v" not in result.stdout
