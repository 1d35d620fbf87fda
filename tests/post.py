import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)],
                          capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    printed, value = result.stdout.strip().split(" = ")
    assert printed == name
    return float(value)


def fails(result, name):
    return result.returncode != 0 and name not in result.stdout


def ota_point(folder, netlist=ROOT / "spice" / "ota.spice", vds=0.3, vdss=0.1, width=3, table="ota_op.txt",
              ids=None, gm=None, prefix="n.xs.xota."):
    # the run folder's cells.spice with the given ota, and ngspice's show tables of its devices, a few
    # devices a table and names cut to 21 characters as ngspice prints them; vds, ids and gm may be
    # given a device at a time
    text = Path(netlist).read_text()
    (Path(folder) / "cells.spice").write_text(text)
    names = [line.split()[0].lower() for line in text.splitlines()
             if line[:1].lower() == "x" and "sg13_lv_" in line]
    # a clamp's injector (gate on bnk...) is off at rest unless a current is given for it by name
    resting = {line.split()[0].lower(): 1e-12 for line in text.splitlines()
               if line[:1].lower() == "x" and "sg13_lv_" in line and line.split()[2].lower().startswith("bnk")}
    currents = dict(resting, **ids) if isinstance(ids, dict) else dict(
        {name: (ids if ids is not None else 1e-4) for name in names}, **resting)
    rows = [("vds", vds, 0.3), ("vdss", vdss, 0.1), ("ids", currents, 1e-4)]
    rows += [("gm", gm, 1e-4)] if gm is not None else []
    lines = [" Vsource: Independent voltage source", "     device   vdd", "        vds   ?????????",
             "       vdss   ?????????", ""]
    for start in range(0, len(names), width):
        chunk = names[start:start + width]
        lines.append(" PSP103VA: A simulator independent device loaded with OSDI")
        lines.append("     device " + " ".join(f"{prefix}{name}.nsg13_lv_pmos"[:21] for name in chunk))
        lines.append("      model " + " ".join("sg13g2_lv_pmos_psp" for _ in chunk))
        for row, value, default in rows:
            given = value if isinstance(value, dict) else {}
            plain = default if isinstance(value, dict) else value
            lines.append(f"        {row} " + " ".join(str(given.get(name, plain)) for name in chunk))
        lines.append("")
    (Path(folder) / table).write_text("\n".join(lines))
    return names
