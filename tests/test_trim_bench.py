import pathlib

import numpy as np
import pytest

from kapmod import characterise as ch
from kapmod import trim_bench as tb

PERIOD = ch.PERIOD
CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2

# drift a clock of each segment, in the deck's order
DRIFTS = {(True, 32): 5e-6, (True, 40): -1.4e-3, (False, 32): -2e-6, (False, 37): 30e-6}


def leaky_run(drifts=DRIFTS, gain=0.4993, leak=0.9983, clocks=4, vref=0.5):
    """clock table of an ideal leaky first integrator with bits 1, 0, 0, 1 from
    clock 0, held in the first segment through the warm-up"""
    labels = list(drifts)
    per_clock = [labels[0]] * tb.WARM_UP + [label for label in labels for _ in range(clocks)]
    count = len(per_clock)
    d1 = np.array([1.0, -1.0, -1.0, 1.0] * (count // 4 + 1))[:count]
    y1 = np.zeros(count)
    for n in range(1, count):
        y1[n] = leak * y1[n - 1] - gain * vref * d1[n] + drifts[per_clock[n]]
    return {
        "end2": (np.arange(count) + 11) * PERIOD,
        "calibration": np.array([label[0] for label in per_clock]),
        "code": np.array([label[1] for label in per_clock]),
        "d1": d1, "vref": np.full(count, vref), "y1": y1, "cm1": np.full(count, 0.6),
    }


def test_drifts_gain_and_leak_recovered():
    fit = tb.fit_drifts(leaky_run())
    assert fit["gain"] == pytest.approx(0.4993, abs=1e-12)
    assert fit["leak"] == pytest.approx(0.9983, abs=1e-12)
    assert fit["clocks"] == 16
    assert fit["drifts"].keys() == DRIFTS.keys()
    for label, drift in DRIFTS.items():
        assert fit["drifts"][label] == pytest.approx(drift, abs=1e-12)


def test_offsets_and_trim_step():
    fit = tb.fit_drifts(leaky_run())
    assert tb.input_offset(fit, (False, 37)) == pytest.approx(30e-6 / 0.4993, rel=1e-9)
    assert tb.input_offset(fit, (False, 32)) == pytest.approx(-2e-6 / 0.4993, rel=1e-9)
    offset, trim_lsb = tb.calibration_figures(fit, 8)
    assert offset == pytest.approx(5e-6 / 0.4993, rel=1e-9)
    # 1.405 mV a clock over 8 codes through gain 0.4993
    assert trim_lsb == pytest.approx(1.405e-3 / 0.4993 / 8, rel=1e-9)


def test_a_doubled_drift_is_read_as_doubled():
    fit = tb.fit_drifts(leaky_run({**DRIFTS, (True, 40): -2.8e-3}))
    assert fit["drifts"][(True, 40)] == pytest.approx(-2.8e-3, abs=1e-12)
    assert fit["drifts"][(True, 40)] != pytest.approx(-1.4e-3, abs=1e-9)
    assert tb.calibration_figures(fit, 8)[1] == pytest.approx(2.805e-3 / 0.4993 / 8, rel=1e-9)


def test_swapped_feedback_sign_fails():
    with pytest.raises(tb.BenchError, match="not positive"):
        tb.fit_drifts(leaky_run(gain=-0.4993))


def test_calibration_drifts_swapped_give_a_negative_trim_step():
    swapped = {(True, 32): -1.4e-3, (True, 40): 5e-6, (False, 32): -2e-6, (False, 37): 30e-6}
    with pytest.raises(tb.BenchError, match="trim step"):
        tb.calibration_figures(tb.fit_drifts(leaky_run(swapped)), 8)


def test_missing_segment_fails():
    fit = tb.fit_drifts(leaky_run({(True, 32): 5e-6, (False, 32): -2e-6, (False, 37): 30e-6}))
    with pytest.raises(tb.BenchError, match="calibration at code 40"):
        tb.calibration_figures(fit, 8)
    with pytest.raises(tb.BenchError, match="operation at code 33"):
        tb.input_offset(fit, (False, 33))
    # a step of 16 codes looks for code 48, which the run never had
    with pytest.raises(tb.BenchError):
        tb.calibration_figures(tb.fit_drifts(leaky_run()), 16)


def test_too_few_clocks_fail():
    with pytest.raises(tb.BenchError, match="too few"):
        tb.fit_drifts(leaky_run(clocks=1))


def test_segments_in_order_of_appearance():
    assert tb.segments(leaky_run()) == list(DRIFTS)
    reversed_order = dict(reversed(list(DRIFTS.items())))
    table = leaky_run(reversed_order)
    assert tb.segments(table) == [(False, 37), (False, 32), (True, 40), (True, 32)]
    fit = tb.fit_drifts(table)
    for label, drift in DRIFTS.items():
        assert fit["drifts"][label] == pytest.approx(drift, abs=1e-12)


def test_segments_count_a_returning_label_once_and_skip_the_warm_up():
    table = leaky_run()
    table["code"][tb.WARM_UP + 12:] = 32
    table["code"][:tb.WARM_UP] = 0
    assert tb.segments(table) == [(True, 32), (True, 40), (False, 32)]


# waveforms of the deck's columns, clock 0 starting 1 ns after 2 periods
START = 2 * PERIOD + 1e-9
CODES = [32, 1, 2, 4, 8, 16, 63, 0]
MODES = [True, True, False, True, False, False, True, False]
BITS = [1, 0, 0, 1, 1, 0, 0, 1]
LEVELS = [0.11, -0.23, 0.05, 0.31, -0.02, 0.17, -0.4, 0.26]


def waveforms(codes=CODES, modes=MODES, bits=BITS, levels=LEVELS):
    """codes and modes change 8 ns into the phase 2 before their clock, bits
    hold through their clock, and y1 steps 10 ns into phase 2 and holds to
    the same point of the next clock"""
    count = len(codes)
    time_ = np.arange(0, START + (count + 0.25) * PERIOD + 5e-9, 0.5e-9)
    phase = (time_ - START) / PERIOD
    setting = np.clip(np.floor(phase + 0.5 - 8e-9 / PERIOD).astype(int), 0, count - 1)
    clock = np.clip(np.floor(phase).astype(int), 0, count - 1)
    held = np.floor(phase - 0.5 - 10e-9 / PERIOD).astype(int)
    y1 = np.where(held >= 0, np.asarray(levels)[np.clip(held, 0, count - 1)], 0.0)
    high = VDD * np.asarray(bits, dtype=float)[clock]
    data = {
        "clk": np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0),
        "vdd": np.full_like(time_, VDD), "refp": np.full_like(time_, 0.5), "refn": np.zeros_like(time_),
        "f1p": high, "f1n": VDD - high,
        "cal_short": VDD * np.asarray(modes, dtype=float)[setting],
        "o1p": 0.6 + y1 / 2, "o1n": 0.6 - y1 / 2,
    }
    for bit in range(6):
        data[f"trim{bit}"] = VDD * ((np.asarray(codes)[setting] >> bit) & 1)
    return time_, data


def test_clock_table_reads_each_clock_where_it_was_set():
    time_, data = waveforms()
    table = tb.clock_table(time_, data)
    assert table["end2"] / PERIOD == pytest.approx(np.arange(3, 11))
    assert table["code"].tolist() == CODES
    assert table["calibration"].tolist() == MODES
    assert table["d1"].tolist() == [1, -1, -1, 1, 1, -1, -1, 1]
    assert table["y1"] == pytest.approx(LEVELS, abs=1e-12)
    assert table["cm1"] == pytest.approx(0.6, abs=1e-12)
    assert table["vref"] == pytest.approx(0.5, abs=1e-12)


def test_waveforms_would_expose_a_swapped_edge():
    time_, data = waveforms()
    end2 = tb.clock_table(time_, data)["end2"]
    early = ch.sample(time_, data["o1p"] - data["o1n"], end2 - PERIOD / 2)
    assert early == pytest.approx([0.0] + LEVELS[:-1], abs=1e-12)
    phase2 = (ch.sample(time_, data["trim0"], end2 - PERIOD / 4) > VDD / 2).astype(int)
    assert phase2.tolist() != [code & 1 for code in CODES]


@pytest.mark.parametrize("levels", [(0.0, 0.0), (VDD, VDD)])
def test_clock_with_neither_dac_bit_fails(levels):
    time_, data = waveforms()
    clock3 = (time_ > START + 3 * PERIOD) & (time_ < START + 4 * PERIOD)
    data["f1p"][clock3], data["f1n"][clock3] = levels
    with pytest.raises(tb.BenchError, match="neither dac bit"):
        tb.clock_table(time_, data)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="was not written"):
        ch.read_columns(tmp_path / "trim_run.txt", tb.COLUMNS)


