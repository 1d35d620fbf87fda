#!/usr/bin/env python3

import re
import sys
from pathlib import Path

from gmid import lookup
from kit import MODELS, header, simulate
import ota_sizing

# plan
REFERENCE = ota_sizing.REFERENCE
CORE_CURRENT = 40e-6
BRANCH = ota_sizing.BRANCH
FOLD = ota_sizing.TAIL / 2 + ota_sizing.BRANCH
CORE_RATIO = 4
CORE_UNIT = 20.0
CORE_LENGTH = 2.0
PMOS_LENGTH = 0.5
PMOS_GM_ID = 21.0

# the vbref replica carries twice the reference, to charge the fold-source gates in preset
REPLICA = 2

# kit resistors, ohm a square and ohm at each head
RSIL_SHEET = 7.0
RSIL_HEAD = 4.5
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RESISTOR_WIDTH = 1.0

# margins
FOLD_MARGIN = 0.05
SOURCE_MARGIN = 0.045

# corner of the tightest headroom: process, supply and lowest output
WORST = ("ff_hot", 1.08, 0.4)
PASSIVES = {"tt": "typ", "ss_cold": "wcs", "ff_hot": "bcs"}

# drawn values (um), the ota's read from its netlist
NETLIST = Path(__file__).resolve().parent.parent / "spice" / "bias.spice"
OTA = {role: ota_sizing.netlist_sizes(ota_sizing.NETLIST)[name][:2]
       for role, name in (("fold", "xfolda"), ("cascode", "xcasna"), ("source", "xsrca"))}


def solve(function, low, high, count=60):
    # bisection on a function that rises from low to high
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def core_drop():
    # vgs of the unit diode minus that of the K units on the resistor, with their body effect
    # the K units sit at about 0.7 V of vds, where dibl alone lowers their vgs by tens of mV
    density = CORE_CURRENT / (2 * CORE_UNIT)
    vgs_unit = lookup("nmos", "tt", CORE_LENGTH, 0.4, 0.0, id_w=density)["vgs"]

    def error(drop):
        wide = lookup("nmos", "tt", CORE_LENGTH, 0.6, min(drop, 0.4), id_w=density / CORE_RATIO)["vgs"]
        return drop - (vgs_unit - wide)

    return solve(error, 0.0, 0.4)


def diode_width(target, length):
    # width of an nmos diode that carries the reference at a gate voltage of target
    def error(log_density):
        density = 10 ** log_density
        return lookup("nmos", "tt", length, min(max(target, 0.1), 0.6), 0.0, id_w=density)["vgs"] - target

    return REFERENCE / 10 ** solve(error, -8.0, -4.6)


