import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kapmod import psrr

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "characterise"

CLOCK_HZ = 8.192e6
PERIOD = 1 / CLOCK_HZ
OSR = 256

# trim bit 4 steps the code from 32 to 48 in the integrator deck
TRIM_STEP_CODES = 16

# clocks that the fits leave out after the integrator deck's held first phase,
# while opamp1's summing nodes settle
WARM_UP = 4

# largest state of the small-signal fits
SMALL_SIGNAL_LIMIT = 0.55

# staircase increments read for the swing, and the loss a clock against the
# small-signal fit that ends it (1 % of a 0.1 V step)
STAIR_SMALLEST = 0.04
STAIR_LARGEST = 0.15
SWING_LOSS = 1e-3

# outputs come back from vdd within this time of each op-amp's turn-on, so the
# slope that sets slew1 and slew2 is read after it
TURN_ON = 12e-9

PARAMETERS = (
    "vref", "gain1", "fb1", "leak1", "settle1", "slew1", "range1",
    "loss1_pos", "loss1_neg", "carry1_pos", "carry1_neg", "loss1_power",
    "inter2", "fb2", "leak2", "settle2", "slew2", "range2",
    "loss2_pos", "loss2_neg", "carry2_pos", "carry2_neg", "loss2_power",
    "offset1", "noise_gain1", "offset2", "offset2_gain", "offset_comparator", "trim_lsb",
    "k_int", "k_dir", "noise_rms",
)

INTEGRATOR_COLUMNS = (
    "clk", "o1p", "o1n", "o2p", "o2n", "vdd", "inp", "inn", "refp", "refn",
    "f1p", "f1n", "f2p", "f2n", "trim4", "opin1", "a1p", "opin2", "a2p", "icmp", "decision",
)
COMPARATOR_COLUMNS = ("q", "qb", "o2p", "o2n", "clk", "vdd", "icmp")


class CharacterisationError(Exception):
    pass


def read_columns(path, names):
    """named columns of a wrdata file, with its time vector"""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path.name} was not written")
    try:
        time_, values = psrr.read_samples(path)
    except ValueError as error:
        raise CharacterisationError(str(error)) from error
    if values.shape[1] != len(names):
        raise CharacterisationError(f"{path.name}: {values.shape[1]} vectors, expected {len(names)}")
    if len(time_) < 10 or np.any(np.diff(time_) < 0):
        raise CharacterisationError(f"{path.name}: too short or not in time order")
    return time_, {name: values[:, index] for index, name in enumerate(names)}


def sample(time_, column, at):
    return np.interp(at, time_, column)


# clock phases

def phase_ends(time_, clk, vdd, step=PERIOD / 4):
    """ends of phase 1 and of phase 2, read on a grid of quarter periods, the
    grid point just before clk falls or rises"""
    grid = np.arange(0, time_[-1], step)
    high = sample(time_, clk, grid) > sample(time_, vdd, grid) / 2
    ends1 = grid[:-1][high[:-1] & ~high[1:]]
    ends2 = grid[:-1][~high[:-1] & high[1:]]
    return ends1, ends2


def clocks(ends1, ends2):
    """(end of phase 1, end of phase 2) for each whole clock after the first phase 1"""
    pairs = []
    for end2 in ends2:
        before = ends1[ends1 < end2]
        if len(before):
            pairs.append((before[-1], end2))
    if len(pairs) < 2:
        raise CharacterisationError("fewer than two clocks in the run")
    return np.array(pairs)


def run_table(time_, data):
    """clock_table over every clock of a run"""
    return clock_table(time_, data, clocks(*phase_ends(time_, data["clk"], data["vdd"])))


def clock_table(time_, data, pairs):
    """per clock: inputs in phase 1, bits, probes and both integrator states"""
    vdd = data["vdd"]
    mid1 = pairs[:, 0] - PERIOD / 4
    mid2 = pairs[:, 1] - PERIOD / 4

    def at(name, when):
        return sample(time_, data[name], when)

    bits1 = at("f1p", mid1) - at("f1n", mid1)
    bits2 = at("f2p", mid2) - at("f2n", mid2)
    supply = at("vdd", pairs[:, 0])
    if np.any(np.abs(bits1) < supply / 2) or np.any(np.abs(bits2) < supply / 2):
        raise CharacterisationError("a clock has neither dac bit set")
    starts1 = np.concatenate(([pairs[0, 0] - PERIOD / 2], pairs[:-1, 1]))
    return {
        "end1": pairs[:, 0],
        "end2": pairs[:, 1],
        "x": at("inp", mid1) - at("inn", mid1),
        "vref": at("refp", mid1) - at("refn", mid1),
        "d1": np.sign(bits1),
        "d2": np.sign(bits2),
        "trim": (at("trim4", mid1) > sample(time_, vdd, mid1) / 2).astype(float),
        "probe1": at("opin1", mid2) - at("a1p", mid2),
        "probe2": at("opin2", mid1) - at("a2p", mid1),
        "y1": at("o1p", pairs[:, 1]) - at("o1n", pairs[:, 1]),
        "y2": at("o2p", pairs[:, 0]) - at("o2n", pairs[:, 0]),
        "long1": pairs[:, 0] - starts1 > 0.75 * PERIOD,
        "long2": pairs[:, 1] - pairs[:, 0] > 0.75 * PERIOD,
        # the scheduled comparator decision in phase 2, a 0 or 1 level
        "decision": np.where(at("decision", mid2) > 0.5, 1.0, -1.0),
    }


