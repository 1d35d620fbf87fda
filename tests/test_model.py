import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import record  # noqa: E402
import spectrum  # noqa: E402
import sfdr  # noqa: E402


def polynomial_sweep(cube):
    vod = np.linspace(-0.9, 0.9, 2001)
    return vod, 1e-4 + vod / 350 + cube * vod ** 3


def test_ota_curve_follows_known_polynomial():
    vod, vid = polynomial_sweep(3e-3)
    grid, values = fit.fit_ota_curve(vod, vid)
    assert grid[0] == pytest.approx(-0.8, abs=1e-3) and grid[-1] == pytest.approx(0.8, abs=1e-3)
    assert values == pytest.approx(1e-4 + grid / 350 + 3e-3 * grid ** 3, abs=1e-8)
    assert fit.gain_db((grid, values), 0.0) == pytest.approx(20 * np.log10(350), abs=0.01)
    assert fit.swing_gain_db((grid, values)) == pytest.approx(-20 * np.log10(1 / 350 + 9e-3 * 0.16), abs=0.01)


def test_ota_curve_sign_of_cube():
    # the gain falls towards the ends with a positive cube and rises with a negative one
    rising = fit.fit_ota_curve(*polynomial_sweep(3e-3))
    falling = fit.fit_ota_curve(*polynomial_sweep(-1e-3))
    assert fit.swing_gain_db(rising) < fit.gain_db(rising, 0.0) - 3
    assert fit.gain_db(falling, 0.4) > fit.gain_db(falling, 0.0) + 1


def test_ota_curve_stops_where_the_gain_is_gone():
    # vod = 0.5 tanh(350 vid / 0.5) has a gain of two at 0.5 sqrt(1 - 2 / 350)
    vid = np.linspace(-0.02, 0.02, 4001)
    vod = 0.5 * np.tanh(350 * vid / 0.5)
    grid, _ = fit.fit_ota_curve(vod[::-1], vid[::-1])
    assert grid[-1] == pytest.approx(0.5 * np.sqrt(1 - 2 / 350), abs=2e-3)
    assert grid[0] == pytest.approx(-0.5 * np.sqrt(1 - 2 / 350), abs=2e-3)


def test_ota_curve_without_gain_at_zero_fails():
    vod = np.linspace(0.2, 0.9, 701)
    with pytest.raises(SystemExit):
        fit.fit_ota_curve(vod, vod / 350)
    vid = np.linspace(-0.02, 0.02, 401)
    with pytest.raises(SystemExit):
        fit.fit_ota_curve(vid, vid)


def test_ota_curve_garbled_record_fails():
    with pytest.raises(SystemExit):
        record.load(CASES / "garbled_ota_curve.txt", 2, "model")


def switch_case():
    return {"switch_static_0": 2e-4, "switch_static_2": -3e-4, "switch_static_3": 5e-4,
            "switch_dynamic_0": 0.08, "switch_dynamic_1": 0.01, "switch_dynamic_2": -0.02}


def synthetic_core(case, gain):
    omega = 2 * np.pi * 59 / 128 / 100.0
    t = np.arange(128) * 100.0 + 48.9
    v = 0.4 * np.sin(omega * t)
    slope = 0.4 * omega * np.cos(omega * t)
    sampled = (v + case["switch_static_0"] + case["switch_static_2"] * v ** 2 + case["switch_static_3"] * v ** 3
               - (case["switch_dynamic_0"] + case["switch_dynamic_1"] * v + case["switch_dynamic_2"] * v ** 2) * slope)
    return v, slope, gain * sampled


@pytest.mark.parametrize("gain", [-0.78, 0.78])
def test_switch_fit_recovers_known_error(gain):
    case = switch_case()
    found = fit.fit_switch(*synthetic_core(case, gain))
    for name, value in case.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_switch_fit_without_signal_fails():
    v, slope, _ = synthetic_core(switch_case(), 1.0)
    with pytest.raises(SystemExit):
        fit.fit_switch(v, slope, np.full_like(v, 1e-3))


def synthetic_step(slew, tau, clock_delay, hold_delay):
    # clk high in the first half of each period; ph2 from hold_delay after its fall to 1.2 ns after ph2a,
    # which falls clock_delay after the next rise; the output slews and settles to +-0.4 V in each hold
    time = np.arange(0, 600e-9, 0.05e-9)
    period = 100e-9
    within = time % period
    clock = np.where(within < 50e-9, 1.2, 0.0)
    since = (time - 50e-9 - hold_delay) % period
    hold_length = 50e-9 - hold_delay + clock_delay
    ph2 = np.where(since < hold_length + 1.2e-9, 1.2, 0.0)
    ph2a = np.where((since + 1.2e-9) % period < hold_length + 1.2e-9, 1.2, 0.0)
    sign = np.where(np.floor((time - 50e-9 - hold_delay) / period) % 2 == 0, 1.0, -1.0)
    target = 0.4
    slewing = (target - slew * tau) / slew
    rise = np.where(since < slewing, slew * since, target - slew * tau * np.exp(-(since - slewing) / tau))
    vod = np.where(since < hold_length + 2.2e-9, sign * rise, 0.0)
    return time, vod, clock, ph2, ph2a


