import math

import numpy as np
import pytest

from kapmod import characterise as ch

PERIOD = ch.PERIOD


def synthetic_run(gain1=0.5, fb1=0.48, leak1=0.999, drift1=20e-6, trim_step=-2.8e-3, probe_gain1=1.05,
                  inter2=0.52, fb2=0.5, leak2=0.998, drift2=-5e-6, probe_gain2=1.3, count=ch.WARM_UP + 26):
    """clock table of two ideal integrators with the terms of the fits, their
    steps after the clocks that the fits leave out"""
    rng = np.random.default_rng(7)
    x = rng.choice([-0.4, -0.2, 0.0, 0.1, 0.3], size=count)
    d1 = np.ones(count)
    d2 = np.ones(count)
    trim = (np.arange(count) >= ch.WARM_UP + 4).astype(float)
    probe1 = np.where(np.arange(count) >= ch.WARM_UP + 8, 2e-3, 0.0)
    probe2 = np.where(np.arange(count) >= ch.WARM_UP + 12, 2e-3, 0.0)
    vref = np.full(count, 0.4995)
    y1 = np.zeros(count)
    y2 = np.zeros(count)
    for n in range(1, count):
        # bits that pull both states back to zero, as the run's own do
        y2[n] = (leak2 * y2[n - 1] + inter2 * y1[n - 1] - fb2 * vref[n - 1] * d2[n - 1] + drift2
                 + probe_gain2 * probe2[n])
        d1[n] = 1.0 if y1[n - 1] + gain1 * x[n] > 0 else -1.0
        y1[n] = (leak1 * y1[n - 1] + gain1 * x[n] - fb1 * vref[n] * d1[n] + drift1
                 + trim_step * trim[n] + probe_gain1 * probe1[n])
        d2[n] = 1.0 if y2[n] + inter2 * y1[n] > 0 else -1.0
    return {
        "end1": (np.arange(count) + 8.5) * PERIOD, "end2": (np.arange(count) + 9) * PERIOD,
        "x": x, "vref": vref, "d1": d1, "d2": d2, "trim": trim, "probe1": probe1, "probe2": probe2,
        "y1": y1, "y2": y2, "long1": np.zeros(count, dtype=bool), "long2": np.zeros(count, dtype=bool),
    }


def test_first_integrator_terms():
    first = ch.fit_first(synthetic_run())
    assert first["gain"] == pytest.approx(0.5, abs=1e-9)
    assert first["feedback"] == pytest.approx(0.48, abs=1e-9)
    assert first["leak"] == pytest.approx(0.999, abs=1e-9)
    assert first["drift"] == pytest.approx(20e-6, abs=1e-12)
    assert first["trim_step"] == pytest.approx(-2.8e-3, abs=1e-12)
    assert first["probe_gain"] == pytest.approx(1.05, abs=1e-7)


def test_second_integrator_terms():
    second = ch.fit_second(synthetic_run())
    assert second["gain"] == pytest.approx(0.52, abs=1e-9)
    assert second["feedback"] == pytest.approx(0.5, abs=1e-9)
    assert second["leak"] == pytest.approx(0.998, abs=1e-9)
    assert second["drift"] == pytest.approx(-5e-6, abs=1e-12)
    assert second["probe_gain"] == pytest.approx(1.3, abs=1e-7)


def test_offsets_in_the_model_convention():
    table = synthetic_run()
    first, second = ch.fit_first(table), ch.fit_second(table)
    offset = ch.offsets(first, second)
    # a 16-code step of -2.8 mV a clock through gain 0.5 is 0.35 mV a code
    assert offset["trim_lsb"] == pytest.approx(0.35e-3, rel=1e-6)
    assert offset["noise_gain1"] == pytest.approx(2.1, rel=1e-6)
    assert offset["input_offset_code32"] == pytest.approx(40e-6, rel=1e-6)
    # the model counts the trim from code 32, as the circuit does
    assert offset["offset1"] == pytest.approx(40e-6 / 2.1, rel=1e-6)
    assert offset["offset2"] == pytest.approx(-5e-6 / 1.3, rel=1e-6)


def test_state_terms_left_out_when_the_run_never_steps_them():
    table = synthetic_run()
    table["trim"][:] = 0
    table["probe1"][:] = 0
    first = ch.fit_first(table)
    with pytest.raises(ch.CharacterisationError):
        ch.offsets(first, ch.fit_second(table))