def schedule_misses(table):
    """(bit, clock) of the first dac bit that is not the schedule's: d2 of a
    clock is the decision of its own phase 2, and d1 that of the clock before,
    through the half-delay latch of fblogic"""
    decision = table["decision"]
    for name, bits, due, first in (("d1", table["d1"][1:], decision[:-1], 1), ("d2", table["d2"], decision, 0)):
        wrong = np.flatnonzero(bits != due)
        if len(wrong):
            return name, int(wrong[0]) + first
    return None


# linear fits of the per-clock increments

def least_squares(columns, target, names):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 4:
        raise CharacterisationError(f"{matrix.shape[0]} clocks for {matrix.shape[1]} terms of {', '.join(names)}")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise CharacterisationError(f"the clocks do not separate the terms {', '.join(names)}")
    terms, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ terms
    return dict(zip(names, terms)), float(np.sqrt(np.mean(residual ** 2)))


def usable(table, skip):
    """clocks whose increment is a plain one: not among the first and not next
    to a held phase"""
    count = len(table["y1"])
    keep = np.zeros(count, dtype=bool)
    keep[skip:] = True
    held = table["long1"] | table["long2"]
    keep[1:] &= ~held[1:] & ~held[:-1]
    keep[0] = False
    return keep


def steady(table, skip, trim_name, probe_name):
    """clocks that neither step the trim code nor switch a probe"""
    keep = usable(table, skip)
    if trim_name:
        keep[1:] &= table[trim_name][1:] == table[trim_name][:-1]
    keep[1:] &= np.abs(table[probe_name][1:] - table[probe_name][:-1]) < 1e-6
    return keep


def first_columns(table):
    """terms of y1[n] - y1[n-1] = gain1 x - fb1 vref d1 + (leak1 - 1) y1[n-1] + drift
    + trim_step T + probe_gain P1, one entry a clock"""
    y1 = table["y1"]
    previous = np.concatenate(([math.nan], y1[:-1]))
    columns = {
        "gain": table["x"], "feedback": table["vref"] * table["d1"], "state": previous,
        "drift": np.ones(len(y1)), "trim_step": table["trim"], "probe_gain": table["probe1"],
    }
    return columns, y1 - previous


def second_columns(table):
    """terms of y2[n] - y2[n-1] = inter2 y1[n-1] - fb2 vref d2[n-1] + (leak2 - 1) y2[n-1]
    + drift + probe_gain P2"""
    y1, y2 = table["y1"], table["y2"]

    def delayed(column):
        return np.concatenate(([math.nan], column[:-1]))

    columns = {
        "gain": delayed(y1), "feedback": delayed(table["vref"] * table["d2"]), "state": delayed(y2),
        "drift": np.ones(len(y2)), "probe_gain": table["probe2"],
    }
    return columns, y2 - delayed(y2)


def fit_increments(columns, target, keep, optional):
    rows = np.flatnonzero(keep)
    names = [name for name in columns if name not in optional or np.ptp(columns[name][rows]) > 0]
    terms, residual = least_squares([columns[name][rows] for name in names], target[rows], names)
    return {
        "gain": terms["gain"],
        "feedback": -terms["feedback"],
        "leak": 1 + terms["state"],
        "drift": terms["drift"],
        "trim_step": terms.get("trim_step", math.nan),
        "probe_gain": terms.get("probe_gain", math.nan),
        "residual": residual,
        "clocks": len(rows),
        "terms": terms,
    }


# loss against level: odd powers of the level at the end of the phase, over
# the swing, which read as the loss a clock at the swing on either side. A
# share of a clock's loss comes back in the next clock (the carry), as the
# op-amp's error at the summing node is given back when the next charge
# arrives. That share is a ratio of the integrator's capacitors, so it is one
# number for both sides, between 0 and 1.
LOSS_POWERS = tuple(range(3, 42, 2))
CARRY_SHARES = tuple(np.round(np.linspace(0, 1, 21), 2))
LOSS_TERMS = ("loss_positive", "loss_negative", "carry_positive", "carry_negative")


def loss_shape(level, power, scale):
    """(positive side, negative side) of the loss's shape, each 1 at the swing
    scale and held there beyond it, as the model holds it"""
    share = np.minimum(np.abs(level) / scale, 1.0) ** power
    return np.where(level > 0, share, 0.0), np.where(level < 0, share, 0.0)