def test_step_fit_recovers_slew_and_delays():
    found = fit.fit_step(*synthetic_step(40e6, 3e-9, 0.5e-9, 2.7e-9), 1.2)
    assert found["slew"] == pytest.approx(0.04, rel=0.02)
    assert found["clock_delay"] == pytest.approx(0.5, abs=0.06)
    assert found["nonoverlap"] == pytest.approx(2.7 - 0.5 - 1.2, abs=0.06)


def test_step_fit_too_short_fails():
    time, vod, clock, ph2, ph2a = (column[:1500] for column in synthetic_step(40e6, 3e-9, 0.5e-9, 2.7e-9))
    with pytest.raises(SystemExit):
        fit.fit_step(time, vod, clock, ph2, ph2a, 1.2)


def two_tones(length, tone_bin, spur_bin, spur_dbc):
    n = np.arange(length)
    return 0.4 * np.sin(2 * np.pi * tone_bin * n / length + 0.3) + 0.4 * 10 ** (-spur_dbc / 20) * np.sin(
        2 * np.pi * spur_bin * n / length + 1.1)


def test_sndr_of_known_spur():
    record = two_tones(4096, 1021, 77, 60.0)
    assert spectrum.sndr_db(record, 1021) == pytest.approx(60.0, abs=1e-6)
    assert sfdr.sfdr_dbc(record, 1021) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_any_bin_keeps_the_59_of_128_default():
    record = two_tones(128, 59, 49, 80.0)
    assert sfdr.sfdr_dbc(record) == pytest.approx(80.0, abs=1e-6)
    assert sfdr.sfdr_dbc(record, 59) == pytest.approx(80.0, abs=1e-6)


def test_noise_floor_of_known_spur():
    # one spur off the harmonics at -60 dBc of a -6 dBFS tone: its power spread over the kept bins
    length, tone_bin = 4096, 1021
    n = np.arange(length)
    amplitude = 0.2
    record = amplitude * np.sin(2 * np.pi * tone_bin * n / length)
    record += amplitude * 1e-3 * np.sin(2 * np.pi * 77 * n / length)
    kept = length // 2 - 1 - len(spectrum.harmonic_bins(tone_bin, length))
    expected = 10 * np.log10((amplitude * 1e-3 / 0.4) ** 2 / kept)
    assert spectrum.noise_floor_dbfs(record, tone_bin, 0.4) == pytest.approx(expected, abs=1e-6)


def test_noise_floor_leaves_harmonics_out():
    length, tone_bin = 4096, 1021
    n = np.arange(length)
    record = 0.4 * np.sin(2 * np.pi * tone_bin * n / length) + 1e-3 * np.sin(2 * np.pi * 3 * tone_bin * n / length)
    assert spectrum.noise_floor_dbfs(record, tone_bin, 0.4) < -250


def test_worst_in_both_orders():
    assert spectrum.worst({"a": 80.0, "b": 72.0}) == ("b", 72.0)
    assert spectrum.worst({"b": 72.0, "a": 80.0}) == ("b", 72.0)
    with pytest.raises(SystemExit):
        spectrum.worst({})


def test_spectrum_tone_outside_record_fails():
    with pytest.raises(SystemExit):
        spectrum.sndr_db(np.zeros(16), 9)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.parameters"
    fit.write_parameters(path, {"tau": 3.1, "slew": 0.042}, (np.array([-0.5, 0.5]), np.array([-2e-3, 2e-3])))
    parameters, (vod, vid) = fit.read_parameters(path)
    assert parameters == pytest.approx({"tau": 3.1, "slew": 0.042})
    assert vod == pytest.approx([-0.5, 0.5]) and vid == pytest.approx([-2e-3, 2e-3])


def test_parameters_missing_and_garbled_fail(tmp_path):
    with pytest.raises(SystemExit):
        fit.read_parameters(tmp_path / "none.parameters")
    with pytest.raises(SystemExit):
        fit.read_parameters(CASES / "garbled_parameters.txt")


def test_model_record_garbled_fails():
    with pytest.raises(SystemExit):
        fit.record_values(CASES / "garbled_model_held.txt")


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    return fit.build_model(tmp_path_factory.mktemp("model"))


def run_ideal(binary, folder, gain=1e9, **changes):
    parameters = {"feedback_factor": 0.5, "tau": 1.0, "slew": 1.0, "ota_noise": 0.0} | changes
    path = folder / "model.parameters"
    fit.write_parameters(path, parameters, (np.array([-0.8, 0.8]), np.array([-0.8, 0.8]) / gain))
    return fit.run_model(binary, path, folder / "held.txt", 59, 128, 0.4, noise=False)


def line(held, tone_bin=59):
    return np.abs(np.fft.rfft(held))[tone_bin] * 2 / len(held)


