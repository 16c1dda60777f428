import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from kapmod import characterise, psrr
from kapmod.modulator import (ModulatorError, clock_records, increment_errors, level, read_log, read_params,
                              run_header)

SUPPLY_RANGE = (1.08, 1.32)
STATE_COLUMNS = ("o1p", "o1n", "o2p", "o2n", "vdd", "clk", "bitstream")

# y1 and the bits carry the shaped quantisation error at up to half the clock
# rate, which a fit over one tone period would leak into its 10 kHz line. Both
# are read through a third-order moving average of this many clocks, whose
# taps reach back into the settling clocks.
DECIMATION = 8
DECIMATION_ORDER = 3

# a line counts as read where it stands this many times over its floor
READABLE = 3

# supply line below which the run counts as the null run without a tone, in volts
NO_TONE = 1e-3


class ToneError(Exception):
    pass


def fit_tone(times, values, frequency, extra=()):
    """complex amplitude P of values = Re(P exp(j w t)) + constant + the terms
    of the columns in extra, its standard error and the rms of what is left.
    The samples must cover one tone period or more."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ToneError("times and values need one shape")
    if len(times) < 16:
        raise ToneError(f"{len(times)} samples, too few for a fit")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ToneError("samples are not finite")
    spacing = np.median(np.diff(times))
    periods = len(times) * spacing * frequency
    if not periods >= 1 - 1e-9:
        raise ToneError(f"the samples cover {periods:.3f} periods of {frequency:g} Hz, fewer than one")

    angle = 2 * math.pi * frequency * times
    extra = [np.asarray(column, dtype=float) for column in extra]
    if any(column.shape != times.shape or not np.all(np.isfinite(column)) for column in extra):
        raise ToneError("an extra column does not match the samples")
    matrix = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(times), *extra])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ToneError("the samples do not separate the tone from the other terms")
    terms, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    left = values - matrix @ terms
    rms = float(np.sqrt(np.sum(left ** 2) / (len(values) - matrix.shape[1])))
    covariance = rms ** 2 * np.linalg.inv(matrix.T @ matrix)
    error = math.sqrt((covariance[0, 0] + covariance[1, 1]) / 2)
    return {
        "phasor": complex(terms[1], -terms[0]),
        "error": error,
        "constant": float(terms[2]),
        "extra": [float(term) for term in terms[3:]],
        "rms": rms,
        "raw_rms": float(np.std(values)),
        "periods": periods,
    }


def moving_average(values, length=DECIMATION, order=DECIMATION_ORDER):
    """sinc filter over whole clocks; the output is shorter by order * (length - 1)"""
    kernel = np.ones(length) / length
    for _ in range(order):
        values = np.convolve(values, kernel, mode="valid")
    return values


def average_gain(frequency, period, length=DECIMATION, order=DECIMATION_ORDER):
    angle = math.pi * frequency * period
    return abs(math.sin(length * angle) / (length * math.sin(angle))) ** order


def filtered_line(times, values, first, frequency, period):
    """line of a per-clock series through the moving average, read from
    sample first on, where times holds the times of those samples"""
    reach = DECIMATION_ORDER * (DECIMATION - 1)
    if first < reach:
        raise ToneError(f"the moving average needs {reach} clocks before the first counted one, the run has {first}")
    smooth = moving_average(values[first - reach:])
    fit = fit_tone(times, smooth, frequency)
    gain = average_gain(frequency, period)
    fit["phasor"] /= gain
    fit["error"] /= gain
    return fit


def neighbour_floor(times, values, first, frequency, period, harmonics=range(2, 7)):
    """rms of the filtered series' lines at 20 to 60 kHz, where no tone is, as
    the level a line at 10 kHz has to stand above"""
    amplitudes = [abs(filtered_line(times, values, first, frequency * harmonic, period)["phasor"])
                  for harmonic in harmonics]
    return float(np.sqrt(np.mean(np.square(amplitudes))))


def state_classes(previous, step, spacing):
    """one column for each class of clock by the sign of its step and the third
    of the range its state starts in, the first class left to the constant"""
    key = 3 * np.sign(step) + np.digitize(previous, [-spacing, spacing])
    return [(key == value).astype(float) for value in np.unique(key)[1:]]


def whole_periods(count, period, frequency):
    """the counted clocks hold a whole number of tone periods to within one clock"""
    periods = count * period * frequency
    return round(periods) >= 1 and abs(count - round(periods) / (frequency * period)) < 1


def loop_terms(supply, first, second, period, frequency):
    """k_int, k_dir and k_int2 with their fit errors, read from the tones in
    the two integrators' residuals. The first's residual sees k_int * s[n] +
    k_dir * (s[n] - s[n-1]), so k_dir stands in its quadrature part, smaller
    by the phase step of one clock."""
    step = 2 * math.pi * frequency * period
    ratio1 = first["phasor"] / supply["phasor"]
    ratio2 = second["phasor"] / supply["phasor"]
    amplitude = abs(supply["phasor"])
    k_dir = ratio1.imag / math.sin(step)
    k_int = ratio1.real - k_dir * (1 - math.cos(step))
    errors = (first["error"] / amplitude, first["error"] / (amplitude * math.sin(step)), second["error"] / amplitude)
    return (k_int, k_dir, ratio2.real), errors


def predicted_residual(supply, k_int, k_dir, period, frequency):
    """phasor of the first integrator's residual that the model's own k_int and k_dir give"""
    step = 2 * math.pi * frequency * period
    return supply["phasor"] * (k_int + k_dir * (1 - cmath.exp(-1j * step)))


def read_states(path):
    try:
        time_, states = characterise.read_columns(path, STATE_COLUMNS)
    except characterise.CharacterisationError as error:
        raise ToneError(str(error)) from error
    if len(time_) < 100:
        raise ToneError(f"{Path(path).name}: {len(time_)} points")
    return time_, states


def degrees(phasor, reference):
    return math.degrees(cmath.phase(phasor / reference))


def check_log(log):
    if "tone_end" not in log:
        raise ToneError("run.log has no tone_end, so the transient did not reach the last clock")
    for name in ("tclk0", "tck", "nsettle", "ncount", "ftone", "tone_v", "vdd_avg", "vdd_min", "vdd_max"):
        if name not in log:
            raise ToneError(f"run.log has no {name}")
    if log["vdd_min"] < SUPPLY_RANGE[0] or log["vdd_max"] > SUPPLY_RANGE[1]:
        raise ToneError(f"the supply spans {log['vdd_min']:.4f} to {log['vdd_max']:.4f} V over the counted clocks, "
                        f"outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")


def analyse(log, params, time_, states):
    """the run's figures by name, and lines that say what was not read"""
    period, frequency = log["tck"], log["ftone"]
    settle, count = int(round(log["nsettle"])), int(round(log["ncount"]))
    figures, notes = {"vdd_min_v": log["vdd_min"], "vdd_max_v": log["vdd_max"]}, []

    y1 = states["o1p"] - states["o1n"]
    y2 = states["o2p"] - states["o2n"]
    y1_end, y2_end, decision = clock_records(time_, y1, y2, states["bitstream"], log["tclk0"], period,
                                             settle + count, log["vdd_avg"])
    error1, _, error2, _ = increment_errors(y1_end, y2_end, decision, params, 0.0)

    # clock n's residual is error[n - 1], y1 read at the end of its phase 2
    clocks = np.arange(settle, settle + count)
    starts = log["tclk0"] + clocks * period
    ends1, ends2 = starts + period / 2, starts + period
    residual1, residual2 = error1[clocks - 1], error2[clocks - 1]
    supply = fit_tone(ends2, np.interp(ends2, time_, states["vdd"]), frequency)

    # A supply-dependent integrator gain, as the psrr bench fits it, follows
    # the bits and would add tens of uV a clock to the floor. Its terms are
    # fitted beside the tone, on the run's own steps. So is the residual's
    # own pattern at zero input, tens of uV a clock that follow the limit
    # cycle of the loop, through one constant for each class of clock.
    ripple1 = np.real(supply["phasor"] * np.exp(2j * math.pi * frequency * ends2))
    ripple2 = np.real(supply["phasor"] * np.exp(2j * math.pi * frequency * ends1))
    step1, step2 = np.diff(y1_end)[clocks - 1], np.diff(y2_end)[clocks - 1]
    turned = np.sign(step1) != np.sign(np.diff(y1_end)[clocks - 2])
    spacing = params["fb1"] * params["vref"] / 2
    classes1 = state_classes(y1_end[clocks - 1], step1, spacing)
    classes2 = state_classes(y2_end[clocks - 1], step2, spacing)
    toned = abs(supply["phasor"]) >= NO_TONE
    gains1 = [ripple1 * step1, ripple1 * step1 * turned] if toned else []
    gains2 = [ripple2 * step2] if toned else []
    first = fit_tone(ends2, residual1, frequency, extra=(*classes1, *gains1))
    second = fit_tone(ends1, residual2, frequency, extra=(*classes2, *gains2))
    figures.update({
        "clocks": count,
        "tone_periods": supply["periods"],
        "supply_tone_mv": 1e3 * abs(supply["phasor"]),
        "residual1_rms_uv": 1e6 * first["raw_rms"],
        "residual1_left_rms_uv": 1e6 * first["rms"],
        "residual1_tone_uv": 1e6 * abs(first["phasor"]),
        "residual1_tone_error_uv": 1e6 * first["error"],
        "residual2_rms_uv": 1e6 * second["raw_rms"],
        "residual2_left_rms_uv": 1e6 * second["rms"],
        "residual2_tone_uv": 1e6 * abs(second["phasor"]),
        "residual2_tone_error_uv": 1e6 * second["error"],
    })

    if abs(first["phasor"]) < READABLE * first["error"]:
        notes.append(f"residual1 tone not read: it stands under {READABLE} times its fit error")

    # the null run, without a tone, shows the floor of the residual's line alone
    if not toned:
        notes.append("no tone on the supply, so the residual's line is not divided by it")
    else:
        model = predicted_residual(supply, params["k_int"], params["k_dir"], period, frequency)
        (k_int, k_dir, k_int2), (k_int_error, k_dir_error, k_int2_error) = loop_terms(supply, first, second,
                                                                                     period, frequency)
        figures.update({
            "residual1_tone_phase_deg": degrees(first["phasor"], supply["phasor"]),
            "model_residual1_tone_uv": 1e6 * abs(model),
            "model_residual1_phase_deg": degrees(model, supply["phasor"]),
            "loop_gain_per_v": first["extra"][-2],
            "loop_turn_gain_per_v": first["extra"][-1],
            "loop_gain2_per_v": second["extra"][-1],
            "loop_k_int": k_int,
            "loop_k_int_error": k_int_error,
            "loop_k_dir": k_dir,
            "loop_k_dir_error": k_dir_error,
            "loop_k_int2": k_int2,
            "loop_k_int2_error": k_int2_error,
            "model_k_int": params["k_int"],
            "model_k_dir": params["k_dir"],
            "loop_rejection_db": psrr.rejection_db(k_int, k_dir, k_int2),
            "loop_rejection_floor_db": psrr.rejection_db(k_int_error, k_dir_error, k_int2_error),
            "loop_rejection_int_db": psrr.rejection_db(k_int, 0, k_int2),
            "loop_rejection_int_floor_db": psrr.rejection_db(k_int_error, 0, k_int2_error),
        })

    # the tone in y1 itself, through the moving average
    line = filtered_line(ends2, y1_end[:settle + count], settle, frequency, period)
    floor = neighbour_floor(ends2, y1_end[:settle + count], settle, frequency, period)
    figures["y1_tone_uv"] = 1e6 * abs(line["phasor"])
    figures["y1_tone_floor_uv"] = 1e6 * floor
    if abs(line["phasor"]) < READABLE * floor:
        notes.append(f"y1 tone not read: it stands under {READABLE} times the lines at 20 to 60 kHz")

    window = (time_ >= starts[0]) & (time_ <= starts[-1] + period)
    figures["y1_peak_v"] = float(np.max(np.abs(y1[window])))
    figures["y2_peak_v"] = float(np.max(np.abs(y2[window])))
    figures["ones_fraction"] = float(np.mean(decision[clocks]))

    if not whole_periods(count, period, frequency):
        notes.append(f"bitstream_tone_dbfs not printed: {count} clocks hold {supply['periods']:.3f} tone periods")
        return figures, notes
    levels = level(decision[:settle + count])
    line = filtered_line(ends2, levels, settle, frequency, period)
    floor = neighbour_floor(ends2, levels, settle, frequency, period)
    figures["bitstream_tone_dbfs"] = 20 * math.log10(abs(line["phasor"]))
    figures["bitstream_floor_dbfs"] = 20 * math.log10(floor)
    if abs(line["phasor"]) < READABLE * floor:
        notes.append(f"bitstream tone not read: it stands under {READABLE} times the lines at 20 to 60 kHz")
    return figures, notes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = read_log(folder / "run.log")
    check_log(log)
    time_, states = read_states(folder / "tone_states.txt")
    params_path, _ = characterise.run(folder / "characterise", header=run_header(folder))
    figures, notes = analyse(log, read_params(params_path), time_, states)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for note in notes:
        print(note)


if __name__ == "__main__":
    try:
        main()
    except (ToneError, ModulatorError, characterise.CharacterisationError, OSError, ValueError, KeyError) as error:
        print(f"tone post: {error}", file=sys.stderr)
        sys.exit(1)