def with_loss(columns, level, power, scale, carry):
    """the fit's columns with the loss at the level the clock ends at, less
    the carry share of the loss at the level it starts from. A loss takes from
    the increment on the positive side and adds to it on the negative side."""
    positive, negative = loss_shape(level, power, scale)
    before = np.concatenate(([0.0], level[:-1]))
    carried_positive, carried_negative = loss_shape(before, power, scale)
    return {**columns, "loss_positive": carry * carried_positive - positive,
            "loss_negative": negative - carry * carried_negative}


def loss_fit(columns, target, keep, optional, level, scale, powers=LOSS_POWERS, shares=CARRY_SHARES):
    """the fit with the loss power and carry share that leave the least
    residual, and the least residual of every power tried"""
    fits = {(power, share): fit_increments(with_loss(columns, level, power, scale, share), target, keep, optional)
            for power in powers for share in shares}
    power, share = min(fits, key=lambda key: fits[key]["residual"])
    best = fits[(power, share)]
    best["loss_positive"] = best["terms"]["loss_positive"]
    best["loss_negative"] = best["terms"]["loss_negative"]
    best["carry_positive"] = share * best["loss_positive"]
    best["carry_negative"] = share * best["loss_negative"]
    best["carry_share"] = share
    best["loss_power"] = power
    best["loss_scale"] = scale
    best["residual_by_power"] = {key: min(fits[(key, value)]["residual"] for value in shares) for key in powers}
    return best


def loss_at(fit, level, held=False):
    """the fitted loss of a clock that ends at a level, positive where it
    shrinks the level, from far inside or (held) from the same level"""
    if "loss_power" not in fit:
        return 0.0
    positive, negative = loss_shape(np.asarray(level, dtype=float), fit["loss_power"], fit["loss_scale"])
    loss = fit["loss_positive"] * positive + fit["loss_negative"] * negative
    if held:
        loss = loss - fit["carry_positive"] * positive - fit["carry_negative"] * negative
    return loss


def fit_first(table, skip=WARM_UP, limit=SMALL_SIGNAL_LIMIT, loss_scale=None):
    """small-signal terms within limit, or with the loss where loss_scale, the
    swing, is given"""
    y1 = table["y1"]
    keep = steady(table, skip, "trim", "probe1")
    keep[1:] &= (np.abs(y1[1:]) < limit) & (np.abs(y1[:-1]) < limit)
    columns, target = first_columns(table)
    optional = ("trim_step", "probe_gain")
    if loss_scale is None:
        return fit_increments(columns, target, keep, optional)
    return loss_fit(columns, target, keep, optional, y1, loss_scale)


def fit_second(table, skip=WARM_UP, limit=SMALL_SIGNAL_LIMIT, loss_scale=None, first_limit=None):
    """as fit_first, with the first integrator's level within first_limit
    (limit where it is not given)"""
    y1, y2 = table["y1"], table["y2"]
    keep = steady(table, skip, None, "probe2")
    keep[1:] &= (np.abs(y2[1:]) < limit) & (np.abs(y2[:-1]) < limit)
    keep[1:] &= np.abs(y1[:-1]) < (limit if first_limit is None else first_limit)
    columns, target = second_columns(table)
    if loss_scale is None:
        return fit_increments(columns, target, keep, ("probe_gain",))
    return loss_fit(columns, target, keep, ("probe_gain",), y2, loss_scale)


def predicted(columns, fit):
    return sum(value * columns[name] for name, value in fit["terms"].items())


# swing, where the per-clock loss against the small-signal fit passes SWING_LOSS

def side_bracket(levels, losses, limit=SWING_LOSS):
    """the two steps, in order of magnitude, between which the loss first
    rises above limit on two steps in a row (or on the last step), and the
    share of the way between them where it crosses. One step above the limit
    does not end the swing: in mismatch samples at cold the first step after
    a jump of 0.5 V read 1.4 % and 2.9 % low while the next steps read full
    gain. Nor does a later step that loses less: where opamp2's output common
    mode sat 0.2 V high the loss hovered about 1 mV over several steps, and a
    rule that asked for the loss to hold to the last step read the swing at
    the rail."""
    order = np.argsort(np.abs(levels))
    levels, losses = np.asarray(levels)[order], np.asarray(losses)[order]
    high = losses > limit
    ends = [index for index in range(len(high)) if high[index] and (index == len(high) - 1 or high[index + 1])]
    if not ends:
        raise CharacterisationError(f"the staircase to {levels[-1] if len(levels) else 0:.3f} V never loses "
                                    f"{limit * 1e3:.1f} mV a clock on two steps in a row or on its last step")
    first = ends[0]
    if first == 0:
        raise CharacterisationError(f"the staircase starts at {levels[0]:.3f} V, already losing {limit * 1e3:.1f} mV a clock")
    share = (limit - losses[first - 1]) / (losses[first] - losses[first - 1])
    return levels[first - 1], levels[first], share