def bias_deck(core_length, diode_width, probe, corner="tt", supply=1.2, output=0.6):
    # the bias block with the drawn sizes, except the two under trim, and a slice of one ota side
    text = NETLIST.read_text()
    text = re.sub(r"(xrcore .* l=)[\d.]+u", rf"\g<1>{core_length:.1f}u", text)
    text = re.sub(r"(xbncn .* w=)[\d.]+u", rf"\g<1>{diode_width:.2f}u", text)
    fold_width, fold_length = OTA["fold"]
    cascode_width, cascode_length = OTA["cascode"]
    lines = [
        "bias trim",
        *header(corner),
        f".lib {MODELS}/cornerRES.lib res_{PASSIVES[corner]}",
        f".lib {MODELS}/cornerCAP.lib cap_{PASSIVES[corner]}",
        text,
        f"vdd vdd 0 {supply}",
        "vpd pd 0 0",
        "xbias vdd 0 pd vbp vbpc vbnc vbref vsum bias",
        "xcopy copy vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8",
        "vcopy copy 0 0.6",
        # a tenth of one side: the fold at the replica's gate voltage, the input current from a core copy
        f"xfold fold vbref 0 0 sg13_lv_nmos w={fold_width / 10:g}u l={fold_length:g}u ng=2",
        f"xcascode out vbnc fold 0 sg13_lv_nmos w={cascode_width / 10:g}u l={cascode_length:g}u ng=2",
        "xinput fold vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8",
        f"vout out 0 {output}",
        ".control",
        "op",
        "let current = abs(i(vcopy))",
        "let margin = v(fold) - @n.xfold.nsg13_lv_nmos[vdss]",
        "let cascode = v(out) - v(fold) - @n.xcascode.nsg13_lv_nmos[vdss]",
        f"wrdata {probe} current margin cascode",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trim(core_length, diode_width, *corner):
    deck = bias_deck(core_length, diode_width, "trim.txt", *corner)
    values = [float(value) for value in simulate(deck, "bias_trim_", ["trim.txt"])["trim.txt"].split()]
    return values[1], values[3], values[5]


def netlist_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(x\w+) .* w=([\d.]+)u l=([\d.]+)u", line)
        if match:
            sizes[match[1]] = (float(match[2]), float(match[3]))
    return sizes


def main():
    sizes = netlist_sizes(NETLIST)
    rows = []

    drop = core_drop()
    resistance = drop / CORE_CURRENT
    estimate = (resistance - 2 * RSIL_HEAD) / RSIL_SHEET * RESISTOR_WIDTH

    core = CORE_CURRENT / lookup("pmos", "tt", PMOS_LENGTH, 0.4, 0.0, gm_id=PMOS_GM_ID)["id_w"]
    rows.append(("xcorep1", "pmos", core, f"40 uA at gm/id {PMOS_GM_ID:g}, the density of the ota's vbp devices"))

    fold_width, fold_length = OTA["fold"]
    cascode_width, cascode_length = OTA["cascode"]
    fold = lookup("nmos", "tt", fold_length, 0.2, 0.0, id_w=FOLD / fold_width)
    fold_node = fold["vdsat"] + FOLD_MARGIN
    cascode = lookup("nmos", "tt", cascode_length, 0.6 - fold_node, fold_node, id_w=BRANCH / cascode_width)
    vbnc = fold_node + cascode["vgs"]
    diode = diode_width(vbnc, cascode_length)

    # the tables miss the core's dibl and the narrow diode, so both are trimmed in simulation
    length = solve(lambda value: REFERENCE - trim(value, diode)[0], 0.5 * estimate, 2.5 * estimate, count=12)
    current = trim(length, diode)[0]
    rows.append(("xrcore", "rsil", length,
                 f"{current * 1e6:.1f} uA in a 64u copy at tt; the constant-gm equation from the tables gives l={estimate:.0f}u"))

    # fold and cascode share the headroom under the lowest output equally at ff, 85 C, 1.08 V
    def balance(value):
        _, fold_margin, cascode_margin = trim(length, value, *WORST)
        return cascode_margin - fold_margin

    width = solve(balance, 0.5 * diode, 4 * diode, count=12)
    _, fold_margin, cascode_margin = trim(length, width, *WORST)
    typical = trim(length, width)[1]
    rows.append(("xbncn", "nmos", width,
                 f"fold {fold_margin * 1e3:.0f} mV and cascode {cascode_margin * 1e3:.0f} mV over vdsat at ff, 85 C, "
                 f"1.08 V, 0.4 V out; fold {typical * 1e3:.0f} mV at tt (the tables give w={diode:.1f}u)"))

    source_width, source_length = OTA["source"]
    source = lookup("pmos", "tt", source_length, 0.2, 0.0, id_w=BRANCH / source_width)
    # the nmos sink sees about 0.25 V more vds than the core diode, and its poor gm/gds adds current
    sink = lookup("nmos", "tt", CORE_LENGTH, 0.4, 0.0, id_w=CORE_CURRENT / (2 * CORE_UNIT))
    current = REFERENCE * (1 + 0.25 * sink["gm_id"] / sink["gm_gds"])
    drop = source["vdsat"] + SOURCE_MARGIN
    rppd = ((drop / current) - 2 * RPPD_HEAD) / RPPD_SHEET * RESISTOR_WIDTH
    rows.append(("xbpcr", "rppd", rppd,
                 f"{drop * 1e3:.0f} mV at {current * 1e6:.1f} uA, {SOURCE_MARGIN * 1e3:.0f} mV over the source vdsat"))

    # the copy sits at about 0.9 V of vds against 0.4 V in the core diode, and the ota sources at 0.17 V
    copy = lookup("pmos", "tt", PMOS_LENGTH, 0.6, 0.0, gm_id=PMOS_GM_ID)
    copy_current = REFERENCE * (1 + 0.5 * copy["gm_id"] / copy["gm_gds"])
    source_current = BRANCH * (1 - 0.23 * source["gm_id"] / source["gm_gds"])
    fold_current = FOLD - BRANCH + source_current
    # the cascode replica only sets the replica fold's vds, to which vbref is insensitive
    rows.append(("xrefc", "nmos", REPLICA * REFERENCE / (BRANCH / cascode_width), "the ota cascode density"))
    rows.append(("xreff", "nmos", REPLICA * copy_current / (fold_current / fold_width),
                 f"the ota fold density, {fold_current * 1e6:.0f} uA in {fold_width:g}u, so vbref is the fold gate "
                 f"voltage at 0.6 V out"))

    failures = 0
    print(f"{'device':8} {'type':5} {'derived':>8} {'drawn':>8}  reason")
    for name, kind, value, reason in rows:
        key = "l" if kind in ("rsil", "rppd") else "w"
        drawn = sizes.get(name, (None, None))[1 if key == "l" else 0]
        close = drawn is not None and abs(drawn - value) <= 0.1 * value
        failures += not close
        print(f"{name:8} {kind:5} {key}={value:6.1f}u {key}={drawn}u  {reason}{'' if close else '  (differs)'}")
    if failures:
        print(f"{failures} values differ from {NETLIST.name} by more than 10%")
        sys.exit(1)


if __name__ == "__main__":
    main()
