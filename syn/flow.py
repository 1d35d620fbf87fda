import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGES = "ihp-sg13g2/seq/base"
DRC = "libs.tech/klayout/tech/drc/run_drc.py"


def route_violations(text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ValueError("route log: no violation count from the detailed router")
    return int(counts[-1])


def antenna_violations(text):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise ValueError("route log: no antenna check")
    return int(counts[-1])


def drc_markers(paths):
    if not paths:
        raise ValueError("no DRC report")
    total = 0
    for path in paths:
        try:
            root = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise ValueError(f"{path.name}: {error}")
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise ValueError(f"{path.name}: not a KLayout report with items")
        total += len(items.findall("item"))
    return total


def worst_slacks(text):
    if re.search(r"unconstrained endpoint|unclocked", text):
        raise ValueError("timing report: some paths are not constrained")
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.M):
        if kind in found:
            raise ValueError(f"timing report: worst {kind} slack given twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ValueError(f"timing report: worst {kind} slack reads {value}")
        if not math.isfinite(found[kind]):
            raise ValueError(f"timing report: worst {kind} slack is {value}, so nothing was timed")
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"timing report: no worst {kind} slack")
    return found["max"], found["min"]


def figures(folder):
    route_log = (folder / "logs" / STAGES / "5_2_route.log").read_text()
    route = route_violations(route_log)
    antenna = antenna_violations(route_log)
    drc = drc_markers(sorted((folder / "drc").glob("*.lyrdb")))
    result = {
        "route_violations": route,
        "antenna_violations": antenna,
        "drc_markers": drc,
        "violations": route + antenna + drc,
    }
    for corner in CORNERS:
        setup, hold = worst_slacks((folder / "sta" / f"{corner}.log").read_text())
        result[f"setup_{corner}_ns"] = setup
        result[f"hold_{corner}_ns"] = hold
    return result


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    return done.returncode


def route(folder, flow_home):
    for part in ("logs", "objects", "reports", "results", "drc", "sta"):
        shutil.rmtree(folder / part, ignore_errors=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/syn/config.mk",
               f"WORK_HOME={folder}", "NUM_CORES=2", "finish"]
    if run(command, folder / "flow.log", cwd=folder) != 0:
        raise SystemExit(f"flow: the stock flow failed, see {folder / 'flow.log'}")


def check(folder, flow_home, kit):
    results = folder / "results" / STAGES

    # the kit's own rules without density, which the chip's fill sets; its script needs the klayout module
    (folder / "drc").mkdir()
    command = [os.environ.get("PYTHON_EXE", sys.executable), str(kit / DRC), f"--path={results / '6_final.gds'}", "--topcell=seq",
               f"--run_dir={folder / 'drc'}", "--no_density", "--mp=1"]
    code = run(command, folder / "drc.log", cwd=folder)
    if code not in (0, 1):
        raise SystemExit(f"flow: the kit's DRC failed, see {folder / 'drc.log'}")

    (folder / "sta").mkdir()
    for corner in CORNERS:
        environment = dict(os.environ, RESULTS=str(results), CORNER=corner, SDC=str(ROOT / "syn" / "seq.sdc"),
                           PLATFORM_DIR=f"{flow_home}/platforms/ihp-sg13g2", REPORTS=str(folder / "sta"))
        command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "syn" / "sta.tcl")]
        if run(command, folder / "sta" / f"{corner}.log", cwd=folder, env=environment) != 0:
            raise SystemExit(f"flow: timing at the {corner} corner failed, see {folder / 'sta'}")

    try:
        result = figures(folder)
    except (OSError, ValueError) as error:
        raise SystemExit(f"flow: {error}")
    if code == 1 and result["drc_markers"] == 0:
        raise SystemExit("flow: the kit's DRC stopped without a marker, see its log")
    for name, value in result.items():
        print(f"{name} = {value}")


def main():
    arguments = sys.argv[1:]
    route_only = "--route" in arguments
    arguments = [argument for argument in arguments if argument != "--route"]
    if len(arguments) > 1:
        raise SystemExit("usage: flow.py [FOLDER] [--route]")
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME does not hold the stock flow")
    if not kit.is_dir():
        raise SystemExit("flow: no ihp-sg13g2 under PDK_ROOT")

    route(folder, flow_home)
    if not route_only:
        check(folder, flow_home, kit)


if __name__ == "__main__":
    main()
