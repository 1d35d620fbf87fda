import os
import re
import subprocess
import sys
from pathlib import Path

import tomllib

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import otaop  # noqa: E402
import record  # noqa: E402
import sfdr  # noqa: E402
from wake import crossings  # noqa: E402


def bench_cells(config=ROOT / "signoff" / "sha.toml"):
    # the cells that signoff puts in the netlist for the model bench
    benches = tomllib.loads(config.read_text()).get("bench", [])
    cells = [bench.get("cell") for bench in benches if bench.get("name") == "model"]
    if len(cells) != 1 or not cells[0]:
        raise SystemExit(f"model: {config} has no model bench with its cells")
    return tuple(cells[0])


CELLS = bench_cells()
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CURVE_POINTS = 161
CURVE_REACH = 0.8
CURVE_LEAST_GAIN = 2.0
PERIOD_NS = 100.0
ADVANCE_NS = 1.2
CORE_SAMPLE_NS = 48.9
CORE_SKIP = 4
CORE_SAMPLES = 40
FULL_SCALE = 0.4
CORE_OPTIONS = "reltol=1e-5"


def assemble(deck, header, netlist, cells=CELLS):
    # the listed cells come from the netlist, as signoff's own runs take them
    lines = deck.read_text().splitlines()
    body = [f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        body += expand(line, deck.parent, cells)
    return "\n".join([lines[0], *body, ".end", ""])


def expand(line, folder, cells):
    match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", line.strip())
    if line.strip().lower() == ".end":
        return []
    if not match:
        return [line]
    path = (folder / match[1]).resolve()
    text, skipping = [], False
    for inner in path.read_text().splitlines():
        words = inner.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1].lower() in cells:
            skipping = True
        elif skipping and words[:1] and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            text += expand(inner, path.parent, cells)
    return text


def simulate(name, deck, folder, header, netlist, stop=None, options=None):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = assemble(deck, header, netlist)
    if stop is not None:
        text, count = re.subn(r"(?im)^(\.tran\s+\S+\s+)\S+", rf"\g<1>{stop}", text)
        if count != 1:
            raise SystemExit(f"model: {deck} has no single .tran line to shorten")
    if options is not None:
        text = text.replace("\n.end\n", f"\n.option {options}\n.end\n")
    (run / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.match(r"(?i)\s*(error|.*failed!|.*timestep too small)", line)]
    if done.returncode != 0 or problems:
        cause = problems[0] if problems else f"exit code {done.returncode}"
        raise SystemExit(f"model: the {name} simulation failed: {cause}; see {run}/run.log")
    return run, done.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


def fit_ota_curve(vod, vid, points=CURVE_POINTS, reach=CURVE_REACH, least_gain=CURVE_LEAST_GAIN):
    # the table spans the output range around zero where the ota still has gain, within +-reach
    order = np.argsort(vid)
    vod, vid = vod[order], vid[order]
    gain = np.gradient(vod, vid)
    centre = int(np.argmin(np.abs(vod)))
    if abs(vod[centre]) > 0.05 or gain[centre] < least_gain:
        raise SystemExit("model: the ota sweep has no gain at zero output")
    low = centre
    while low > 0 and gain[low - 1] >= least_gain and vod[low - 1] >= -reach:
        low -= 1
    high = centre
    while high < len(vod) - 1 and gain[high + 1] >= least_gain and vod[high + 1] <= reach:
        high += 1
    if vod[high] - vod[low] < 0.1:
        raise SystemExit("model: the ota curve spans less than 0.1 V of output")
    grid = np.linspace(vod[low], vod[high], points)
    return grid, np.interp(grid, vod[low:high + 1], vid[low:high + 1])


def gain_db(table, vod):
    grid, values = table
    return 20 * np.log10(np.interp(vod, grid, np.gradient(grid, values)))


def swing_gain_db(table, swing=FULL_SCALE):
    # lowest gain over the part of the swing that the table reaches
    grid, values = table
    inside = np.abs(grid) <= swing
    return 20 * np.log10(np.min(np.gradient(grid, values)[inside]))


def switch_regressors(v, slope):
    return np.column_stack([np.ones_like(v), v, v ** 2, v ** 3, slope, v * slope, v ** 2 * slope])


