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


# loss against level

def loss_of(level, positive, negative, power, scale):
    share = np.minimum(np.abs(level) / scale, 1.0) ** power
    return np.where(level > 0, positive * share, -negative * share)


def test_a_known_loss_moves_the_sndr_as_its_input_referred_error_gives(binary, tmp_path):
    # Through the loop's equation a clock that loses L(y1[n]) and gets back
    # C(y1[n-1]) is a clock whose input was (C - L) / gain1 too high, so the
    # loss adds the in-band power of that error, read on the run without it.
    count, cycles, amplitude = 2 ** 17, 17, 0.25
    loss = {"loss1_pos": 2.4e-3, "loss1_neg": 2.0e-3, "carry1_pos": 1.0e-3, "carry1_neg": 0.8e-3, "loss1_power": 7}
    common = {"noise_rms": 100e-6, "range1": 0.69}
    states = tmp_path / "states.txt"
    levels, _ = simulate(binary, tmp_path, params(tmp_path, **common), count, seed=5, settle=16,
                         amplitude=amplitude, tone_cycles=cycles, states=states)
    tone = cycles * CLOCK_HZ / count
    before = sndr.sndr(levels, CLOCK_HZ, BAND_HZ, tone)["sndr_db"]
    y1 = np.loadtxt(states)[:, 0]
    assert len(y1) == count
    previous = np.concatenate(([y1[0]], y1[:-1]))
    error = (loss_of(previous, 1.0e-3, 0.8e-3, 7, 0.69) - loss_of(y1, 2.4e-3, 2.0e-3, 7, 0.69)) / 0.5
    # in full-scale units, the noise bins of the band as sndr() counts them
    power = sndr.power_spectrum(error / 0.5)
    last = sndr.band_bins(count, CLOCK_HZ, BAND_HZ)
    bins = np.arange(1, last + 1)
    noise_bins = bins[(bins > sndr.SPREAD) & (np.abs(bins - cycles) > sndr.SPREAD)]
    added = float(np.mean(power[noise_bins])) * last
    signal = 10 ** (sndr.sndr(levels, CLOCK_HZ, BAND_HZ, tone)["signal_dbfs"] / 10)
    expected = 10 * math.log10(1 / (10 ** (-before / 10) + added / signal))
    assert before - expected > 3, "the loss is too small to test against the noise"

    lossy, _ = simulate(binary, tmp_path, params(tmp_path, **common, **loss), count, seed=5, settle=16,
                        amplitude=amplitude, tone_cycles=cycles)
    after = sndr.sndr(lossy, CLOCK_HZ, BAND_HZ, tone)["sndr_db"]
    assert after == pytest.approx(expected, abs=0.5)


def test_the_model_integrates_the_equation_that_the_modulator_post_checks(binary, tmp_path):
    from kapmod import modulator
    changes = {"loss1_pos": 2e-3, "loss1_neg": 1.5e-3, "carry1_pos": 1e-3, "carry1_neg": 0.5e-3, "loss1_power": 5,
               "loss2_pos": 1e-3, "loss2_neg": 2e-3, "carry2_pos": 0.3e-3, "carry2_neg": 1e-3, "loss2_power": 9,
               "offset2": 2e-3, "offset2_gain": 1.3, "leak1": 0.999, "leak2": 0.998}
    path = params(tmp_path, **changes)
    states = tmp_path / "states.txt"
    levels, _ = simulate(binary, tmp_path, path, 4096, settle=16, dc=0.2, states=states)
    data = np.loadtxt(states)
    # line k holds y1 of the phase 2 before clock k and y2 of clock k
    y1_end, y2_end, decision = data[1:, 0], data[:-1, 1], levels[:-1] > 0
    full = {**modulator.read_params(path), "settle1": 0.0, "settle2": 0.0}
    error1, _, error2, _ = modulator.increment_errors(y1_end, y2_end, decision, full, 0.2)
    assert np.max(np.abs(error1[1:])) < 1e-7
    assert np.max(np.abs(error2[1:])) < 1e-7
    assert np.max(np.abs(y1_end)) > 0.4 and np.max(np.abs(y2_end)) > 0.3
