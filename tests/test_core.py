import numpy as np
import pytest

import post

PERIOD = 100e-9
STEP = 0.5e-9


def write_held(folder, values, track=None, settling=None):
    # sample k sits on the summing nodes in the second half of cycle k
    time = np.arange(0, 14.05e-6, STEP)
    cycle = np.clip(np.floor(time / PERIOD).astype(int), 0, len(values) - 1)
    phase = time - cycle * PERIOD
    held = values[cycle]
    if settling is not None:
        held = np.where(phase < 90e-9, held + settling[cycle], held)
    if track is not None:
        held = np.where(phase < 50e-9, track, held)
    np.savetxt(folder / "held.txt", np.column_stack([time, held]))


def tone(spurs=(), start_spur=None):
    k = np.arange(140)
    n = k - 12
    x = 0.36 * np.sin(2 * np.pi * 59 * n / 128 + 0.3)
    for bin_, dbc in spurs:
        x = x + 0.36 * 10 ** (-dbc / 20) * np.sin(2 * np.pi * bin_ * n / 128 + 1.1)
    if start_spur is not None:
        x[:12] += start_spur
    return x


def run(folder):
    return post.run("core.py", folder)


def figure(result):
    return post.figure(result, "sfdr_dbc")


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


def test_reads_the_end_of_the_hold(tmp_path):
    write_held(tmp_path, tone([(49, 75.0)]), settling=0.05 * tone() ** 2)
    assert figure(run(tmp_path)) == pytest.approx(75.0, abs=0.05)


def test_first_twelve_samples_are_discarded(tmp_path):
    write_held(tmp_path, tone([(49, 75.0)], start_spur=0.05))
    assert figure(run(tmp_path)) == pytest.approx(75.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    assert post.fails(run(tmp_path), "sfdr_dbc")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "held.txt").write_text((post.CASES / "garbled_held.txt").read_text())
    assert post.fails(run(tmp_path), "sfdr_dbc")


def test_short_record_fails(tmp_path):
    time = np.arange(0, 5e-6, STEP)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, np.sin(time * 1e7)]))
    assert post.fails(run(tmp_path), "sfdr_dbc")
