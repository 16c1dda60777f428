import math
import re
import subprocess

import numpy as np
import pytest

from kapmod import sndr

CLOCK_HZ = 8.192e6
BAND_HZ = 16e3
NOMINAL = "model/nominal_params.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "sndr_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", path, "model/kapmod.sv", "model/sndr_tb.sv"], check=True)
    return path


def params(tmp_path, **changes):
    lines = []
    for line in open(NOMINAL):
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {changes.pop(name)}\n" if name in changes else line)
    assert not changes, f"not in the nominal file: {changes}"
    path = tmp_path / "params.txt"
    path.write_text("".join(lines))
    return path


def simulate(binary, tmp_path, parameter_file, clocks, **plusargs):
    bits = tmp_path / "bits.txt"
    arguments = [f"+params={parameter_file}", f"+clocks={clocks}", f"+bits={bits}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return sndr.read_bits(bits), figures


def input_read_back(levels, vref=0.5, range1=0.69):
    """the input from the mean of the stream, and how far the first integrator's end state can move it"""
    return vref * float(np.mean(levels)), 4 * range1 / levels.size


# loop timing

@pytest.mark.parametrize("xin, expected", [(0.15, 0.65), (-0.15, 0.35)])
def test_fraction_of_ones_at_three_tenths_of_full_scale(binary, tmp_path, xin, expected):
    levels, _ = simulate(binary, tmp_path, NOMINAL, 320, settle=0, dc=xin)
    ones = (levels + 1) / 2
    fractions = [ones[start:start + 256].mean() for start in range(16, 65)]
    assert max(abs(fraction - expected) for fraction in fractions) <= 0.006


def test_first_integrator_swing_at_minus_6_dbfs(binary, tmp_path):
    wide = params(tmp_path, range1=10, range2=10)
    _, figures = simulate(binary, tmp_path, wide, 2 ** 14, amplitude=0.25, tone_cycles=5)
    assert 0.6 < figures["y1_peak_v"] <= 0.7


def test_noise_shaping_is_second_order(binary, tmp_path):
    levels, _ = simulate(binary, tmp_path, NOMINAL, 2 ** 15, amplitude=0.25, tone_cycles=5)
    assert sndr.shaping_slope(levels, CLOCK_HZ, 30e3, 300e3) == pytest.approx(40, abs=3)


# clipping at the measured swing

def test_no_clock_clips_inside_the_range(binary, tmp_path):
    wide = params(tmp_path, range1=10, range2=10)
    _, figures = simulate(binary, tmp_path, wide, 2 ** 14, amplitude=0.25, tone_cycles=5)
    assert figures["clips1"] == 0 and figures["clips2"] == 0


def test_every_recorded_clock_clips_at_a_range_of_almost_nothing(binary, tmp_path):
    # each first increment is 0.05 V +- 0.25 V, so every clock passes 1 uV and counts once
    narrow = params(tmp_path, range1=1e-6)
    _, figures = simulate(binary, tmp_path, narrow, 1000, settle=16, dc=0.1)
    assert figures["clips1"] == 1000
    assert figures["y1_peak_v"] == pytest.approx(1e-6, rel=1e-3)

    # with inter2 at 0 each second increment is the feedback alone, +-0.25 V
    narrow = params(tmp_path, range2=1e-6, inter2=0)
    _, figures = simulate(binary, tmp_path, narrow, 1000, settle=16, dc=0.1)
    assert figures["clips2"] == 1000
    assert figures["y2_peak_v"] == pytest.approx(1e-6, rel=1e-3)


def test_clips_are_counted_where_the_swing_passes_the_range(binary, tmp_path):
    # at -6 dBFS the first integrator reaches 0.6 to 0.7 V (above), so 0.5 V clips and 0.8 V does not
    counts = {}
    for range1 in (0.5, 0.8):
        limited = params(tmp_path, range1=range1, range2=10)
        _, figures = simulate(binary, tmp_path, limited, 2 ** 14, amplitude=0.25, tone_cycles=5)
        counts[range1] = figures["clips1"]
        assert figures["y1_peak_v"] <= range1 + 1e-9
        assert figures["clips2"] == 0
    assert counts[0.5] > 0 and counts[0.8] == 0


# offsets, trim and calibration short

# code 32 adds nothing and code k adds -(k - 32) steps, so half a step (0.175 mV) off would be caught
@pytest.mark.parametrize("offset1, trim, expected", [
    (5e-3, 32, 2 * 5e-3),
    (0, 0, 32 * 0.35e-3),
    (-2e-3, 63, 2 * -2e-3 - 31 * 0.35e-3),
    (0, 33, -0.35e-3),
])
def test_offset_and_trim_reach_the_input(binary, tmp_path, offset1, trim, expected):
    shifted = params(tmp_path, offset1=offset1)
    levels, _ = simulate(binary, tmp_path, shifted, 2 ** 16, dc=0.1, cal_short=1, trim=trim)
    value, bound = input_read_back(levels)
    assert value == pytest.approx(expected, abs=bound)


def test_later_offsets_are_taken_out_by_the_loop(binary, tmp_path):
    shifted = params(tmp_path, offset2=20e-3, offset_comparator=50e-3)
    levels, _ = simulate(binary, tmp_path, shifted, 2 ** 16, dc=0.05)
    value, bound = input_read_back(levels)
    assert value == pytest.approx(0.05, abs=bound)


# noise and supply

def test_noise_rms_is_a_draw_a_clock(binary, tmp_path):
    # a white draw a clock leaves 1/256 of its power in the band, so 1.6 mV reads 100 uV
    noisy = params(tmp_path, noise_rms=1.6e-3)
    count = 2 ** 17
    levels, _ = simulate(binary, tmp_path, noisy, count, seed=3, amplitude=0.25, tone_cycles=17)
    measured = sndr.sndr(levels, CLOCK_HZ, BAND_HZ, 17 * CLOCK_HZ / count)["sndr_db"]
    assert measured == pytest.approx(20 * math.log10(0.25 / math.sqrt(2) / 100e-6), abs=1)


def test_supply_increment_is_integrated_like_the_input(binary, tmp_path):
    coupled = params(tmp_path, k_int=1e-3)
    count = 2 ** 17
    levels, _ = simulate(binary, tmp_path, coupled, count, ripple=10e-3, ripple_cycles=16)
    # 1e-3 of 10 mV a clock at opamp1 matches 20 uV at the input through gain1 = 0.5
    expected = 20 * math.log10(20e-6 / 0.5)
    assert sndr.level_dbfs(levels, CLOCK_HZ, BAND_HZ, 16 * CLOCK_HZ / count) == pytest.approx(expected, abs=0.5)


# parameter file

def test_missing_parameter_stops_the_model(binary, tmp_path):
    with pytest.raises(RuntimeError, match="k_dir missing"):
        simulate(binary, tmp_path, "tests/cases/model_params_missing.txt", 64)


def test_noise_without_a_seed_stops_the_model(binary, tmp_path):
    with pytest.raises(RuntimeError, match="seed"):
        simulate(binary, tmp_path, params(tmp_path, noise_rms=1e-5), 64)


def test_bench_fails_on_a_missing_parameter(tmp_path):
    result = subprocess.run(["build/venv/bin/python", "-m", "kapmod.sndr_bench",
                             "tests/cases/model_params_missing.txt", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "k_dir missing" in result.stderr