def test_held_clocks_and_large_states_are_not_fitted():
    table = synthetic_run()
    table["long2"][ch.WARM_UP + 16] = True
    table["y1"][ch.WARM_UP + 16] += 0.3
    first = ch.fit_first(table)
    assert first["gain"] == pytest.approx(0.5, abs=1e-9)


def test_too_few_clocks_fail():
    with pytest.raises(ch.CharacterisationError):
        ch.fit_first(synthetic_run(count=ch.WARM_UP + 4))


def square_clock(periods, hold_high=None, hold_low=None, step=0.05e-9):
    """clk for whole periods starting high at 8 periods plus 1 ns, optionally
    held high or low through one extra period starting at a given period"""
    time_ = np.arange(0, (8 + periods) * PERIOD, step)
    phase = (time_ - 8 * PERIOD - 1e-9) / PERIOD
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), 1.2, 0.0)
    if hold_high is not None:
        clk[(phase > hold_high + 0.25) & (phase < hold_high + 1.25)] = 1.2
    if hold_low is not None:
        clk[(phase > hold_low + 0.75) & (phase < hold_low + 1.75)] = 0.0
    return time_, clk


def test_phase_ends_sit_before_the_edges():
    time_, clk = square_clock(6)
    ends1, ends2 = ch.phase_ends(time_, clk, np.full_like(time_, 1.2))
    assert ends1 / PERIOD == pytest.approx(np.arange(8.5, 14, 1.0))
    # the idle phase 2 before the first clock ends at 8 periods
    assert ends2 / PERIOD == pytest.approx(np.arange(8, 14, 1.0))


def test_held_phases_are_found():
    time_, clk = square_clock(8, hold_high=3, hold_low=4)
    ends1, ends2 = ch.phase_ends(time_, clk, np.full_like(time_, 1.2))
    pairs = ch.clocks(ends1, ends2)
    lengths1 = (pairs[1:, 0] - pairs[:-1, 1]) / PERIOD
    lengths2 = (pairs[:, 1] - pairs[:, 0]) / PERIOD
    assert sorted(set(np.round(lengths1, 6))) == [0.5, 1.5]
    assert sorted(set(np.round(lengths2, 6))) == [0.5, 1.5]


def test_long_first_phase_is_clock_zero_and_not_held():
    # the integrator deck holds its first phase 1 for eight more periods
    time_, clk = square_clock(6)
    phase = (time_ - 8 * PERIOD - 1e-9) / PERIOD
    clk[(phase >= -8) & (phase < 0)] = 1.2
    vdd = np.full_like(time_, 1.2)
    pairs = ch.clocks(*ch.phase_ends(time_, clk, vdd))
    assert pairs[:, 0] / PERIOD == pytest.approx(np.arange(8.5, 13, 1.0))
    data = {name: np.zeros_like(time_) for name in ch.INTEGRATOR_COLUMNS}
    data.update(clk=clk, vdd=vdd, f1p=vdd, f2p=vdd)
    table = ch.clock_table(time_, data, pairs)
    assert not table["long1"].any() and not table["long2"].any()


def test_settling_share_and_slope():
    time_ = np.arange(0, 300e-9, 0.05e-9)
    tau = 5e-9
    start = 20e-9
    output = np.where(time_ < start, 0.1, 0.1 + 0.4 * (1 - np.exp(-(time_ - start) / tau)))
    normal_end = start + PERIOD / 2
    share, slope, step = ch.held_step(time_, output, 10e-9, normal_end, 290e-9, PERIOD / 2)
    assert share == pytest.approx(math.exp(-PERIOD / 2 / tau), rel=1e-3)
    assert step == pytest.approx(0.4, rel=1e-6)
    # steepest slope after the turn-on allowance, read over 0.5 ns
    assert slope == pytest.approx(0.4 / tau * math.exp(-ch.TURN_ON / tau), rel=0.1)


def test_small_held_step_fails():
    time_ = np.arange(0, 300e-9, 0.05e-9)
    with pytest.raises(ch.CharacterisationError):
        ch.held_step(time_, np.full_like(time_, 0.1), 10e-9, 80e-9, 290e-9, PERIOD / 2)