def side_swing(levels, losses, limit=SWING_LOSS):
    """level at which the staircase's loss a clock passes limit, interpolated
    between its steps"""
    inner, outer, share = side_bracket(levels, losses, limit)
    return inner + share * (outer - inner)


# a clock held at the rail counts as a staircase step beyond the swing when
# its level is within this of the clock before (at fast opamp2's positive
# staircase jumps from 0.865 V to its rail at 1.277 V, which then sags by 1 mV)
RAIL_SAG = 2e-3


def swing(state, columns, target, fit, keep, brackets=None):
    """(positive, negative) swing of one integrator from its outward
    staircase steps, read against its small-signal fit; the two levels that
    bracket each side are appended to brackets where it is given"""
    expected = predicted(columns, fit)
    previous = np.concatenate(([math.nan], state[:-1]))
    with np.errstate(invalid="ignore"):
        step = keep & (np.abs(expected) >= STAIR_SMALLEST) & (np.abs(expected) <= STAIR_LARGEST)
        step &= (np.sign(expected) == np.sign(state)) & (np.abs(state) > np.abs(previous) - RAIL_SAG)
    sides = []
    for sign in (1, -1):
        rows = np.flatnonzero(step & (np.sign(state) == sign))
        if len(rows) < 3:
            raise CharacterisationError(f"{len(rows)} staircase steps on the {'positive' if sign > 0 else 'negative'} side")
        inner, outer, share = side_bracket(state[rows], sign * (expected[rows] - target[rows]))
        sides.append(inner + share * (outer - inner))
        if brackets is not None:
            brackets.append((inner, outer))
    return tuple(sides)


def swings(table, first, second, skip=WARM_UP, brackets=None):
    """swing of both integrators; brackets, where given, collects the steps
    that bracket each of the four sides"""
    columns, target = first_columns(table)
    swing1 = swing(table["y1"], columns, target, first, steady(table, skip, "trim", "probe1"), brackets)
    columns, target = second_columns(table)
    swing2 = swing(table["y2"], columns, target, second, steady(table, skip, None, "probe2"), brackets)
    return swing1, swing2


def offsets(first, second, trim_codes=TRIM_STEP_CODES):
    """offset1 in the model's convention, where the input sees
    noise_gain1 * offset1 - (k - 32) * trim_lsb, from the drift at code 32"""
    gain = first["gain"]
    if not gain > 0:
        raise CharacterisationError(f"the first integrator's input gain is {gain:.4g}, not positive")
    if not np.isfinite(first["trim_step"]) or not np.isfinite(first["probe_gain"]):
        raise CharacterisationError("the run did not step the trim code and the opamp1 probe")
    if not np.isfinite(second["probe_gain"]) or second["probe_gain"] == 0:
        raise CharacterisationError("the run did not step the opamp2 probe")
    at_code32 = first["drift"] / gain
    trim_lsb = -first["trim_step"] / (trim_codes * gain)
    noise_gain1 = abs(first["probe_gain"]) / gain
    noise_gain2 = abs(second["probe_gain"])
    return {
        "trim_lsb": trim_lsb,
        "noise_gain1": noise_gain1,
        "offset1": at_code32 / noise_gain1,
        "offset2": second["drift"] / noise_gain2,
        "input_offset_code32": at_code32,
        "noise_gain2": noise_gain2,
    }


# held phases: settling share and steepest slope

def held_step(time_, difference, start, normal_end, final, phase):
    """share of the step still missing at the normal end of the phase, and the
    steepest slope of the output after the op-amp's turn-on"""
    values = sample(time_, difference, [start, normal_end, final])
    step = values[2] - values[0]
    if abs(step) < 0.2:
        raise CharacterisationError(f"the held step is {step:.3f} V, too small to read settling from")
    fine = np.arange(normal_end - phase + TURN_ON, normal_end, 0.1e-9)
    trace = sample(time_, difference, fine)
    slope = np.max(np.abs(trace[5:] - trace[:-5])) / 0.5e-9
    return (values[2] - values[1]) / step, slope, step


def settling(time_, data, table):
    long2 = np.flatnonzero(table["long2"])
    long1 = np.flatnonzero(table["long1"])
    if len(long2) != 1 or len(long1) != 1 or long1[0] < 1 or long2[0] < 1:
        raise CharacterisationError("the run needs exactly one held phase 1 and one held phase 2")
    index = long2[0]
    y1 = data["o1p"] - data["o1n"]
    start2 = table["end1"][index]
    settle1, slope1, step1 = held_step(time_, y1, table["end2"][index - 1], start2 + PERIOD / 2, table["end2"][index], PERIOD / 2)
    index = long1[0]
    y2 = data["o2p"] - data["o2n"]
    start1 = table["end2"][index - 1]
    settle2, slope2, step2 = held_step(time_, y2, table["end1"][index - 1], start1 + PERIOD / 2, table["end1"][index], PERIOD / 2)
    return {
        "settle1": settle1, "slew1": slope1 * (PERIOD / 2 - TURN_ON), "step1": step1,
        "settle2": settle2, "slew2": slope2 * (PERIOD / 2 - TURN_ON), "step2": step2,
    }


