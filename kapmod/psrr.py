import math
import os
import sys

import numpy as np

# cs2/cint2, the share of the first integrator's output that the second takes each clock
INTERSTAGE_GAIN = 0.5


def read_samples(path):
    """time and value columns of an ngspice wrdata file with one shared time grid"""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected time and value column pairs, found {data.shape[1]} columns")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: the vectors do not share one time grid")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds values that are not finite")
    return time, data[:, 1::2]


def split_supply(supply, difference, increment=None, turned=None):
    """k_int, k_dir, gain and turn_gain in

    difference[n] = k_int * sum(supply[:n+1]) + k_dir * supply[n]
                    + gain * sum((supply * increment)[:n+1])
                    + turn_gain * sum((supply * increment * turned)[:n+1])

    where increment is the quiet run's own step in each clock and turned marks
    the clocks whose step changed sign. The last two terms are a supply-dependent
    integrator gain, which follows the feedback bits; left out of the fit, they
    would leak into k_int and k_dir.
    """
    supply = np.asarray(supply, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if supply.shape != difference.shape or supply.size < 6:
        raise ValueError("supply and difference need the same length, six samples or more")
    columns = [np.cumsum(supply), supply]
    if increment is not None:
        increment = np.asarray(increment, dtype=float)
        turned = np.asarray(turned, dtype=float)
        columns += [np.cumsum(supply * increment), np.cumsum(supply * increment * turned)]
    terms, *_ = np.linalg.lstsq(np.column_stack(columns), difference, rcond=None)
    terms = [float(term) for term in terms] + [0.0] * (4 - len(terms))
    return tuple(terms)


def second_increment(first, second_before, second_after, supply, gain=INTERSTAGE_GAIN):
    """k_int2 in second_after - second_before = gain * first + k_int2 * supply"""
    step = np.asarray(second_after, dtype=float) - np.asarray(second_before, dtype=float)
    step = step - gain * np.asarray(first, dtype=float)
    supply = np.asarray(supply, dtype=float)
    return float(np.dot(supply, step) / np.dot(supply, supply))


def rejection_db(k_int, k_dir, k_int2):
    """tone at opamp1's output in the running loop against the tone on vdd"""
    total = 2 * abs(k_int) + abs(k_dir) + 2 * abs(k_int2)
    return -20 * math.log10(total) if total > 0 else math.inf


def fit_terms(first_ends, difference, supply, quiet_first):
    """the supply terms from a run difference sampled at the ends of phase 2"""
    first, second = difference[:, 0], difference[:, 1]
    increment = quiet_first[first_ends] - quiet_first[first_ends - 2]
    previous = quiet_first[first_ends - 2] - quiet_first[first_ends - 4]
    turned = np.sign(increment) != np.sign(previous)
    k_int, k_dir, gain, turn_gain = split_supply(supply[first_ends], first[first_ends], increment, turned)
    k_int2 = second_increment(first[first_ends], second[first_ends - 1], second[first_ends + 1], supply[first_ends])
    return k_int, k_dir, k_int2, gain, turn_gain


def analyse(quiet_path, tone_path, null_path=None):
    """samples on a grid of half clock periods: y1 is read at whole periods, y2 half a period later"""
    time, quiet = read_samples(quiet_path)
    tone_time, tone = read_samples(tone_path)
    if not np.array_equal(time, tone_time) or quiet.shape != tone.shape or quiet.shape[1] < 3:
        raise ValueError("the two runs need the same grid and the columns y1, y2, supply")
    period = 2 * (time[1] - time[0])
    supply = tone[:, 2] - quiet[:, 2]
    started = np.flatnonzero(np.abs(supply) > 1e-5)
    if not len(started):
        raise ValueError("the supply of the two runs never differs, so there is no tone")
    tone_start = time[started[0]]
    phase = time / period
    first_ends = np.flatnonzero((np.abs(phase - np.round(phase)) < 1e-6) & (time > tone_start + period / 2))
    first_ends = first_ends[(first_ends - 4 >= 0) & (first_ends + 1 < len(time))]
    if len(first_ends) < 8:
        raise ValueError(f"only {len(first_ends)} samples after the tone starts")
    k_int, k_dir, k_int2, gain, turn_gain = fit_terms(first_ends, tone - quiet, supply, quiet[:, 0])
    figures = {
        "rejection_db": rejection_db(k_int, k_dir, k_int2),
        "k_int": k_int,
        "k_dir": k_dir,
        "k_int2": k_int2,
        "gain_per_v": gain,
        "turn_gain_per_v": turn_gain,
        "out1_max_mv": 1000 * float(np.max(np.abs(tone[first_ends, 0]))),
        "supply_step_mv": 1000 * float(np.max(np.abs(supply[first_ends]))),
        "samples": len(first_ends),
    }
    if null_path is not None:
        null_time, null = read_samples(null_path)
        if not np.array_equal(time, null_time) or null.shape != quiet.shape:
            raise ValueError("the null run needs the grid and columns of the quiet run")
        if np.max(np.abs(null[:, 2] - quiet[:, 2])) > 1e-5:
            raise ValueError("the null run's supply differs from the quiet run's")
        figures["floor_db"] = rejection_db(*fit_terms(first_ends, null - quiet, supply, quiet[:, 0])[:3])
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    null = os.path.join(folder, "psrr_null.txt") if os.environ.get("SIGNOFF_NULL", "0") != "0" else None
    figures = analyse(os.path.join(folder, "psrr_quiet.txt"), os.path.join(folder, "psrr_tone.txt"), null)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