def test_model_gain_from_ota_gain_and_feedback_factor(model_binary, tmp_path):
    held = run_ideal(model_binary, tmp_path, gain=100)
    assert line(held) == pytest.approx(0.4 / (1 + 1 / (100 * 0.5)), rel=1e-5)


@pytest.mark.parametrize("cube", [1e-3, -1e-3])
def test_model_switch_cube(model_binary, tmp_path, cube):
    held = run_ideal(model_binary, tmp_path, switch_static_3=cube)
    # v + c v^3 gives the tone 3/4 c A^3 more and a third harmonic of c A^3 / 4, folded to bin 49
    assert line(held) == pytest.approx(0.4 + 0.75 * cube * 0.4 ** 3, abs=2e-7)
    assert sfdr.sfdr_dbc(held) == pytest.approx(20 * np.log10(0.4 / (abs(cube) * 0.4 ** 3 / 4)), abs=0.05)


def test_model_slew_limits_the_hold(model_binary, tmp_path):
    # 0.4 V in a hold of about 46 ns cannot be reached at 5 mV/ns
    held = run_ideal(model_binary, tmp_path, slew=0.005)
    assert np.max(np.abs(held)) < 0.25
    assert np.max(np.abs(held)) > 0.2


def test_model_noise_switch(model_binary, tmp_path):
    path = tmp_path / "model.parameters"
    fit.write_parameters(path, {"ota_noise": 1e-3})
    quiet = fit.run_model(model_binary, path, tmp_path / "quiet.txt", 59, 128, 0.4, noise=False)
    loud = fit.run_model(model_binary, path, tmp_path / "loud.txt", 59, 128, 0.4, noise=True, seed=3)
    again = fit.run_model(model_binary, path, tmp_path / "again.txt", 59, 128, 0.4, noise=True, seed=3)
    assert np.std(loud - quiet) == pytest.approx(np.sqrt(1e-6 + 2 * 1.380649e-23 * 300.15 / 2e-12), rel=0.25)
    assert np.array_equal(loud, again)


def test_model_clips_at_the_end_of_the_ota_curve(model_binary, tmp_path):
    held = run_ideal(model_binary, tmp_path, gain=1000)
    assert np.max(np.abs(held)) == pytest.approx(0.4 / (1 + 1 / 500), rel=1e-3)
    path = tmp_path / "short.parameters"
    fit.write_parameters(path, {"feedback_factor": 0.5, "tau": 1.0, "slew": 1.0},
                         (np.array([-0.3, 0.3]), np.array([-0.3, 0.3]) / 1000))
    short = fit.run_model(model_binary, path, tmp_path / "short.txt", 59, 128, 0.4, noise=False)
    # past the table the ota has a gain of one, so the output stays within a few mV of its end
    assert 0.3 < np.max(np.abs(short)) < 0.3 + 0.1 * 0.5
    assert sfdr.sfdr_dbc(short) < 30


def test_model_falling_ota_curve_fails(model_binary, tmp_path):
    path = tmp_path / "model.parameters"
    fit.write_parameters(path, {"tau": 1.0}, (np.array([-0.5, 0.5]), np.array([2e-3, -2e-3])))
    with pytest.raises(SystemExit):
        fit.run_model(model_binary, path, tmp_path / "held.txt", 59, 128, 0.4, noise=False)


def test_model_unknown_parameter_fails(model_binary, tmp_path):
    path = tmp_path / "model.parameters"
    fit.write_parameters(path, {"gain_of_nothing": 1.0})
    with pytest.raises(SystemExit):
        fit.run_model(model_binary, path, tmp_path / "held.txt", 59, 128, 0.4, noise=False)


def test_model_wake_up(tmp_path):
    # outputs at 0 V in power-down, early holds wrong while the bias settles; pd falls at 3002 ns, two
    # synchroniser edges and five counted edges later ready rises at 3650 ns
    library = Path(os.environ["PDK_ROOT"]) / fit.STDCELL
    binary = tmp_path / "wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "wake_tb", "-o", str(binary), str(ROOT / "model/sha.sv"),
                    str(CASES / "wake_tb.sv"), str(ROOT / "rtl/seq.sv"), str(library / "sg13g2_stdcell.v"),
                    str(library / "sg13g2_udp.v")], capture_output=True, check=True)
    lines = subprocess.run(["vvp", "-n", str(binary), "+noise=0"], capture_output=True, text=True).stdout.splitlines()
    down = [line.split() for line in lines if line.startswith("powered_down")]
    assert down == [["powered_down", "0", "0.000000000", "0.000000000"]]
    held = [(float(time), int(ready), float(value)) for _, time, ready, value in
            (line.split() for line in lines if line.startswith("held"))]
    assert len(held) == 12
    settled = 0.3 / (1 + 1 / (355 * 0.65))
    first_ready = next(index for index, (_, ready, _) in enumerate(held) if ready)
    assert held[first_ready][0] == pytest.approx(3652, abs=1)
    assert all(abs(value - settled) < 100e-6 for _, ready, value in held if ready)
    assert abs(held[0][2] - settled) > 1e-3
