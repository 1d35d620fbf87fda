import numpy as np
import pytest

import post

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(np.log10(2e6), np.log10(50e6), 15)

# generators of the integrated-noise plot, in volts; the osdi summary lines carry no volts
GENERATORS = {
    "n.xs.xota.xinp.nsg13_lv_pmos": {"idid": 30e-6, "flicker": 12e-6, "igig": 10e-6},
    "n.xs.xota.xinn.nsg13_lv_pmos": {"idid": 30e-6, "flicker": 12e-6, "igig": 10e-6},
    "n.xs.xota.xfolda.nsg13_lv_nmos": {"idid": 25e-6, "flicker": 5e-6},
    "n.xs.xota.xsrcb.nsg13_lv_pmos": {"idid": 20e-6},
    "n.xs.xota.xcaspb.nsg13_lv_pmos": {"idid": 10e-6},
    "n.xs.xcore.xfbp.xsw.nsg13_lv_nmos": {"idid": 8e-6},
    "r.xs.xcore.xcsp1.r1": {"thermal": 1e-7, "1overf": 0.0},
    "n.xs.xbias.xbpcr.nr1": {"body thermal noise": 2e-7},
    "n.xs.xota.xtail.nsg13_lv_pmos": {"idid": 1e-7},
    "r.xload.xcn.r1": {"thermal": 3e-6},
}


def node(cs, cp, drive, resistance=20e3, plate=300.0):
    # the summing node (vx) on Cs to a bottom plate (vb) that a resistance ties to the input, Cp to
    # ground and a dc path to ground; drive "current" puts 1 A into the node, "input" 1 V on the input
    rows = []
    for f in FREQUENCY:
        s = 2j * np.pi * f
        inject, source = (1.0, 0.0) if drive == "current" else (0.0, 1.0)
        # node: inject - vx / R = s Cp vx + s Cs (vx - vb); plate: (source - vb) / Rb = s Cs (vb - vx)
        matrix = np.array([[s * cp + s * cs + 1 / resistance, -s * cs],
                           [-s * cs, s * cs + 1 / plate]])
        vx, vb = np.linalg.solve(matrix, [inject, source / plate])
        current = inject - vx / resistance
        rows.append([f, vx.real, vx.imag, vb.real, vb.imag, current.real, current.imag])
    return np.array(rows)


def write(folder, cs=2.0e-12, cp=0.8e-12, kelvin=358.15, generators=GENERATORS, total=None, skip=(),
          netlist=post.ROOT / "spice" / "ota.spice"):
    post.ota_point(folder, netlist)
    np.savetxt(folder / "sampling_current.txt", node(cs, cp, "current"))
    np.savetxt(folder / "sampling_input.txt", node(cs, cp, "input"))
    lines = ["inoise_total = 1.0e+05"]
    power = 0.0
    for device, parts in generators.items():
        lines.append(f"onoise_total_{device} = 9.5e+03")
        for name, value in parts.items():
            lines.append(f"onoise_total_{device}_{name} = {value:.10e}")
            power += value ** 2
    total = np.sqrt(power) if total is None else total
    lines.insert(1, f"onoise_total = {total:.10e}")
    if "kelvin" not in skip:
        lines.append(f"kelvin = {kelvin}")
    (folder / "totals.txt").write_text("\n".join(lines) + "\n")
    return total


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def run(folder):
    return post.run("noise.py", folder)


def test_sampling_term_counts_the_whole_summing_node(tmp_path):
    cs, cp, kelvin = 2.0e-12, 0.8e-12, 358.15
    ota = write(tmp_path, cs, cp, kelvin)
    values = figures(run(tmp_path))
    sampled = 2 * BOLTZMANN * kelvin * (cs + cp) / cs ** 2
    assert values["cs_pf"] == pytest.approx(2.0, abs=1e-3)
    assert values["cp_pf"] == pytest.approx(0.8, abs=1e-3)
    assert values["sampled_uv"] == pytest.approx(1e6 * np.sqrt(sampled), rel=1e-4)
    assert values["noise_uv"] == pytest.approx(1e6 * np.sqrt(sampled + ota ** 2), rel=1e-4)
    # Cp raises the term above the 2kT/Cs of the capacitor alone, here by sqrt(1.4)
    assert values["sampled_uv"] > 1.18 * 1e6 * np.sqrt(2 * BOLTZMANN * kelvin / cs)


