import os
import re

# an ota device's part, from its gate net; the tail shares vbp with the pmos sources
PARTS = {"inp": "pair", "inn": "pair", "vcmc": "fold", "gna": "ncas", "gnb": "ncas", "gpa": "pmos", "gpb": "pmos",
         "vbp": "pmos"}

# the boosters' own nets (bn..., bp...) and their bias and references; the clamps' comparators (bnk...)
# rest in triode with the injector off
BOOSTER_NETS = {"vbnb", "vrefn", "vrefp"}
BOOSTER_INPUTS = {"fa", "fb", "pa", "pb"}
CLAMP_LEAK = 1e-7

# ngspice's show cuts a device's name to 21 characters, which keeps the instance (n.xs.xota.x123.)
SHOWN = re.compile(r"n\.(?:xs\.)?xota\.([a-z0-9_]+)\.")


def devices(path, tool):
    # the ota's transistors in a netlist, schematic (xinp) or extracted (x12): instance -> (d, g, s, b)
    try:
        lines = open(path).read().lower().splitlines()
    except OSError as error:
        raise SystemExit(f"{tool}: cannot read {path}: {error}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, inside = {}, False
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", "ota"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x"):
            model = next((k for k, word in enumerate(words) if word.startswith("sg13_lv_")), None)
            if model != 5:
                raise SystemExit(f"{tool}: {path} has an ota line that is not a four-terminal transistor: {line}")
            found[words[0]] = tuple(words[1:5])
    if not found:
        raise SystemExit(f"{tool}: {path} has no ota subcircuit with transistors")
    return found


def part(terminals):
    drain, gate, source, _ = terminals
    if drain == gate == source:
        return "dummy"
    if gate == "vbp" and "tail" in (drain, source):
        return "tail"
    if any(net.startswith("bnk") for net in (drain, gate, source)):
        return "clamp"
    if gate in BOOSTER_INPUTS or any(net in BOOSTER_NETS or net[:2] in ("bn", "bp")
                                     for net in (drain, gate, source)):
        return "boost"
    if gate not in PARTS:
        raise SystemExit(f"ota device on gate {gate} belongs to no part")
    return PARTS[gate]


def parts(folder, tool, netlist=None):
    netlist = netlist or os.path.join(folder, "cells.spice")
    return {name: part(terminals) for name, terminals in devices(netlist, tool).items()}


def operating_point(path, tool):
    # the tables of "show all : vds vdss ...", each a device row and one row a parameter
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"{tool}: cannot read {path}: {error}")
    found, names = {}, []
    for line in lines:
        words = line.split()
        if not words or words[0] == "model" or words[0].endswith(":"):
            continue
        if words[0] == "device":
            names = words[1:]
            continue
        if not names or len(words) != len(names) + 1:
            raise SystemExit(f"{tool}: {path} has a row that does not fit its devices: {line}")
        for name, value in zip(names, words[1:]):
            match = SHOWN.match(name)
            if not match:
                continue
            try:
                found.setdefault(match.group(1), {})[words[0]] = float(value)
            except ValueError:
                raise SystemExit(f"{tool}: {path} has a value that is not a number: {line}")
    return found


def unsaturated(folder, tool, netlist=None, table="ota_op.txt"):
    # every active ota device must have vds at least vdsat (both as magnitudes, as psp gives them), and
    # every clamp injector must be off
    found = devices(netlist or os.path.join(folder, "cells.spice"), tool)
    point = operating_point(os.path.join(folder, table), tool)
    errors = []
    for name, terminals in sorted(found.items()):
        role = part(terminals)
        if role == "dummy":
            continue
        values = point.get(name, {})
        if role == "clamp":
            if not terminals[1].startswith("bnk"):
                continue
            if "ids" not in values:
                raise SystemExit(f"{tool}: no current for clamp injector {name}")
            if abs(values["ids"]) > CLAMP_LEAK:
                errors.append(f"{name} (clamp) conducts at rest, {values['ids']:.3g} A")
            continue
        if "vds" not in values or "vdss" not in values:
            raise SystemExit(f"{tool}: no operating point for ota device {name}")
        if values["vds"] < values["vdss"]:
            errors.append(f"{name} ({role}) is not saturated, vds {values['vds']:.4g} vdsat {values['vdss']:.4g}")
    return errors


def check(folder, tool, netlist=None, table="ota_op.txt"):
    # stops the post script on any ota device out of saturation, else gives each device's part
    errors = unsaturated(folder, tool, netlist, table)
    if errors:
        raise SystemExit(f"{tool}: " + "; ".join(errors))
    return parts(folder, tool, netlist)