def ramp_run(trip, levels):
    time_, clk = square_clock(len(levels))
    phase = (time_ - 8 * PERIOD - 1e-9) / PERIOD
    index = np.clip(np.floor(phase).astype(int), 0, len(levels) - 1)
    difference = np.where(phase >= 0, np.asarray(levels)[index], 0.0)
    decision = np.where((phase >= 0) & (phase % 1 >= 0.5), np.where(difference > trip, 1.2, 0.0), 0.0)
    return time_, {"q": decision, "qb": np.where((phase >= 0) & (phase % 1 >= 0.5), 1.2 - decision, 0.0),
                   "o2p": 0.6 + difference / 2, "o2n": 0.6 - difference / 2, "clk": clk}


def test_comparator_trip_between_levels():
    levels = np.arange(16) * 0.5e-3 - 3e-3
    time_, data = ramp_run(1.1e-3, levels)
    trip, resolution = ch.comparator_trip(time_, data, 1.2)
    assert trip == pytest.approx(1.25e-3, abs=1e-9)
    assert resolution == pytest.approx(0.5e-3, rel=1e-6)


def test_comparator_ramp_missing_the_trip_fails():
    levels = np.arange(16) * 0.5e-3 + 5e-3
    time_, data = ramp_run(1.1e-3, levels)
    with pytest.raises(ch.CharacterisationError):
        ch.comparator_trip(time_, data, 1.2)


def test_comparator_decisions_changing_twice_fail():
    levels = np.array([-2, -1, 1, 2, -1, 3, 4, 5]) * 1e-3
    time_, data = ramp_run(0.0, levels)
    with pytest.raises(ch.CharacterisationError):
        ch.comparator_trip(time_, data, 1.2)


def test_white_spectrum_variance():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    assert ch.spectrum_variance(frequency, density) == pytest.approx(1e-16 * 1e6, rel=1e-9)


def test_noise_per_clock_and_in_band():
    rms, in_band = ch.noise_per_clock(sampled_variance=(60e-6) ** 2, cint_variance=(40e-6) ** 2, gain1=0.5)
    assert rms == pytest.approx(100e-6, rel=1e-9)
    # white over half the clock rate, 16 kHz of it at OSR 256
    assert in_band == pytest.approx(100e-6 / 16, rel=1e-9)


