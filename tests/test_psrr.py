import math

import numpy as np
import pytest

from kapmod import psrr

PERIOD = 122.0703125e-9


def tone(count, amplitude=10e-3):
    return amplitude * np.sin(2 * np.pi * 10e3 * PERIOD * np.arange(1, count + 1))


@pytest.mark.parametrize("k_int, k_dir", [(3e-4, -2e-3), (-2e-3, 3e-4), (1e-5, 0.0)])
def test_split_recovers_both_parts(k_int, k_dir):
    supply = tone(100)
    difference = k_int * np.cumsum(supply) + k_dir * supply
    found = psrr.split_supply(supply, difference)
    assert found == pytest.approx((k_int, k_dir, 0, 0), rel=1e-6, abs=1e-12)


def test_gain_terms_do_not_leak_into_the_supply_terms():
    count = 15
    supply = 0.11 * np.minimum(np.arange(1, count + 1) / 8, 1)
    increment = np.tile([-0.25, 0.25, 0.25, -0.25], 4)[1:count + 1]
    previous = np.concatenate([[-0.25], increment[:-1]])
    turned = np.sign(increment) != np.sign(previous)
    difference = (2e-4 * np.cumsum(supply) - 3e-4 * supply
                  + 4e-3 * np.cumsum(supply * increment) + 2e-2 * np.cumsum(supply * increment * turned))
    found = psrr.split_supply(supply, difference, increment, turned)
    assert found == pytest.approx((2e-4, -3e-4, 4e-3, 2e-2), rel=1e-6)
    two_terms = psrr.split_supply(supply, difference)
    assert abs(two_terms[1] + 3e-4) > 1e-4


def test_rejection_counts_each_part_with_its_loop_weight():
    assert psrr.rejection_db(1e-3, 0, 0) == pytest.approx(-20 * math.log10(2e-3))
    assert psrr.rejection_db(0, 1e-3, 0) == pytest.approx(60.0)
    assert psrr.rejection_db(0, 0, -1e-3) == pytest.approx(-20 * math.log10(2e-3))
    assert psrr.rejection_db(-1e-3, 1e-3, 0) == psrr.rejection_db(1e-3, -1e-3, 0)


def write_run(path, y1, y2, supply):
    count = len(y1)
    time = np.arange(count) * PERIOD / 2
    np.savetxt(path, np.column_stack([time, y1, time, y2, time, supply]))


def synthetic_pair(folder, k_int, k_dir, k_int2, gain=0.5):
    half_periods = 400
    time = np.arange(half_periods) * PERIOD / 2
    start = 40
    supply = np.where(np.arange(half_periods) >= start, 10e-3 * np.sin(2 * np.pi * 10e3 * (time - time[start])), 0.0)
    first = np.zeros(half_periods)
    second = np.zeros(half_periods)
    accumulated = 0.0
    for index in range(2, half_periods, 2):
        accumulated += supply[index]
        first[index] = k_int * accumulated + k_dir * supply[index]
        if index + 1 < half_periods:
            second[index + 1] = second[index - 1] + gain * first[index] + k_int2 * supply[index]
            first[index + 1] = first[index]
        second[index] = second[index - 1]
    quiet_base = 0.1 * np.cos(np.arange(half_periods))
    write_run(folder / "psrr_quiet.txt", quiet_base, quiet_base, np.full(half_periods, 1.2))
    write_run(folder / "psrr_tone.txt", quiet_base + first, quiet_base + second, 1.2 + supply)


def test_analyse_finds_first_and_second_integrator_terms(tmp_path):
    synthetic_pair(tmp_path, 4e-4, -1e-3, 2e-4)
    figures = psrr.analyse(tmp_path / "psrr_quiet.txt", tmp_path / "psrr_tone.txt")
    assert figures["k_int"] == pytest.approx(4e-4, rel=0.02)
    assert figures["k_dir"] == pytest.approx(-1e-3, rel=0.02)
    assert figures["k_int2"] == pytest.approx(2e-4, rel=0.02)
    expected = -20 * math.log10(2 * 4e-4 + 1e-3 + 2 * 2e-4)
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.2)


def test_analyse_without_a_tone_fails(tmp_path):
    synthetic_pair(tmp_path, 0, 0, 0)
    (tmp_path / "psrr_tone.txt").write_text((tmp_path / "psrr_quiet.txt").read_text())
    with pytest.raises(ValueError, match="no tone"):
        psrr.analyse(tmp_path / "psrr_quiet.txt", tmp_path / "psrr_tone.txt")


def test_missing_run_fails(tmp_path):
    synthetic_pair(tmp_path, 1e-4, 0, 0)
    (tmp_path / "psrr_tone.txt").unlink()
    with pytest.raises(OSError):
        psrr.analyse(tmp_path / "psrr_quiet.txt", tmp_path / "psrr_tone.txt")


def test_garbled_run_fails():
    with pytest.raises(ValueError):
        psrr.read_samples("tests/cases/psrr_garbled.txt")


def test_null_pair_reads_its_own_floor(tmp_path):
    synthetic_pair(tmp_path, 4e-4, -1e-3, 0)
    time, quiet = psrr.read_samples(tmp_path / "psrr_quiet.txt")
    wobble = 2e-6 * np.sin(np.arange(len(time)) * 0.37)
    write_run(tmp_path / "psrr_null.txt", quiet[:, 0] + wobble, quiet[:, 1], quiet[:, 2])
    figures = psrr.analyse(tmp_path / "psrr_quiet.txt", tmp_path / "psrr_tone.txt", tmp_path / "psrr_null.txt")
    assert figures["floor_db"] > figures["rejection_db"] + 20
    assert math.isfinite(figures["floor_db"])


def test_null_pair_with_a_tone_fails(tmp_path):
    synthetic_pair(tmp_path, 4e-4, -1e-3, 0)
    (tmp_path / "psrr_null.txt").write_text((tmp_path / "psrr_tone.txt").read_text())
    with pytest.raises(ValueError, match="null run"):
        psrr.analyse(tmp_path / "psrr_quiet.txt", tmp_path / "psrr_tone.txt", tmp_path / "psrr_null.txt")
