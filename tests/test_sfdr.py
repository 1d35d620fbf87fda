import numpy as np
import pytest

import post

PERIOD = 100e-9
STEP = 0.5e-9


def source_wave(time):
    # 0.4 V at 4.609375 MHz, in phase with tone() at the sample instants k x 100 ns + 50 ns
    return 0.4 * np.sin(2 * np.pi * 4.609375e6 * (time - 1.25e-6) + 0.3)


def write_held(folder, values, track=None, source=None):
    # held value during ph1 of cycle k + 1, something else while tracking
    time = np.arange(0, 14.05e-6, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    in_hold = (time - cycle * PERIOD) >= 50e-9
    index = np.clip(cycle - 1, 0, len(values) - 1)
    held = values[index]
    if track is not None:
        held = np.where(in_hold, track, held)
    if source is None:
        source = source_wave(time)
    np.savetxt(folder / "held.txt", np.column_stack([time, held, time, source]))


def tone(spurs=(), start_spur=None, gain=1.0):
    k = np.arange(140)
    n = k - 12
    x = gain * 0.4 * np.sin(2 * np.pi * 59 * n / 128 + 0.3)
    for bin_, dbc in spurs:
        x = x + 0.4 * 10 ** (-dbc / 20) * np.sin(2 * np.pi * bin_ * n / 128 + 1.1)
    if start_spur is not None:
        x[:12] += start_spur
    return x


def run(folder):
    return post.run("sfdr.py", folder)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert sorted(values) == ["held_gain", "sfdr_dbc"]
    return values


def figure(result):
    return figures(result)["sfdr_dbc"]


def gain(result):
    return figures(result)["held_gain"]


def test_third_harmonic(tmp_path):
    # 3 x 59 = 177 folds to bin 49
    write_held(tmp_path, tone([(49, 75.0)]))
    assert figure(run(tmp_path)) == pytest.approx(75.0, abs=0.05)


def test_twice_the_spur_reads_six_db_less(tmp_path):
    write_held(tmp_path, tone([(49, 69.0)]))
    assert figure(run(tmp_path)) == pytest.approx(69.0, abs=0.05)


@pytest.mark.parametrize("spurs", [[(49, 72.0), (20, 80.0)], [(49, 80.0), (20, 72.0)]])
def test_largest_spur_in_either_order(tmp_path, spurs):
    write_held(tmp_path, tone(spurs))
    assert figure(run(tmp_path)) == pytest.approx(72.0, abs=0.05)


def test_reads_the_held_half_of_the_cycle(tmp_path):
    time = np.arange(0, 14.05e-6, STEP)
    write_held(tmp_path, tone([(49, 75.0)]), track=0.3 * np.sin(2 * np.pi * 1.3e6 * time) ** 3)
    assert figure(run(tmp_path)) == pytest.approx(75.0, abs=0.05)


def test_first_twelve_samples_are_discarded(tmp_path):
    write_held(tmp_path, tone([(49, 75.0)], start_spur=0.05))
    assert figure(run(tmp_path)) == pytest.approx(75.0, abs=0.05)


def test_held_gain(tmp_path):
    write_held(tmp_path, tone([(49, 75.0)], gain=0.976))
    assert gain(run(tmp_path)) == pytest.approx(0.976, abs=2e-4)


def test_half_the_tone_reads_half_the_gain(tmp_path):
    write_held(tmp_path, tone([(49, 75.0)], gain=0.488))
    assert gain(run(tmp_path)) == pytest.approx(0.488, abs=2e-4)


def test_inverted_tone_reads_negative_gain(tmp_path):
    write_held(tmp_path, tone([(49, 75.0)], gain=-0.976))
    assert gain(run(tmp_path)) == pytest.approx(-0.976, abs=2e-4)


def test_gain_reads_the_source_not_a_constant(tmp_path):
    time = np.arange(0, 14.05e-6, STEP)
    write_held(tmp_path, tone([(49, 75.0)]), source=0.5 * source_wave(time))
    assert gain(run(tmp_path)) == pytest.approx(2.0, abs=5e-4)


def test_missing_file_fails(tmp_path):
    assert post.fails(run(tmp_path), "sfdr_dbc")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "held.txt").write_text((post.CASES / "garbled_held.txt").read_text())
    assert post.fails(run(tmp_path), "sfdr_dbc")
    assert post.fails(run(tmp_path), "held_gain")


def test_garbled_source_fails(tmp_path):
    (tmp_path / "held.txt").write_text((post.CASES / "garbled_source.txt").read_text())
    assert post.fails(run(tmp_path), "held_gain")


def test_record_without_source_fails(tmp_path):
    time = np.arange(0, 14.05e-6, STEP)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, np.sin(time * 1e7)]))
    assert post.fails(run(tmp_path), "held_gain")


def test_time_columns_that_differ_fail(tmp_path):
    time = np.arange(0, 14.05e-6, STEP)
    held = 0.4 * np.sin(time * 1e7)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, held, time + 1e-9, source_wave(time)]))
    assert post.fails(run(tmp_path), "held_gain")


def test_short_record_fails(tmp_path):
    time = np.arange(0, 5e-6, STEP)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, np.sin(time * 1e7), time, np.sin(time * 1e7)]))
    assert post.fails(run(tmp_path), "sfdr_dbc")