def staircase_run(knee_positive=0.8, knee_negative=-0.9, slope=0.1, gain1=0.5, fb1=0.5, leak1=0.999):
    """first integrator of the fit's form whose increment shrinks by slope per
    volt beyond each knee, with the warm-up, a fit stretch and two staircases
    of 0.1 V steps"""
    x = [0.0] * ch.WARM_UP + [0.4, -0.2, -0.4, 0.3, 0.1, -0.3, 0.2, 0.0]
    d1 = [1, -1, -1, 1] * (ch.WARM_UP // 4) + [-1, 1, 1, -1, 1, -1, 1, 1]
    x += [0.4] + [-0.3] * 9 + [-0.4] * 4 + [0.3] * 8
    d1 += [-1] + [-1] * 9 + [1] * 4 + [1] * 8
    count = len(x)
    x, d1 = np.array(x), np.array(d1, dtype=float)
    vref = np.full(count, 0.5)
    y1 = np.zeros(count)
    for n in range(1, count):
        step = gain1 * x[n] - fb1 * vref[n] * d1[n] + (leak1 - 1) * y1[n - 1]
        level = y1[n - 1] + step
        beyond = max(level - knee_positive, knee_negative - level, 0.0)
        y1[n] = y1[n - 1] + step * (1 - slope * beyond)
    zeros = np.zeros(count)
    return {
        "x": x, "vref": vref, "d1": d1, "d2": d1, "trim": zeros, "probe1": zeros, "probe2": zeros,
        "y1": y1, "y2": zeros, "long1": np.zeros(count, dtype=bool), "long2": np.zeros(count, dtype=bool),
    }


def first_swing(table):
    fit = ch.fit_first(table)
    columns, target = ch.first_columns(table)
    return ch.swing(table["y1"], columns, target, fit, ch.steady(table, ch.WARM_UP, "trim", "probe1"))


def test_swing_where_the_loss_reaches_one_millivolt():
    # a 0.1 V step loses 1 mV a clock 0.1 V beyond the knee, read between
    # staircase steps about 0.1 V apart
    positive, negative = first_swing(staircase_run(0.8, -0.9))
    assert positive == pytest.approx(0.9, abs=0.01)
    assert negative == pytest.approx(-1.0, abs=0.01)


def test_swing_sides_in_both_orders():
    positive, negative = first_swing(staircase_run(0.9, -0.7))
    assert positive == pytest.approx(1.0, abs=0.01)
    assert negative == pytest.approx(-0.8, abs=0.01)


def test_swing_catches_a_loss_twice_as_steep():
    positive, _ = first_swing(staircase_run(0.8, -0.9, slope=0.2))
    assert positive == pytest.approx(0.85, abs=0.01)


def test_side_swing_interpolates_in_order_of_magnitude():
    levels = [-0.9, -0.6, -0.8, -0.7]
    losses = [2e-3, 0.0, 0.5e-3, 0.1e-3]
    assert ch.side_swing(levels, losses) == pytest.approx(-0.8 - 0.1 / 3, abs=1e-9)


def test_side_swing_skips_a_high_step_that_recovers():
    # losses of 0.07 V steps read from cold mismatch sample 1 at the former 1 %
    # rule: the first step after a jump reads high
    levels = [-0.361, -0.438, -0.513, -0.587, -0.659, -0.730, -0.799, -0.866, -0.933, -0.996]
    losses = [1.1e-3, 0.15e-3, 0.15e-3, 0.15e-3, 0.15e-3, 0.2e-3, 0.35e-3, 0.55e-3, -0.35e-3, 2.0e-3]
    assert ch.side_swing(levels, losses) == pytest.approx(-0.933 - 0.063 * 1.35 / 2.35, abs=1e-9)


def test_side_swing_needs_the_loss_at_the_last_step():
    with pytest.raises(ch.CharacterisationError):
        ch.side_swing([0.6, 0.7, 0.8, 0.9], [0.0, 1.4e-3, 0.1e-3, 0.5e-3])


def test_side_swing_ends_where_a_soft_loss_first_holds_for_two_steps():
    # losses of the second integrator's staircase at slow with opamp2's output
    # common mode 0.2 V high: the loss hovers about 1 mV, and a later step
    # losing less must not move the swing out to the rail
    levels = [0.5, 0.56, 0.62, 0.68, 0.74, 0.80, 0.86, 0.92, 0.98, 1.01]
    losses = [0.2e-3, 0.5e-3, 0.9e-3, 1.1e-3, 1.2e-3, 0.95e-3, 1.3e-3, 1.1e-3, 0.8e-3, 25e-3]
    assert ch.side_swing(levels, losses) == pytest.approx(0.62 + 0.06 * 0.5, abs=1e-9)


def test_staircase_that_never_loses_a_millivolt_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.side_swing([0.6, 0.7, 0.8], [0.0, 0.1e-3, 0.5e-3])


def test_staircase_that_starts_beyond_the_swing_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.side_swing([0.6, 0.7, 0.8], [1.4e-3, 2e-3, 7e-3])


def test_run_without_a_staircase_fails():
    table = synthetic_run()
    first = ch.fit_first(table)
    columns, target = ch.first_columns(table)
    with pytest.raises(ch.CharacterisationError):
        ch.swing(table["y1"], columns, target, first, ch.steady(table, ch.WARM_UP, "trim", "probe1"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError):
        ch.read_columns(tmp_path / "integrators_quiet.txt", ch.INTEGRATOR_COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "comparator_fine.txt"
    path.write_text("0 1 0 2\n1e-9 1 zz 2\n")
    with pytest.raises((ch.CharacterisationError, ValueError)):
        ch.read_columns(path, ch.COMPARATOR_COLUMNS)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "comparator_fine.txt"
    rows = [[k * 1e-9, 0.0, k * 1e-9, 1.0] for k in range(20)]
    np.savetxt(path, rows)
    with pytest.raises(ch.CharacterisationError):
        ch.read_columns(path, ch.COMPARATOR_COLUMNS)


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "noise_phase1.txt"
    path.write_text("1e5 1e-8\n2e5 1e-8\n")
    with pytest.raises(ch.CharacterisationError):
        ch.spectrum_variance(*ch.read_spectrum(path))


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert ch.main() == 1
    assert "not set" in capsys.readouterr().err


def test_single_pole_spectrum_variance():
    # s0 fc atan(f/fc) over 0 to 10 fc, read on a fine grid
    frequency = np.linspace(0, 1e9, 200001)
    density = np.sqrt(1e-16 / (1 + (frequency / 1e8) ** 2))
    expected = 1e-16 * 1e8 * math.atan(10)
    assert ch.spectrum_variance(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_spectrum_short_of_the_band_fails():
    frequency = np.logspace(5, 9, 81)
    density = np.full_like(frequency, 10e-9)
    assert ch.spectrum_variance(frequency, density, band=(1e5, 1e9)) > 0
    with pytest.raises(ch.CharacterisationError):
        ch.spectrum_variance(frequency, density, band=ch.NOISE_BAND)
    with pytest.raises(ch.CharacterisationError):
        ch.spectrum_variance(frequency[1:], density[1:], band=(1e5, 1e9))


def test_spectrum_not_finite_or_negative_fails():
    frequency = np.logspace(5, 10, 101)
    density = np.full_like(frequency, 10e-9)
    for index, value, column in ((3, math.nan, "frequency"), (3, math.nan, "density"), (3, -1e-9, "density")):
        trial = {"frequency": frequency.copy(), "density": density.copy()}
        trial[column][index] = value
        with pytest.raises(ch.CharacterisationError):
            ch.spectrum_variance(trial["frequency"], trial["density"])


def test_garbled_spectrum_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.read_spectrum("tests/cases/noise_spectrum_garbled.txt")
    with pytest.raises(ch.CharacterisationError):
        ch.read_spectrum("tests/cases/no_such_spectrum.txt")


def test_noise_per_clock_weights_phase2_by_gain_squared():
    # 40 uV across cint1 at gain 0.25 is 160 uV at the input
    rms, _ = ch.noise_per_clock(sampled_variance=0.0, cint_variance=(40e-6) ** 2, gain1=0.25)
    assert rms == pytest.approx(160e-6, rel=1e-9)
    rms, _ = ch.noise_per_clock(sampled_variance=(30e-6) ** 2, cint_variance=0.0, gain1=0.25)
    assert rms == pytest.approx(30e-6, rel=1e-9)


def test_noise_per_clock_bad_inputs_fail():
    with pytest.raises(ch.CharacterisationError):
        ch.noise_per_clock(1e-10, 1e-10, 0.0)
    with pytest.raises(ch.CharacterisationError):
        ch.noise_per_clock(math.nan, 1e-10, 0.5)
    with pytest.raises(ch.CharacterisationError):
        ch.noise_per_clock(1e-10, -1e-10, 0.5)


def test_noise_operating_points_read_from_the_log():
    text = open("tests/cases/noise_log_points.txt").read()
    values = ch.check_noise_points(text, 1.2)
    assert values["v(o1p)"] == pytest.approx(0.59818534146)
    assert values["v(a1n)"] == pytest.approx(-0.7051738545e-3)
    assert values["v(sn)"] == pytest.approx(2.5520570435e-8)


def test_noise_operating_point_off_its_levels_fails():
    text = open("tests/cases/noise_log_points.txt").read()
    # the same outputs against a supply 0.1 V higher are 50 mV below vdd/2
    with pytest.raises(ch.CharacterisationError):
        ch.check_noise_points(text, 1.3)
    with pytest.raises(ch.CharacterisationError):
        ch.check_noise_points(text.replace("v(a1p) = -7.051738765e-04", "v(a1p) = 1.49e-02"), 1.2)
    with pytest.raises(ch.CharacterisationError):
        ch.check_noise_points(text.replace("v(sp) = 2.5520570387e-08", "v(sp) = -8.0e-03"), 1.2)


def test_noise_operating_point_missing_or_repeated_fails():
    text = open("tests/cases/noise_log_points.txt").read()
    with pytest.raises(ch.CharacterisationError):
        ch.check_noise_points(text.replace("v(o1n) = 5.9818534140e-01\n", ""), 1.2)
    with pytest.raises(ch.CharacterisationError):
        ch.check_noise_points(text + "v(sp) = 2.5e-08\n", 1.2)
    with pytest.raises(ch.CharacterisationError):
        ch.check_noise_points(text.replace("v(sn) = 2.5520570435e-08", "v(sn) = nan0"), 1.2)


def started_run(levels, trip=0.4e-3, vdd=1.2, supply_at_start=None, bias_step=0.0):
    """ramp_run with a supply and a bias diode, the diode moving by bias_step
    two periods before the end"""
    time_, data = ramp_run(trip, levels)
    data["vdd"] = np.full_like(time_, vdd)
    if supply_at_start is not None:
        data["vdd"][time_ < 8.5 * PERIOD] = supply_at_start
    data["icmp"] = np.where(time_ > time_[-1] - 2 * PERIOD, 0.33 + bias_step, 0.33)
    return time_, data


def test_clock_start_known_answer():
    time_, data = started_run(np.arange(8) * 0.5e-3)
    supply, drift = ch.clock_start(time_, data, 1.2)
    assert supply == pytest.approx(1.2)
    assert drift == pytest.approx(0.0, abs=1e-12)
    time_, data = started_run(np.arange(8) * 0.5e-3, bias_step=-0.6e-3)
    assert ch.clock_start(time_, data, 1.2)[1] == pytest.approx(0.6e-3, rel=1e-6)


def test_clock_before_the_supply_is_in_range_fails():
    time_, data = started_run(np.arange(8) * 0.5e-3, vdd=1.08, supply_at_start=1.056)
    with pytest.raises(ch.CharacterisationError):
        ch.clock_start(time_, data, 1.08)
    time_, data = started_run(np.arange(8) * 0.5e-3, vdd=1.08, supply_at_start=1.0795)
    assert ch.clock_start(time_, data, 1.08)[0] == pytest.approx(1.0795)


def test_clock_before_the_bias_has_started_fails():
    for step in (2e-3, -2e-3):
        time_, data = started_run(np.arange(8) * 0.5e-3, bias_step=step)
        with pytest.raises(ch.CharacterisationError):
            ch.clock_start(time_, data, 1.2)


def test_clock_start_without_an_edge_fails():
    time_, data = started_run(np.arange(8) * 0.5e-3)
    data["clk"] = np.zeros_like(time_)
    with pytest.raises(ch.CharacterisationError):
        ch.clock_start(time_, data, 1.2)


def test_comparator_trip_sign_and_step():
    # a trip at -1.3 mV on 0.5 mV steps from -3 mV reads midway between -1.5 and -1.0 mV
    levels = np.arange(12) * 0.5e-3 - 3e-3
    time_, data = ramp_run(-1.3e-3, levels)
    trip, resolution = ch.comparator_trip(time_, data, 1.2)
    assert trip == pytest.approx(-1.25e-3, abs=1e-9)
    assert resolution == pytest.approx(0.5e-3, rel=1e-6)


def test_comparator_levels_not_rising_fail():
    levels = np.array([-2, -1, 1, 0.5, 2, 3]) * 1e-3
    time_, data = ramp_run(0.0, levels)
    with pytest.raises(ch.CharacterisationError):
        ch.comparator_trip(time_, data, 1.2)


def test_comparator_decisions_back_low_on_a_rising_ramp_fail():
    levels = np.arange(8) * 0.5e-3 - 2e-3
    time_, data = ramp_run(-0.2e-3, levels)
    phase = (time_ - 8 * PERIOD - 1e-9) / PERIOD
    late = (phase >= 5) & (phase < 6) & (phase % 1 >= 0.5)
    data["q"][late], data["qb"][late] = 0.0, 1.2
    with pytest.raises(ch.CharacterisationError):
        ch.comparator_trip(time_, data, 1.2)


STOP = 'doAnalyses: TRAN:  Timestep too small; time = 2.50554e-06, timestep = 2.5e-21: trouble with node "vdd"'


def test_a_stop_that_the_deck_repeated_passes():
    text = f"{STOP}\n\ntran simulation(s) aborted\nrepeat: quiet run stopped at 2.5e-06 s, repeated at reltol 1e-4\n"
    ch.check_log("integrators", text)
    assert ch.repeats(text) == ["quiet run stopped at 2.5e-06 s, repeated at reltol 1e-4"]


def test_a_stop_without_a_repeat_fails():
    with pytest.raises(ch.CharacterisationError, match="Timestep too small"):
        ch.check_log("integrators", f"{STOP}\ntran simulation(s) aborted\n")


def test_a_repeat_that_stops_again_fails():
    text = f"{STOP}\nrepeat: quiet run stopped at 2.5e-06 s, repeated at reltol 1e-4\n{STOP}\n"
    with pytest.raises(ch.CharacterisationError, match="Timestep too small"):
        ch.check_log("integrators", text)


def test_an_abort_or_error_without_a_stop_fails():
    for line in ("tran simulation(s) aborted", "Error: unknown subckt: xop1"):
        with pytest.raises(ch.CharacterisationError):
            ch.check_log("integrators", f"{line}\nrepeat: quiet run\n")


def test_a_run_short_of_its_printed_end_fails():
    text = "quiet_end = 8.4e-06\n"
    ch.check_end(np.array([0.0, 8.4e-6]), text, "quiet_end")
    with pytest.raises(ch.CharacterisationError, match="before quiet_end"):
        ch.check_end(np.array([0.0, 2.5e-6]), text, "quiet_end")
    with pytest.raises(ch.CharacterisationError, match="printed no step_end"):
        ch.check_end(np.array([0.0, 2.5e-6]), text, "step_end")


def start_run(supply_at_edge, bias_at_edge):
    """a run whose clock starts at 1 us, with the bias diode settling to 0.38 V"""
    time_ = np.linspace(0, 4e-6, 4001)
    clk = np.where((time_ > 1e-6) & (np.mod(time_ - 1e-6, ch.PERIOD) < ch.PERIOD / 2), 1.2, 0.0)
    vdd = np.where(time_ < 1.05e-6, supply_at_edge, 1.2)
    icmp = 0.38 + bias_at_edge * np.exp(-np.clip(time_ - 1e-6, 0, None) / 0.2e-6)
    data = {"clk": clk, "vdd": vdd, "icmp": icmp}
    ends = 1e-6 + ch.PERIOD * np.arange(1, 20)
    return time_, data, {"end2": ends}


def test_integrator_clock_starts_with_the_bias_started():
    time_, data, table = start_run(1.2, 0.065)
    supply, at_edge, at_fit = ch.integrator_start(time_, data, 1.2, table)
    assert supply == pytest.approx(1.2)
    assert at_edge == pytest.approx(0.065, abs=2e-3)
    assert 0 < at_fit < at_edge


def test_integrator_clock_with_a_dead_bias_or_a_low_supply_fails():
    with pytest.raises(ch.CharacterisationError, match="below its level"):
        ch.integrator_start(*start_run(1.2, -0.18)[:2], 1.2, start_run(1.2, -0.18)[2])
    with pytest.raises(ch.CharacterisationError, match="clock starts at 1.000 V"):
        ch.integrator_start(*start_run(1.0, 0.0)[:2], 1.2, start_run(1.0, 0.0)[2])


def test_supply_pair_with_a_flipped_bit_fails():
    quiet = {"d1": np.array([1.0, -1, -1, 1]), "d2": np.array([1.0, 1, -1, -1])}
    ch.same_bits(quiet, {"d1": quiet["d1"][:3].copy(), "d2": quiet["d2"][:3].copy()})
    step = {"d1": np.array([1.0, -1, 1, 1]), "d2": quiet["d2"].copy()}
    with pytest.raises(ch.CharacterisationError, match="bit d1 differs from the quiet run's at clock 2"):
        ch.same_bits(quiet, step)


def test_bits_off_the_schedule_are_found():
    # decisions 1, 0, 0, 1, 1: d2 takes its own clock's, d1 the clock before's
    decision = np.array([1.0, -1, -1, 1, 1])
    table = {"decision": decision, "d2": decision.copy(), "d1": np.array([-1.0, 1, -1, -1, 1])}
    assert ch.schedule_misses(table) is None
    table["d1"][3] = 1.0
    assert ch.schedule_misses(table) == ("d1", 3)
    table["d1"][3] = -1.0
    table["d2"][4] = -1.0
    assert ch.schedule_misses(table) == ("d2", 4)



# loss against level

def loss_staircase_run(power=13, scale=0.85, loss=(1.2e-3, 0.9e-3), carry=(0.6e-3, 0.5e-3), noise=10e-6,
                       gain1=0.5, fb1=0.5, leak1=0.9985, step=0.06):
    """first integrator with a known loss at the level it ends at and a known
    carry of the level it starts from, run like the integrator deck: random
    small-signal clocks, a hold at 0.62 V on either side, and a staircase of
    step a clock towards either rail that leaves its fifth level for a clock
    and comes back. Each clock's input is the one that would
    take a loss-free integrator to the planned level."""
    rng = np.random.default_rng(11)
    planned = [0.0] * ch.WARM_UP + list(rng.uniform(-0.45, 0.45, size=20))
    planned += [-0.3] + [-0.62] * 6 + [0.0, 0.62] + [0.62] * 6 + [0.2]
    rising = list(0.5 - step + step * np.arange(1, 12))
    planned += rising[:5] + [rising[4] - 0.3] + rising[4:] + [0.5, 0.0, -0.5 + step]
    planned += [-level for level in rising[:5] + [rising[4] - 0.3] + rising[4:]]
    count = len(planned)
    d1 = rng.choice([-1.0, 1.0], size=count)
    vref = np.full(count, 0.5)

    # the circuit's loss goes on rising beyond the swing
    def signed(level, values):
        share = (abs(level) / scale) ** power
        return values[0] * share if level > 0 else -values[1] * share

    x = np.zeros(count)
    y1 = np.zeros(count)
    for n in range(1, count):
        x[n] = (planned[n] - leak1 * y1[n - 1] + fb1 * vref[n] * d1[n]) / gain1
        change = gain1 * x[n] - fb1 * vref[n] * d1[n] + (leak1 - 1) * y1[n - 1] + signed(y1[n - 1], carry)
        level = y1[n - 1] + change
        for _ in range(6):
            level = y1[n - 1] + change - signed(level, loss)
        y1[n] = level + rng.normal(0, noise)
    zeros = np.zeros(count)
    return {
        "x": x, "vref": vref, "d1": d1, "d2": d1, "trim": zeros, "probe1": zeros, "probe2": zeros,
        "y1": y1, "y2": zeros, "long1": np.zeros(count, dtype=bool), "long2": np.zeros(count, dtype=bool),
    }


def loss_fit(table):
    swing = first_swing(table)
    scale = min(abs(value) for value in swing)
    return ch.fit_first(table, limit=scale, loss_scale=scale), swing


def test_staircase_reaches_both_rails_with_steps_near_the_swing():
    table = loss_staircase_run()
    y1 = table["y1"]
    assert y1.max() > 1.0 and y1.min() < -1.0
    outward = np.abs(y1[1:]) > np.abs(y1[:-1]) + 0.05
    near = outward & (np.abs(y1[1:]) > 0.5) & (np.abs(y1[1:]) < 0.85)
    assert np.sum(near & (y1[1:] > 0)) >= 5 and np.sum(near & (y1[1:] < 0)) >= 5


def test_fit_recovers_a_known_loss_and_carry():
    fit, _ = loss_fit(loss_staircase_run())
    assert abs(fit["loss_power"] - 13) <= 2
    for level in (0.7, 0.8, -0.7, -0.8):
        truth = (1.2e-3 if level > 0 else 0.9e-3) * (abs(level) / 0.85) ** 13
        held = truth - (0.6e-3 if level > 0 else 0.5e-3) * (abs(level) / 0.85) ** 13
        assert ch.loss_at(fit, level) == pytest.approx(truth, abs=0.1 * truth + 20e-6)
        assert ch.loss_at(fit, level, held=True) == pytest.approx(held, abs=0.1 * held + 20e-6)
    assert fit["gain"] == pytest.approx(0.5, abs=2e-4)
    assert fit["leak"] == pytest.approx(0.9985, abs=1e-4)
    assert fit["residual"] < 20e-6


def test_fit_of_a_cubic_loss_picks_a_low_power():
    fit, _ = loss_fit(loss_staircase_run(power=3, loss=(0.8e-3, 0.8e-3), carry=(0.0, 0.0)))
    assert fit["loss_power"] <= 5
    assert fit["carry_positive"] == pytest.approx(0.0, abs=0.1e-3)


def test_fit_without_a_loss_reads_none():
    fit = ch.fit_first(loss_staircase_run(loss=(0.0, 0.0), carry=(0.0, 0.0)), limit=0.9, loss_scale=0.9)
    for level in (0.5, 0.8, -0.8):
        assert abs(ch.loss_at(fit, level)) < 50e-6


def test_swing_of_a_known_loss_is_where_a_step_loses_a_millivolt():
    table = loss_staircase_run()
    _, swing = loss_fit(table)
    # a step arriving from one step inside loses loss(y) - carry(y - step)
    for side, (loss, carry) in ((1, (1.2e-3, 0.6e-3)), (-1, (0.9e-3, 0.5e-3))):
        level = np.linspace(0.6, 1.0, 4001)
        arriving = loss * (level / 0.85) ** 13 - carry * ((level - 0.06) / 0.85) ** 13
        expected = level[np.argmax(arriving > 1e-3)]
        assert abs(swing[0 if side > 0 else 1]) == pytest.approx(expected, abs=0.03)