def fit_switch(v, slope, held):
    # held = gain (v + s0 + s2 v^2 + s3 v^3 - (d0 + d1 v + d2 v^2) dv/dt), the gain and its sign free
    solution, *_ = np.linalg.lstsq(switch_regressors(v, slope), held, rcond=None)
    if not np.isfinite(solution).all() or abs(solution[1]) < 0.1:
        raise SystemExit("model: the core's held record does not follow its input")
    offset, gain, square, cube, delay, delay_linear, delay_square = solution / solution[1]
    return {"switch_static_0": offset, "switch_static_2": square, "switch_static_3": cube,
            "switch_dynamic_0": -delay, "switch_dynamic_1": -delay_linear, "switch_dynamic_2": -delay_square}


def core_samples(time, held, skip=CORE_SKIP, count=CORE_SAMPLES):
    # sample k is flipped onto the summing nodes at the end of cycle k
    instants = np.arange(skip + count) * PERIOD_NS * 1e-9
    if instants[-1] + 99e-9 > time[-1]:
        raise SystemExit("model: the core record ends before its last sample")
    values = np.interp(instants + 99e-9, time, held)[skip:]
    sample_at = instants[skip:] + CORE_SAMPLE_NS * 1e-9
    omega = 2 * np.pi * sfdr.TONE_BIN / sfdr.RECORD / (PERIOD_NS * 1e-9)
    v = FULL_SCALE * np.sin(omega * sample_at)
    slope = FULL_SCALE * omega * np.cos(omega * sample_at) * 1e-9
    return v, slope, values


def fit_step(time, vod, clock, ph2, ph2a, vdd):
    # slew from the steepest slope between a quarter and three quarters of the step, which leaves out the
    # coupling spike at the flip, from each hold after the first two; and the delays of the phases
    half = vdd / 2
    clock_rise, clock_fall = crossings(time, clock, half, True), crossings(time, clock, half, False)
    hold_start, hold_end = crossings(time, ph2, half, True), crossings(time, ph2a, half, False)
    if len(hold_start) < 4 or len(hold_end) < 4:
        raise SystemExit("model: the step record has fewer than four holds")
    slopes = []
    for start in hold_start[2:]:
        ends = hold_end[hold_end > start]
        if len(ends) == 0:
            break
        inside = (time >= start) & (time <= ends[0])
        final = np.interp(ends[0], time, vod)
        middle = np.abs(vod[inside] - final) <= 0.75 * abs(final)
        middle &= np.abs(vod[inside] - final) >= 0.25 * abs(final)
        if not middle.any():
            raise SystemExit("model: a hold of the step record never crosses the middle of its step")
        slopes.append(np.max(np.abs(np.gradient(vod[inside], time[inside]))[middle]))
    if not slopes:
        raise SystemExit("model: the step record has no complete hold")
    clock_delay = np.median([end - clock_rise[clock_rise < end][-1] for end in hold_end if np.any(clock_rise < end)])
    hold_delay = np.median([start - clock_fall[clock_fall < start][-1]
                            for start in hold_start if np.any(clock_fall < start)])
    return {"slew": np.min(slopes) * 1e-9, "clock_delay": clock_delay * 1e9,
            "nonoverlap": hold_delay * 1e9 - clock_delay * 1e9 - ADVANCE_NS}


def write_parameters(path, parameters, curve=None):
    with open(path, "w") as out:
        for name, value in parameters.items():
            out.write(f"{name} {value:.12e}\n")
        for vod, vid in zip(*(curve if curve is not None else ((), ()))):
            out.write(f"ota_curve {vod:.12e} {vid:.12e}\n")


