import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kapmod import tone

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 122.0703125e-9
FREQUENCY = 10e3


def clock_times(count):
    return 1.5e-6 + np.arange(count) * PERIOD


def test_sine_in_noise_is_recovered():
    rng = np.random.default_rng(7)
    times = clock_times(820)
    noise = 40e-6
    values = 20e-6 * np.sin(2 * np.pi * FREQUENCY * times + 0.4) + 1e-3 + rng.normal(0, noise, len(times))
    fit = tone.fit_tone(times, values, FREQUENCY)
    assert fit["error"] == pytest.approx(noise * math.sqrt(2 / len(times)), rel=0.15)
    assert abs(abs(fit["phasor"]) - 20e-6) < 3 * fit["error"]
    assert fit["rms"] == pytest.approx(noise, rel=0.1)
    assert fit["constant"] == pytest.approx(1e-3, abs=5e-6)


def test_phasor_follows_the_phase():
    times = clock_times(900)
    values = 1e-3 * np.cos(2 * np.pi * FREQUENCY * times - 0.7)
    fit = tone.fit_tone(times, values, FREQUENCY)
    assert fit["phasor"] == pytest.approx(1e-3 * complex(math.cos(-0.7), math.sin(-0.7)), abs=1e-12)


def test_a_run_shorter_than_one_period_fails():
    times = clock_times(600)
    with pytest.raises(tone.ToneError, match="fewer than one"):
        tone.fit_tone(times, np.sin(2 * np.pi * FREQUENCY * times), FREQUENCY)


def test_too_few_or_broken_samples_fail():
    with pytest.raises(tone.ToneError):
        tone.fit_tone(clock_times(8), np.zeros(8), 1e6)
    values = np.zeros(820)
    values[5] = np.nan
    with pytest.raises(tone.ToneError, match="not finite"):
        tone.fit_tone(clock_times(820), values, FREQUENCY)


@pytest.mark.parametrize("k_int, k_dir", [(1.2e-5, 3e-5), (-6e-5, 1.8e-4), (0.0, -2e-3)])
def test_loop_terms_split_the_residual(k_int, k_dir):
    count = 821
    times = clock_times(count)
    supply = 1.2 + 0.1 * np.sin(2 * np.pi * FREQUENCY * (times - times[0]))
    deviation = supply - 1.2
    residual = k_int * deviation[1:] + k_dir * np.diff(deviation)
    second = -3e-5 * deviation[1:]
    supply_fit = tone.fit_tone(times[1:], supply[1:], FREQUENCY)
    first_fit = tone.fit_tone(times[1:], residual, FREQUENCY)
    second_fit = tone.fit_tone(times[1:], second, FREQUENCY)
    (found_int, found_dir, found_int2), errors = tone.loop_terms(supply_fit, first_fit, second_fit, PERIOD, FREQUENCY)
    assert found_int == pytest.approx(k_int, abs=1e-9)
    assert found_dir == pytest.approx(k_dir, abs=1e-7)
    assert found_int2 == pytest.approx(-3e-5, abs=1e-9)
    predicted = tone.predicted_residual(supply_fit, k_int, k_dir, PERIOD, FREQUENCY)
    assert abs(predicted - first_fit["phasor"]) < 1e-10


def test_moving_average_keeps_the_line_and_drops_half_the_clock_rate():
    count = 860
    times = clock_times(count)
    first = 40
    values = 0.3 * np.sin(2 * np.pi * FREQUENCY * times) + 0.5 * (-1.0) ** np.arange(count)
    line = tone.filtered_line(times[first:], values, first, FREQUENCY, PERIOD)
    assert abs(line["phasor"]) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(tone.ToneError, match="clocks before"):
        tone.filtered_line(times[4:], values, 4, FREQUENCY, PERIOD)


def test_whole_periods_to_within_a_clock():
    assert tone.whole_periods(820, PERIOD, FREQUENCY)
    assert tone.whole_periods(4096, PERIOD, FREQUENCY)
    assert not tone.whole_periods(600, PERIOD, FREQUENCY)
    assert not tone.whole_periods(1229, PERIOD, FREQUENCY)