def test_garbled_run_file_fails(tmp_path):
    path = CASES / "trim_garbled.txt"
    with pytest.raises(ch.CharacterisationError):
        ch.read_columns(path, tb.COLUMNS)
    # the same file with its one bad value mended reads
    mended = tmp_path / "trim_run.txt"
    mended.write_text(path.read_text().replace("0.6O1", "0.61"))
    time_, data = ch.read_columns(mended, tb.COLUMNS)
    assert len(time_) == 12 and data["o1p"][7] == 0.61


def test_search_without_its_data_falls_back_to_code_32(tmp_path, capsys):
    assert tb.search_main(tmp_path) == 1
    assert capsys.readouterr().out == "32\n"
    assert (tmp_path / tb.SEARCH_LOG).read_text().startswith("search failed")


def test_search_on_a_run_without_calibration_falls_back_to_code_32(tmp_path, capsys, monkeypatch):
    time_, data = waveforms(modes=[False] * len(CODES))
    monkeypatch.setattr(ch, "read_columns", lambda path, names: (time_, data))
    assert tb.search_main(tmp_path) == 1
    assert capsys.readouterr().out == "32\n"
    assert (tmp_path / tb.SEARCH_LOG).read_text().startswith("search failed")


def test_search_result_is_read():
    params = tb.read_params(CASES / "trim_search_result.txt")
    assert params == {"search_offset_mv": 0.01001, "search_trim_lsb_mv": 0.35174,
                      "code": 32.0, "saturated": 0.0}


def test_deck_sets_the_code_step_and_first_counted_clock():
    assert tb.deck_parameter("code_step") == "8"
    assert int(tb.deck_parameter("warm")) == tb.WARM_UP
    with pytest.raises(tb.BenchError):
        tb.deck_parameter("code_steps")


def test_a_repeated_stop_passes_the_log_check():
    ch.check_log("trim", (CASES / "trim_log_stop_repeated.txt").read_text())


def test_a_stop_without_its_repeat_fails_the_log_check():
    with pytest.raises(ch.CharacterisationError, match="Timestep too small"):
        ch.check_log("trim", (CASES / "trim_log_stop_unrepeated.txt").read_text())
    with pytest.raises(ch.CharacterisationError, match="aborted"):
        ch.check_log("trim", "simulation aborted\n")