def read_parameters(path):
    # the named values and the ota curve
    parameters, curve = {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"model: cannot read {path}: {error}")
    for line in lines:
        words = line.split()
        try:
            if words[:1] == ["ota_curve"] and len(words) == 3:
                curve.append((float(words[1]), float(words[2])))
            elif len(words) == 2 and words[0] != "ota_curve":
                parameters[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise SystemExit(f"model: {path} has a line that is not a name and a number: {line!r}")
    if not parameters:
        raise SystemExit(f"model: {path} holds no parameter")
    return parameters, (np.array([point[0] for point in curve]), np.array([point[1] for point in curve]))


def build_model(folder):
    library = Path(os.environ["PDK_ROOT"]) / STDCELL
    sources = [ROOT / "model/sha.sv", ROOT / "model/record_tb.sv", ROOT / "rtl/seq.sv",
               library / "sg13g2_stdcell.v", library / "sg13g2_udp.v"]
    binary = Path(folder) / "record_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "record_tb", "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    errors = [line for line in done.stderr.splitlines() if "sorry: ifnone" not in line]
    if done.returncode != 0 or not binary.exists():
        raise SystemExit("model: iverilog failed: " + " ".join(errors[:3]))
    return binary


def run_model(binary, parameters, output, tone_bin, samples, amplitude, noise, seed=1):
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameters}", f"+out={output}",
                           f"+bin={tone_bin}", f"+samples={samples}", f"+amplitude={amplitude}",
                           f"+noise={1 if noise else 0}", f"+seed={seed}"], capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower() or "fatal" in done.stdout.lower():
        raise SystemExit(f"model: vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    values = record_values(output)
    if len(values) != samples:
        raise SystemExit(f"model: {output} holds {len(values)} samples, not {samples}")
    return values


def record_values(path):
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise SystemExit(f"model: cannot read {path}: {error}")
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise SystemExit(f"model: {path} is not one column of finite numbers")
    return values


def fit(folder, header, netlist, vdd, vcm, kelvin):
    parameters = {"vdd": vdd, "vcm": vcm, "kelvin": kelvin}

    # ota gain against output
    run, _ = simulate("ota_curve", ROOT / "model/ota_curve.sp", folder, header, netlist)
    vod, vid = record.load(run / "ota_curve.txt", 4, "model")[[1, 3]]
    curve = fit_ota_curve(vod, vid)

    # hold loop crossover
    run, _ = simulate("loop", ROOT / "benches/loop.sp", folder, header, netlist)
    otaop.check(run, "model", netlist)
    _, crossover = loop.phase_margin(*loop.loop_gain(run / "dm_hold.txt"))
    parameters["tau"] = 1e9 / (2 * np.pi * crossover)

    # noise and feedback factor
    _, text = simulate("noise", ROOT / "benches/noise.sp", folder, header, netlist)
    noise = figures(text)
    if "ota_uv" not in noise or "beta" not in noise:
        raise SystemExit("model: the noise simulation printed no ota_uv or beta")
    parameters["feedback_factor"] = noise["beta"]
    parameters["ota_noise"] = noise["ota_uv"] * 1e-6

    # slew and phases
    run, _ = simulate("step", ROOT / "model/step.sp", folder, header, netlist)
    parameters |= fit_step(*record.load(run / "step.txt", 5, "model"), vdd)

    # switch tracking from the core alone, on a shorter record than its own bench
    # At reltol 1e-4 the held values carry about 2 uV of numerical error, which the fit took for a dynamic
    # third-order term near -108 dBc; at 1e-5 the residual is 0.13 uV and the term is gone.
    stop = f"{(CORE_SKIP + CORE_SAMPLES) * PERIOD_NS + 50:g}n"
    run, _ = simulate("core", ROOT / "benches/core.sp", folder, header, netlist, stop, options=CORE_OPTIONS)
    parameters |= fit_switch(*core_samples(*record.load(run / "held.txt", 2, "model")))
    return parameters, curve


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    parameters, curve = fit(folder, header, netlist, vdd, vcm, temperature + 273.15)
    write_parameters(folder / "model.parameters", parameters, curve)

    print(f"ota_gain_mid_db = {gain_db(curve, 0.0):.3f}")
    print(f"ota_gain_swing_db = {swing_gain_db(curve):.3f}")
    print(f"ota_reach_v = {min(-curve[0][0], curve[0][-1]):.4f}")
    print(f"tau_ns = {parameters['tau']:.4f}")
    print(f"slew_v_per_us = {parameters['slew'] * 1e3:.3f}")
    print(f"ota_noise_uv = {parameters['ota_noise'] * 1e6:.3f}")
    print(f"switch_cube_per_v2 = {parameters['switch_static_3']:.4e}")

    # ngspice's transient devices make no noise, so the figure compared with the transistors is the
    # model's with its noise off
    binary = build_model(folder)
    held = run_model(binary, folder / "model.parameters", folder / "model_held.txt", sfdr.TONE_BIN, sfdr.RECORD,
                     FULL_SCALE, noise=False)
    print(f"held_gain = {np.abs(np.fft.rfft(held))[sfdr.TONE_BIN] * 2 / sfdr.RECORD / FULL_SCALE:.5f}")
    print(f"sfdr_dbc = {sfdr.sfdr_dbc(held):.3f}")


if __name__ == "__main__":
    main()