# supply coupling, through the psrr split

def same_bits(quiet, step):
    """both runs of the supply pair took the same dac bits in every clock that
    both ran, since the pair's difference is read as the supply's alone"""
    count = min(len(quiet["d1"]), len(step["d1"]))
    for name in ("d1", "d2"):
        differ = np.flatnonzero(quiet[name][:count] != step[name][:count])
        if len(differ):
            raise CharacterisationError(f"the supply step run's bit {name} differs from the quiet run's at clock {differ[0]}")


def supply_terms(time_quiet, quiet, time_step, step, folder):
    """k_int and k_dir from the two runs, resampled to the psrr bench's half-period grid"""
    end = min(time_quiet[-1], time_step[-1])
    grid = np.arange(0, end, PERIOD / 2)
    paths = []
    for name, time_, data in (("quiet", time_quiet, quiet), ("step", time_step, step)):
        columns = [
            sample(time_, data["o1p"] - data["o1n"], grid),
            sample(time_, data["o2p"] - data["o2n"], grid),
            sample(time_, data["vdd"], grid),
        ]
        path = Path(folder) / f"supply_{name}.txt"
        np.savetxt(path, np.column_stack([value for column in columns for value in (grid, column)]))
        paths.append(path)
    try:
        figures = psrr.analyse(*paths)
    except ValueError as error:
        raise CharacterisationError(f"supply split: {error}") from error
    return figures


# comparator

def comparator_trip(time_, data, vdd):
    """input level between the last low and the first high decision of a ramp"""
    supply = np.full_like(time_, vdd)
    ends1, ends2 = phase_ends(time_, data["clk"], supply)
    pairs = clocks(ends1, ends2)
    levels = sample(time_, data["o2p"] - data["o2n"], pairs[:, 0] - PERIOD / 4)
    decisions = sample(time_, data["q"] - data["qb"], pairs[:, 1] - PERIOD / 4)
    if np.any(np.abs(decisions) < vdd / 2):
        raise CharacterisationError("a comparator decision is not a full logic level")
    if np.any(np.diff(levels) <= 0):
        raise CharacterisationError("the comparator levels do not rise from clock to clock")
    high = decisions > 0
    if not high.any() or high.all():
        raise CharacterisationError("the comparator ramp does not cross the trip point")
    first = int(np.argmax(high))
    if not high[first:].all():
        raise CharacterisationError("the comparator decisions change more than once along the ramp")
    return (levels[first - 1] + levels[first]) / 2, levels[first] - levels[first - 1]


# the integrator deck's tolerance at tighten 0, 1 and 2
TIGHTER_RELTOL = (1e-3, 5e-4, 1e-4)


# lowest supply at which a bench may clock, and how far the comparator's bias
# diode may still be from its level in the last clock when the clock starts
SUPPLY_LOW = 1.08
BIAS_SETTLED = 1e-3


def first_edge(time_, data, vdd, run):
    """time of the first rising clock edge and the supply then, which must be
    in range"""
    rising = np.flatnonzero((data["clk"][1:] > vdd / 2) & (data["clk"][:-1] <= vdd / 2))
    if len(rising) == 0:
        raise CharacterisationError(f"the {run} run has no clock edge")
    edge = time_[rising[0] + 1]
    supply = float(sample(time_, data["vdd"], edge))
    if supply < min(SUPPLY_LOW, vdd) - 1e-3:
        raise CharacterisationError(f"the {run} clock starts at {supply:.3f} V")
    return edge, supply


def clock_start(time_, data, vdd):
    """supply and bias drift at the first clock edge, which must come once vdd
    is in range and the bias has started"""
    edge, supply = first_edge(time_, data, vdd, "comparator")
    ends1, ends2 = phase_ends(time_, data["clk"], np.full_like(time_, vdd))
    last = clocks(ends1, ends2)[-1, 1] - PERIOD / 4
    drift = float(sample(time_, data["icmp"], edge - PERIOD / 4) - sample(time_, data["icmp"], last))
    if not abs(drift) <= BIAS_SETTLED:
        raise CharacterisationError(f"the comparator's bias is {drift * 1e3:.2f} mV from its level when the clock starts")
    return supply, drift


# a dead bias holds its diode about 0.18 V below the started level; once
# started it may overshoot (65 mV at cold when the integrators' clock starts)
BIAS_STARTED = 50e-3


def integrator_start(time_, data, vdd, table, skip=WARM_UP):
    """supply at the first clock edge, and the bias diode's distance from its
    level in the last clock at that edge and at the end of the last clock left
    out of the fits; the clocks must start in range with the bias out of its
    dead state"""
    edge, supply = first_edge(time_, data, vdd, "integrator")
    final = sample(time_, data["icmp"], table["end2"][-1])
    at_edge = float(sample(time_, data["icmp"], edge) - final)
    at_fit = float(sample(time_, data["icmp"], table["end2"][skip - 1]) - final)
    if not at_edge >= -BIAS_STARTED:
        raise CharacterisationError(f"the integrators' bias is {-at_edge * 1e3:.1f} mV below its level when the clock starts")
    return supply, at_edge, at_fit