def test_missing_states_file_fails(tmp_path):
    with pytest.raises(tone.ToneError, match="was not written"):
        tone.read_states(tmp_path / "tone_states.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kapmod.tone"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_without_a_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_of_a_stopped_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("tclk0 = 1.5e-06\ntck = 1.2207e-07\nnsettle = 32\nncount = 820\n"
                                      "tone_end not printed: the transient stopped at 3.2e-05 s\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "tone_end" in result.stderr
    assert " = " not in result.stdout


PARAMS = {
    "vref": 0.5, "gain1": 0.5, "fb1": 0.5, "leak1": 1.0, "settle1": 0.0, "inter2": 0.5, "fb2": 0.5,
    "leak2": 1.0, "settle2": 0.0,
    "offset1": 0.0, "noise_gain1": 2.0, "offset2": 0.0, "offset2_gain": 1.25, "trim_lsb": 3.5e-4,
    "k_int": 5e-5, "k_dir": -1.8e-4, "range1": 0.69, "range2": 0.55,
}
for index in "12":
    PARAMS.update({f"loss{index}_pos": 0.0, f"loss{index}_neg": 0.0, f"carry{index}_pos": 0.0,
                   f"carry{index}_neg": 0.0, f"loss{index}_power": 3})


def synthetic_run(k_int, k_dir, gain_per_v=0.0, count=820, settle=32, amplitude=0.1, noise=10e-6, seed=3):
    """waveforms of a second-order loop at zero input with the tone coupled
    into the first integrator, sampled four times a clock"""
    rng = np.random.default_rng(seed)
    tclk0 = 1.5e-6
    clocks = settle + count + 1
    y1 = np.zeros(clocks)
    y2 = np.zeros(clocks)
    seen = np.zeros(clocks)
    decision = np.zeros(clocks, dtype=bool)

    def supply(at):
        return 1.2 + amplitude * np.sin(2 * np.pi * FREQUENCY * (at - tclk0))

    for n in range(clocks):
        start = tclk0 + n * PERIOD
        held = 1.0 if n and decision[n - 1] else -1.0
        y2[n] = (y2[n - 1] if n else 0) + 0.5 * (seen[n - 1] if n else 0) - 0.25 * held
        decision[n] = y2[n] > 0
        deviation = supply(start + PERIOD) - 1.2
        step = -0.25 * held * (1 + gain_per_v * deviation)
        y1[n] = (y1[n - 1] if n else 0) + step + k_int * deviation + rng.normal(0, noise)
        seen[n] = y1[n] + k_dir * deviation

    fractions = np.array([0.05, 0.495, 0.55, 0.995])
    time_ = (tclk0 + (np.arange(clocks)[:, None] + fractions) * PERIOD).ravel()
    previous = np.concatenate([[0.0], seen[:-1]])
    bits = np.concatenate([[False], decision[:-1]])
    states = {
        "o1p": 0.6 + np.column_stack([previous, previous, seen, seen]).ravel() / 2,
        "o2p": 0.6 + np.repeat(y2, 4) / 2,
        "bitstream": np.repeat(np.where(bits, 1.2, 0.0), 4),
        "vdd": supply(time_),
        "clk": np.tile([1.2, 1.2, 0.0, 0.0], clocks),
    }
    states["o1n"] = 1.2 - states["o1p"]
    states["o2n"] = 1.2 - states["o2p"]
    log = {"tclk0": tclk0, "tck": PERIOD, "nsettle": settle, "ncount": count, "ftone": FREQUENCY,
           "tone_v": amplitude, "vdd_avg": 1.2, "vdd_min": 1.1, "vdd_max": 1.3, "tone_end": time_[-1]}
    return log, time_, states


def test_analysis_recovers_the_coupling_in_a_running_loop():
    log, time_, states = synthetic_run(k_int=5e-5, k_dir=-1.8e-4)
    figures, notes = tone.analyse(log, PARAMS, time_, states)
    assert figures["supply_tone_mv"] == pytest.approx(100, rel=1e-3)
    assert abs(figures["loop_k_int"] - 5e-5) < 3 * figures["loop_k_int_error"]
    assert figures["loop_k_int_error"] < 5e-6
    assert abs(figures["loop_k_int2"]) < 3 * figures["loop_k_int2_error"]
    assert abs(figures["residual1_tone_uv"] - figures["model_residual1_tone_uv"]) < 3 * figures["residual1_tone_error_uv"]
    assert figures["residual1_left_rms_uv"] == pytest.approx(10, rel=0.15)
    assert 0.45 < figures["ones_fraction"] < 0.55
    assert "bitstream_tone_dbfs" in figures


def test_supply_dependent_gain_stays_out_of_the_floor():
    log, time_, states = synthetic_run(k_int=5e-5, k_dir=0, gain_per_v=4e-3)
    figures, _ = tone.analyse(log, PARAMS, time_, states)
    assert figures["loop_gain_per_v"] == pytest.approx(4e-3, rel=0.05)
    assert figures["residual1_rms_uv"] > 50
    assert figures["residual1_left_rms_uv"] == pytest.approx(10, rel=0.15)
    assert abs(figures["loop_k_int"] - 5e-5) < 3 * figures["loop_k_int_error"]


def test_analysis_without_coupling_finds_none():
    log, time_, states = synthetic_run(k_int=0, k_dir=0)
    figures, _ = tone.analyse(log, PARAMS, time_, states)
    assert abs(figures["loop_k_int"]) < 3 * figures["loop_k_int_error"]
    assert figures["residual1_tone_uv"] < 3 * figures["residual1_tone_error_uv"]


def test_analysis_of_a_short_run_fails():
    log, time_, states = synthetic_run(k_int=5e-5, k_dir=0, count=500)
    with pytest.raises(tone.ToneError, match="fewer than one"):
        tone.analyse(log, PARAMS, time_, states)


def test_supply_out_of_range_fails():
    log, _, _ = synthetic_run(k_int=0, k_dir=0, count=40)
    tone.check_log(log)
    with pytest.raises(tone.ToneError, match="outside"):
        tone.check_log(dict(log, vdd_min=1.07))
    without = dict(log)
    del without["tone_end"]
    with pytest.raises(tone.ToneError, match="tone_end"):
        tone.check_log(without)


def test_null_run_reads_the_floor_alone():
    log, time_, states = synthetic_run(k_int=5e-5, k_dir=0, amplitude=0.0)
    figures, notes = tone.analyse(log, PARAMS, time_, states)
    assert figures["supply_tone_mv"] < 1e-6
    assert figures["residual1_tone_uv"] < 3 * figures["residual1_tone_error_uv"]
    assert "loop_k_int" not in figures
    assert any("no tone" in note for note in notes)