def test_no_parasitic_gives_two_kt_over_cs(tmp_path):
    write(tmp_path, cs=2.0e-12, cp=0.0, kelvin=300.0)
    values = figures(run(tmp_path))
    assert values["sampled_uv"] == pytest.approx(1e6 * np.sqrt(2 * BOLTZMANN * 300.0 / 2.0e-12), rel=1e-4)


def test_device_groups(tmp_path):
    write(tmp_path)
    values = figures(run(tmp_path))
    assert values["pair_uv"] == pytest.approx(np.sqrt(2 * (30 ** 2 + 12 ** 2 + 10 ** 2)), rel=1e-4)
    assert values["fold_uv"] == pytest.approx(np.hypot(25, 5), rel=1e-4)
    assert values["pmos_uv"] == pytest.approx(np.hypot(20, 10), rel=1e-4)
    assert values["switches_uv"] == pytest.approx(np.hypot(8, 0.1), rel=1e-4)
    assert values["bias_uv"] == pytest.approx(np.hypot(0.2, 0.1), abs=1e-3)
    assert values["other_uv"] == pytest.approx(3.0, rel=1e-4)
    assert values["ncas_uv"] == 0 and values["cmfb_uv"] == 0 and values["boost_uv"] == 0


def test_extracted_devices_go_by_their_gate_net(tmp_path):
    generators = {
        "n.xs.xota.x1.nsg13_lv_pmos": {"idid": 30e-6},
        "n.xs.xota.x2.nsg13_lv_pmos": {"idid": 40e-6},
        "n.xs.xota.x3.nsg13_lv_nmos": {"idid": 25e-6},
        "n.xs.xota.x4.nsg13_lv_nmos": {"idid": 7e-6},
        "n.xs.xota.x5.nsg13_lv_pmos": {"idid": 10e-6},
        "n.xs.xota.x6.nsg13_lv_pmos": {"idid": 20e-6},
        "n.xs.xota.x0.nsg13_lv_pmos": {"idid": 2e-7},
        "n.xs.xota.x7.nsg13_lv_pmos": {"idid": 1e-9},
        "n.xs.xota.x10.nsg13_lv_pmos": {"idid": 6e-6},
        "n.xs.xota.x12.nsg13_lv_nmos": {"idid": 8e-6},
    }
    write(tmp_path, generators=generators, netlist=post.CASES / "ota_extracted.spice")
    values = figures(run(tmp_path))
    assert values["boost_uv"] == pytest.approx(10, rel=1e-4)
    assert values["pair_uv"] == pytest.approx(50, rel=1e-4)
    assert values["fold_uv"] == pytest.approx(25, rel=1e-4)
    assert values["ncas_uv"] == pytest.approx(7, rel=1e-4)
    assert values["pmos_uv"] == pytest.approx(np.hypot(10, 20), rel=1e-4)
    assert values["bias_uv"] == pytest.approx(0.2, rel=1e-3)
    assert values["other_uv"] == pytest.approx(1e-3, rel=1e-2)


def test_ota_device_not_in_the_netlist_fails(tmp_path):
    write(tmp_path, generators={**GENERATORS, "n.xs.xota.x99.nsg13_lv_pmos": {"idid": 1e-6}})
    assert post.fails(run(tmp_path), "noise_uv")


def test_ota_device_in_triode_fails(tmp_path):
    write(tmp_path)
    post.ota_point(tmp_path, vds={"xfoldb": 0.02})
    assert post.fails(run(tmp_path), "noise_uv")


def test_generators_that_miss_the_total_fail(tmp_path):
    write(tmp_path, total=80e-6)
    assert post.fails(run(tmp_path), "noise_uv")


def test_missing_temperature_fails(tmp_path):
    write(tmp_path, skip=("kelvin",))
    assert post.fails(run(tmp_path), "noise_uv")


def test_missing_file_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "sampling_input.txt").unlink()
    assert post.fails(run(tmp_path), "noise_uv")


def test_garbled_file_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "sampling_current.txt").write_text((post.CASES / "garbled_noise.txt").read_text())
    assert post.fails(run(tmp_path), "noise_uv")


def test_garbled_totals_fail(tmp_path):
    write(tmp_path)
    text = (tmp_path / "totals.txt").read_text().replace("onoise_total = ", "onoise_total = nan")
    (tmp_path / "totals.txt").write_text(text)
    assert post.fails(run(tmp_path), "noise_uv")


def test_node_that_is_not_capacitive_fails(tmp_path):
    write(tmp_path)
    data = np.loadtxt(tmp_path / "sampling_input.txt")
    data[:, 5:7] *= -1
    np.savetxt(tmp_path / "sampling_input.txt", data)
    assert post.fails(run(tmp_path), "noise_uv")