# noise

NOISE_BAND = (1e5, 1e10)


def spectrum_variance(frequency, density, band=None):
    """integral of a noise density (V/sqrt(Hz)) squared over its frequencies,
    which must span band where one is given"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 10 or len(density) != len(frequency):
        raise CharacterisationError("noise spectrum too short")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise CharacterisationError("noise spectrum not finite or negative")
    if np.any(np.diff(frequency) <= 0):
        raise CharacterisationError("noise spectrum not in frequency order")
    if band is not None and not (frequency[0] <= band[0] * (1 + 1e-9) and frequency[-1] >= band[1] * (1 - 1e-9)):
        raise CharacterisationError(f"noise spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses "
                                    f"{band[0]:.3g} to {band[1]:.3g} Hz")
    power = density ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def noise_per_clock(sampled_variance, cint_variance, gain1):
    """input-referred rms of one clock's draw, and the in-band rms it gives at OSR 256"""
    if not gain1 > 0:
        raise CharacterisationError(f"the first integrator's input gain is {gain1:.4g}, not positive")
    if not (sampled_variance >= 0 and cint_variance >= 0):
        raise CharacterisationError("a noise variance is negative or not a number")
    total = sampled_variance + cint_variance / gain1 ** 2
    rms = math.sqrt(total)
    return rms, rms / math.sqrt(OSR)


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacterisationError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2:
        raise CharacterisationError(f"{path.name}: expected frequency and density")
    return data[:, 0], data[:, 1]


def operating_point(text, names):
    """the values that a deck printed as 'v(node) = value', each exactly once"""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            if name.strip() in values:
                raise CharacterisationError(f"{name.strip()} is printed twice")
            try:
                values[name.strip()] = float(value)
            except ValueError as error:
                raise CharacterisationError(f"{line.strip()}: not a number") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError(f"the noise deck did not print {', '.join(missing)}")
    return values


def check_noise_points(text, vdd):
    """the phase 2 and phase 1 operating points the noise deck found: opamp1's
    outputs at vdd/2 and the summing nodes at vss, as the switched circuit has them"""
    values = operating_point(text, ("v(o1p)", "v(o1n)", "v(a1p)", "v(a1n)", "v(sp)", "v(sn)"))
    common = (values["v(o1p)"] + values["v(o1n)"]) / 2
    if abs(common - vdd / 2) > 0.02:
        raise CharacterisationError(f"opamp1's output common mode is {common:.3f} V in the noise deck")
    for name in ("v(a1p)", "v(a1n)", "v(sp)", "v(sn)"):
        if abs(values[name]) > 5e-3:
            raise CharacterisationError(f"{name} is {values[name] * 1e3:.1f} mV in the noise deck")
    return values


# running the decks

def run_deck(name, folder, seconds):
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise CharacterisationError(f"deck {deck} is missing")
    log = Path(folder) / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    seconds[name] = time.monotonic() - start
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice stopped with code {result.returncode} on {name}.sp, see {log.name}")
    check_log(name, text)
    return text


def check_log(name, text):
    """an error, an abort, or a stop that the deck did not repeat fails the deck.
    ngspice ends a stopped run with 'tran simulation(s) aborted', and a run
    that stops after a resume with 'simulation aborted'."""
    stop = None
    for line in text.splitlines():
        lowered = line.lower()
        ended = "simulation(s) aborted" in lowered or lowered.strip() == "simulation aborted"
        if ended and stop is not None:
            continue  # ngspice's second line on the same stop
        if line.startswith("Error") or "aborted" in lowered:
            raise CharacterisationError(f"{name}.sp: {line.strip()}")
        if "timestep too small" in lowered:
            if stop is not None:
                raise CharacterisationError(f"{name}.sp: {stop}")
            stop = line.strip()
        elif line.startswith("repeat:") and stop is not None:
            # a deck may repeat a run that stopped short at a tighter tolerance
            stop = None
    if stop is not None:
        raise CharacterisationError(f"{name}.sp: {stop}")


def repeats(text):
    """the runs that a deck repeated after a stop, as it printed them"""
    return [line[len("repeat:"):].strip() for line in text.splitlines() if line.startswith("repeat:")]


def check_end(time_, text, name):
    """the run in time_ reached the end time that the deck printed under name"""
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not match:
        raise CharacterisationError(f"the deck printed no {name}")
    end = float(match[1])
    if time_[-1] < end - 1e-9:
        raise CharacterisationError(f"the run ends at {time_[-1] * 1e6:.3f} us, before {name} {end * 1e6:.3f} us")


