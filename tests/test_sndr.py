import math
import subprocess
import sys

import numpy as np
import pytest

from kapmod import sndr

CLOCK_HZ = 8.192e6
BAND_HZ = 16e3
COUNT = 2 ** 17
BIN_HZ = CLOCK_HZ / COUNT
TONE_BIN = 17


def sine(amplitude, cycles, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def exact_sndr_db(amplitude, sigma, clock_hz, band_hz):
    """sine power against white noise of variance sigma^2 spread evenly up to half the clock rate"""
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band_hz / clock_hz))


# known tones and noise

def test_white_noise_over_a_wide_band_reads_the_exact_sndr():
    clock_hz, band_hz, count = 1.024e6, 256e3, 2 ** 16
    noise = np.random.default_rng(7).normal(0, 5e-4, count)
    samples = sine(0.5, 1001, count) + noise
    measured = sndr.sndr(samples, clock_hz, band_hz, 1001 * clock_hz / count)
    assert measured["sndr_db"] == pytest.approx(exact_sndr_db(0.5, 5e-4, clock_hz, band_hz), abs=0.2)
    assert measured["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_white_noise_in_the_audio_band_reads_the_exact_sndr():
    sigma = 3e-3
    readings = []
    for seed in range(8):
        noise = np.random.default_rng(seed).normal(0, sigma, COUNT)
        readings.append(sndr.sndr(sine(0.5, TONE_BIN) + noise, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"])
    assert np.mean(readings) == pytest.approx(exact_sndr_db(0.5, sigma, CLOCK_HZ, BAND_HZ), abs=0.5)


def test_half_the_amplitude_reads_6_db_lower():
    noise = np.random.default_rng(3).normal(0, 1e-3, COUNT)
    full = sndr.sndr(sine(0.5, TONE_BIN) + noise, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    half = sndr.sndr(sine(0.25, TONE_BIN) + noise, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_full_scale_is_a_sine_of_amplitude_one():
    assert sndr.level_dbfs(sine(1.0, TONE_BIN), CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ) == pytest.approx(0, abs=1e-9)
    assert sndr.level_dbfs(sine(0.1, 40), CLOCK_HZ, BAND_HZ, 40 * BIN_HZ) == pytest.approx(-20, abs=1e-9)


def test_a_spur_reads_its_own_level_beside_a_tone():
    samples = sine(0.5, TONE_BIN) + sine(1e-4, 100, phase=1.1)
    assert sndr.level_dbfs(samples, CLOCK_HZ, BAND_HZ, 100 * BIN_HZ) == pytest.approx(-80, abs=0.01)

    # a line within the tone's spread cannot be told from it, so the ripple is measured with no input
    samples = sine(0.5, TONE_BIN) + sine(1e-4, TONE_BIN - 1, phase=1.1)
    assert sndr.level_dbfs(samples, CLOCK_HZ, BAND_HZ, (TONE_BIN - 1) * BIN_HZ) > -10


def test_a_distortion_line_counts_as_noise():
    clean = sine(0.5, TONE_BIN) + np.random.default_rng(4).normal(0, 1e-4, COUNT)
    third = clean + sine(0.5e-3, 3 * TONE_BIN)
    before = sndr.sndr(clean, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    after = sndr.sndr(third, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    assert before - after > 10


# edges, shifts and signs

def test_band_edge_counts_the_last_bin_and_not_beyond():
    last = int(BAND_HZ / BIN_HZ)
    base = sine(0.5, TONE_BIN)
    inside = sndr.sndr(base + sine(1e-3, last - 8), CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    on_edge = sndr.sndr(base + sine(1e-3, last), CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    outside = base + sine(1e-3, last + 2) + np.random.default_rng(5).normal(0, 1e-5, COUNT)
    reference = base + np.random.default_rng(5).normal(0, 1e-5, COUNT)
    # on the edge only the line's own bin and its lower neighbour fall in band: 1.25 of its 1.5
    assert on_edge - inside == pytest.approx(10 * math.log10(1.5 / 1.25), abs=0.01)
    assert sndr.sndr(outside, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"] == pytest.approx(
        sndr.sndr(reference, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"], abs=0.01)


def test_dc_is_left_out_and_the_first_bin_past_its_spread_is_not():
    noise = np.random.default_rng(6).normal(0, 1e-4, COUNT)
    base = sine(0.5, TONE_BIN) + noise
    reference = sndr.sndr(base, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    with_dc = sndr.sndr(base + 0.05, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    near_dc = sndr.sndr(base + sine(1e-3, sndr.SPREAD + 2), CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    assert with_dc == pytest.approx(reference, abs=0.01)
    assert near_dc < reference - 20


def test_a_tone_off_its_bin_is_refused():
    # the Hann leakage of 1001.3 Hz over 2^16 samples read 72.9 dB as noise against the 95.1 dB of the floor
    count = 2 ** 16
    samples = sine(0.5, 1001.3 * count / CLOCK_HZ, count) + np.random.default_rng(11).normal(0, 1e-4, count)
    with pytest.raises(ValueError, match="0.0104 of a bin from bin 8"):
        sndr.sndr(samples, CLOCK_HZ, BAND_HZ, 1001.3)
    assert sndr.level_dbfs(samples, CLOCK_HZ, BAND_HZ, 1001.3) == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_the_command_refuses_a_tone_off_its_bin(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in sine(0.5, 8, 2 ** 16)))
    refused = subprocess.run([sys.executable, "-m", "kapmod.sndr", path, "--tone", "1001.3"],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and "of a bin from bin 8" in refused.stderr
    read = subprocess.run([sys.executable, "-m", "kapmod.sndr", path, "--tone", "1000"], capture_output=True, text=True)
    assert read.returncode == 0 and "sndr_db = " in read.stdout


def test_a_tone_on_a_bin_of_the_same_record_reads_the_noise():
    count = 2 ** 16
    readings = []
    for seed in range(8):
        noise = np.random.default_rng(seed).normal(0, 1e-4, count)
        readings.append(sndr.sndr(sine(0.5, 8, count) + noise, CLOCK_HZ, BAND_HZ, 1000.0)["sndr_db"])
    assert np.mean(readings) == pytest.approx(exact_sndr_db(0.5, 1e-4, CLOCK_HZ, BAND_HZ), abs=0.5)
    assert exact_sndr_db(0.5, 1e-4, CLOCK_HZ, BAND_HZ) == pytest.approx(95.05, abs=0.01)


def test_a_tone_half_a_bin_off_is_refused_and_keeps_its_level():
    on_bin = sndr.level_dbfs(sine(0.5, TONE_BIN), CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    off_bin = sine(0.5, TONE_BIN + 0.5)
    with pytest.raises(ValueError, match="of a bin"):
        sndr.sndr(off_bin, CLOCK_HZ, BAND_HZ, (TONE_BIN + 0.5) * BIN_HZ)
    assert sndr.level_dbfs(off_bin, CLOCK_HZ, BAND_HZ, (TONE_BIN + 0.5) * BIN_HZ) == pytest.approx(on_bin, abs=0.05)


def test_a_tone_within_the_tolerance_of_its_bin_reads_as_on_it():
    samples = sine(0.5, TONE_BIN) + np.random.default_rng(12).normal(0, 1e-4, COUNT)
    exact = sndr.sndr(samples, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)["sndr_db"]
    near = sndr.sndr(samples, CLOCK_HZ, BAND_HZ, (TONE_BIN + 0.5 * sndr.OFF_BIN) * BIN_HZ)["sndr_db"]
    assert near == exact
    with pytest.raises(ValueError):
        sndr.sndr(samples, CLOCK_HZ, BAND_HZ, (TONE_BIN + 2 * sndr.OFF_BIN) * BIN_HZ)


def test_a_wrong_tone_frequency_does_not_read_the_tone():
    samples = sine(0.5, TONE_BIN) + np.random.default_rng(8).normal(0, 1e-4, COUNT)
    right = sndr.sndr(samples, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    wrong = sndr.sndr(samples, CLOCK_HZ, BAND_HZ, 2 * TONE_BIN * BIN_HZ)
    assert wrong["sndr_db"] < 0 < right["sndr_db"]


def test_bit_streams_in_both_forms_read_the_same():
    levels = np.where(sine(0.5, TONE_BIN) + np.random.default_rng(9).uniform(-1, 1, COUNT) > 0, 1.0, -1.0)
    bits = (levels + 1) / 2
    from_levels = sndr.sndr(levels, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    from_bits = sndr.sndr(bits, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    assert from_bits == pytest.approx(from_levels, abs=1e-9)
    assert list(sndr.to_levels([0, 1, 1, 0])) == [-1, 1, 1, -1]


def test_signs_in_a_file_are_kept(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("+1\n-1\n-1\n1\n")
    assert list(sndr.read_bits(path)) == [1, -1, -1, 1]
    path.write_text("1\n0\n0\n1\n")
    assert list(sndr.read_bits(path)) == [1, -1, -1, 1]


def test_shaping_slope_has_its_order_and_sign():
    white = np.random.default_rng(10).normal(0, 1, COUNT)
    first = np.diff(white, prepend=0)
    second = np.diff(first, prepend=0)
    assert sndr.shaping_slope(first, CLOCK_HZ, 30e3, 300e3) == pytest.approx(20, abs=2)
    assert sndr.shaping_slope(second, CLOCK_HZ, 30e3, 300e3) == pytest.approx(40, abs=2)
    leaky_sum = np.zeros(COUNT)
    for index in range(1, COUNT):
        leaky_sum[index] = 0.9999 * leaky_sum[index - 1] + white[index]
    assert sndr.shaping_slope(leaky_sum, CLOCK_HZ, 30e3, 300e3) == pytest.approx(-20, abs=2)


# picking the peak

@pytest.mark.parametrize("sweep", [[(-6, 85.4), (-3, 80.1)], [(-3, 80.1), (-6, 85.4)]])
def test_peak_takes_the_highest_in_either_order(sweep):
    assert sndr.peak(sweep) == (-6, 85.4)


def test_peak_is_not_the_largest_magnitude():
    assert sndr.peak([(-80, -5.0), (-60, 3.0)]) == (-60, 3.0)
    assert sndr.peak([(-60, 3.0), (-80, -5.0)]) == (-60, 3.0)


def test_peak_of_a_sweep_with_a_failed_point_fails():
    with pytest.raises(ValueError):
        sndr.peak([(-6, 85.4), (-3, float("nan"))])
    with pytest.raises(ValueError):
        sndr.peak([])


# bad input

def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        sndr.read_bits("tests/cases/no_such_bits.txt")


@pytest.mark.parametrize("name", ["sndr_empty.txt", "sndr_garbled.txt", "sndr_mixed.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        sndr.read_bits(f"tests/cases/{name}")


def test_garbled_line_is_named():
    with pytest.raises(ValueError, match=":6:"):
        sndr.read_bits("tests/cases/sndr_garbled.txt")


def test_short_record_fails():
    levels = sndr.read_bits("tests/cases/sndr_short.txt")
    with pytest.raises(ValueError, match="too short|inside the band"):
        sndr.sndr(levels, CLOCK_HZ, BAND_HZ, 1e3)
    with pytest.raises(ValueError):
        sndr.level_dbfs(levels, CLOCK_HZ, BAND_HZ, 1e3)


def test_samples_that_are_not_finite_fail():
    samples = sine(0.5, TONE_BIN)
    samples[100] = np.nan
    with pytest.raises(ValueError):
        sndr.sndr(samples, CLOCK_HZ, BAND_HZ, TONE_BIN * BIN_HZ)
    with pytest.raises(ValueError):
        sndr.to_levels([])