def loss_note(name, fit):
    """the fitted loss at 0.5 V, 0.7 V and the swing on either side, arriving
    and held, and how the residual ran over the powers tried"""
    levels = [sign * level for sign in (1, -1) for level in (0.5, 0.7, fit["loss_scale"])]
    at = ", ".join(f"{level:+.3f} V {loss_at(fit, level) * 1e3:.3f} mV ({loss_at(fit, level, held=True) * 1e3:.3f} held)"
                   for level in levels)
    powers = fit["residual_by_power"]
    shown = sorted({min(powers), fit["loss_power"], max(powers)} | {fit["loss_power"] - 4, fit["loss_power"] + 4})
    trend = ", ".join(f"{power} {powers[power] * 1e6:.1f}" for power in shown if power in powers)
    return (f"{name} integrator loss: power {fit['loss_power']}, carry share {fit['carry_share']:.2f}, a clock at {at}; "
            f"residual (uV) by power {trend}")


def characterise(folder, header, netlist, temperature, vdd):
    folder = Path(folder)
    seconds = {}
    notes = []

    # a bistable node of fblogic may land on its other state in a step at the
    # deck's loose tolerance (ff, 85 C, 1.08 V: d1 of clocks 10, 17 and 66 at
    # reltol 1e-3, where the same run at 5e-4 held every bit), so a run whose
    # bits leave the schedule is repeated from a tighter tolerance
    for tighten, reltol in enumerate(TIGHTER_RELTOL):
        (folder / "corner.sp").write_text(f'.include "{header}"\n.include "{netlist}"\n.param tighten={tighten}\n')
        pair = folder / "integrators_pair.txt"
        pair.unlink(missing_ok=True)
        integrator_log = run_deck("integrators", folder, seconds)
        time_quiet, quiet = read_columns(folder / "integrators_quiet.txt", INTEGRATOR_COLUMNS)
        time_step, step = read_columns(folder / "integrators_step.txt", INTEGRATOR_COLUMNS)
        check_end(time_quiet, integrator_log, "quiet_end")
        check_end(time_step, integrator_log, "step_end")
        notes += [f"repeated: {line}" for line in repeats(integrator_log)]
        table = run_table(time_quiet, quiet)
        # the supply step's quiet partner at the step run's own tolerance, where the deck ran one
        time_pair, quiet_pair, pair_table = time_quiet, quiet, table
        if pair.is_file():
            time_pair, quiet_pair = read_columns(pair, INTEGRATOR_COLUMNS)
            check_end(time_pair, integrator_log, "step_end")
            pair_table = run_table(time_pair, quiet_pair)
        step_table = run_table(time_step, step)
        misses = [(run, schedule_misses(runs)) for run, runs in
                  (("quiet", table), ("supply step", step_table), ("quiet partner", pair_table))]
        misses = [(run, miss) for run, miss in misses if miss is not None]
        if not misses:
            break
        run, (bit, clock) = misses[0]
        where = f"the {run} run's bit {bit} is not the schedule's at clock {clock}"
        if tighten + 1 == len(TIGHTER_RELTOL):
            raise CharacterisationError(f"{where}, at reltol {reltol:g} as well")
        notes.append(f"repeated: {where}, and the deck ran again from reltol {TIGHTER_RELTOL[tighten + 1]:g}")
    start_supply, bias_at_edge, bias_at_fit = integrator_start(time_quiet, quiet, vdd, table)
    small1 = fit_first(table)
    small2 = fit_second(table)
    brackets = []
    swing1, swing2 = swings(table, small1, small2, brackets=brackets)
    range1 = min(abs(value) for value in swing1)
    range2 = min(abs(value) for value in swing2)
    first = fit_first(table, limit=range1, loss_scale=range1)
    second = fit_second(table, limit=range2, loss_scale=range2, first_limit=range1)
    offset = offsets(small1, small2)
    settle = settling(time_quiet, quiet, table)
    same_bits(pair_table, step_table)
    supply = supply_terms(time_pair, quiet_pair, time_step, step, folder)

    noise_log = run_deck("noise", folder, seconds)
    if "Using SPARSE" not in noise_log or "KLU" in noise_log:
        raise CharacterisationError("the noise deck did not run on the sparse solver")
    check_noise_points(noise_log, vdd)
    phase2 = spectrum_variance(*read_spectrum(folder / "noise_phase2.txt"), band=NOISE_BAND)
    phase1 = spectrum_variance(*read_spectrum(folder / "noise_phase1.txt"), band=NOISE_BAND)
    noise_rms, in_band = noise_per_clock(phase1, phase2, first["gain"])

    comparator_log = run_deck("comparator", folder, seconds)
    notes += [f"repeated: {line}" for line in repeats(comparator_log)]
    time_fine, fine = read_columns(folder / "comparator_fine.txt", COMPARATOR_COLUMNS)
    clock_supply, bias_drift = clock_start(time_fine, fine, vdd)
    trip, resolution = comparator_trip(time_fine, fine, vdd)

    parameters = {
        "vref": float(np.mean(table["vref"])),
        "gain1": first["gain"],
        "fb1": first["feedback"],
        "leak1": first["leak"],
        "settle1": settle["settle1"],
        "slew1": settle["slew1"],
        "range1": range1,
        "loss1_pos": first["loss_positive"],
        "loss1_neg": first["loss_negative"],
        "carry1_pos": first["carry_positive"],
        "carry1_neg": first["carry_negative"],
        "loss1_power": first["loss_power"],
        "inter2": second["gain"],
        "fb2": second["feedback"],
        "leak2": second["leak"],
        "settle2": settle["settle2"],
        "slew2": settle["slew2"],
        "range2": range2,
        "loss2_pos": second["loss_positive"],
        "loss2_neg": second["loss_negative"],
        "carry2_pos": second["carry_positive"],
        "carry2_neg": second["carry_negative"],
        "loss2_power": second["loss_power"],
        "offset1": offset["offset1"],
        "noise_gain1": offset["noise_gain1"],
        "offset2": offset["offset2"],
        "offset2_gain": offset["noise_gain2"],
        "offset_comparator": -trip,
        "trim_lsb": offset["trim_lsb"],
        "k_int": supply["k_int"],
        "k_dir": supply["k_dir"],
        "noise_rms": noise_rms,
    }
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise CharacterisationError(f"{name} is not finite")

    kelvin = temperature + 273.15
    notes += [
        f"first integrator fit: {first['clocks']} clocks within {range1:.3f} V, "
        f"residual {first['residual'] * 1e6:.2f} uV",
        f"second integrator fit: {second['clocks']} clocks within {range2:.3f} V (first within {range1:.3f} V), "
        f"residual {second['residual'] * 1e6:.2f} uV",
        *[loss_note(name, fit) for name, fit in (("first", first), ("second", second))],
        f"small-signal fits within {SMALL_SIGNAL_LIMIT} V: gain1 {small1['gain']:.5f}, fb1 {small1['feedback']:.5f}, "
        f"leak1 {small1['leak']:.5f}, inter2 {small2['gain']:.5f}, fb2 {small2['feedback']:.5f}, leak2 {small2['leak']:.5f}",
        f"swing where a staircase step loses {SWING_LOSS * 1e3:.1f} mV against the small-signal fit: first integrator "
        f"{swing1[0]:+.3f} V and {swing1[1]:+.3f} V, second {swing2[0]:+.3f} V and {swing2[1]:+.3f} V",
        *[f"a swing read between a step at {inner:+.3f} V and the rail at {outer:+.3f} V, where the staircase "
          f"jumped, so a lower bound" for inner, outer in brackets if abs(outer - inner) > 2 * STAIR_LARGEST],
        f"integrator clocks start at {start_supply:.3f} V with the bias diode {bias_at_edge * 1e3:.1f} mV from its "
        f"level in the last clock, {bias_at_fit * 1e3:.1f} mV at the end of the last clock left out of the fits",
        f"input-referred offset at code 32: {offset['input_offset_code32'] * 1e3:.4f} mV",
        f"opamp2 offset reaches the second integrator's increment multiplied by {offset['noise_gain2']:.4f}",
        f"held steps: {settle['step1']:.3f} V (opamp1), {settle['step2']:.3f} V (opamp2); slew is the steepest slope after turn-on times the rest of the phase",
        f"comparator trip {trip * 1e3:.3f} mV, read to {resolution * 1e3:.3f} mV; its clock starts at "
        f"{clock_supply:.3f} V with the bias diode {bias_drift * 1e3:.2f} mV from its level in the last clock",
        f"supply split: rejection {supply['rejection_db']:.1f} dB over {supply['samples']} clocks",
        f"noise estimate at {kelvin:.2f} K: phase 1 sampling {math.sqrt(phase1) * 1e6:.1f} uV, "
        f"phase 2 {math.sqrt(phase2) / first['gain'] * 1e6:.1f} uV a clock, in band {in_band * 1e6:.2f} uV rms",
        "run time: " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()),
    ]
    return parameters, notes


def run(folder, header=None):
    """the parameters of this corner and sample, written to model.params in folder, and their lines;
    header, where given, stands for $SIGNOFF_HEADER"""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD") + (() if header else ("SIGNOFF_HEADER",))
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set")
    header = Path(header or os.environ["SIGNOFF_HEADER"])
    for path in (header, Path(os.environ["SIGNOFF_NETLIST"])):
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters, notes = characterise(folder, header, os.environ["SIGNOFF_NETLIST"],
                                     float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    lines = [f"{name} = {parameters[name]:.6g}" for name in PARAMETERS]
    (folder / "model.params").write_text("\n".join(lines) + "\n")
    (folder / "characterise.log").write_text("noise_rms is an estimate from .noise\n" + "\n".join(notes) + "\n")
    return folder / "model.params", lines


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("characterise: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    try:
        _, lines = run(os.environ["SIGNOFF_DIR"])
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
