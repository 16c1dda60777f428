"""Post script of the modulator bench: the transistor run against the real-number model.

The characterisation decks give the model its parameters at the run's corner
and sample. Both integrators' per-clock increments from the transistor run
are then compared with the model's equations on the recorded bits, and only
where they agree is the model run at the same input and model_error printed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kapmod import characterise, sndr

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "kapmod.sv", ROOT / "model" / "sndr_tb.sv"]
FULL_SCALE_V = 0.5

# Outputs are read this long before the end of each integrating phase, ahead
# of the edge that turns the op-amp off.
READ_BEFORE_EDGE = 1e-9

# Beyond the block errors, the check allows this much per clock for charge
# injection and the time-step noise of the run.
FLOOR_V = 2e-3


class ModulatorError(Exception):
    pass


def run_header(folder):
    """the models, options, temperature and parameters that signoff put at the
    top of this run's deck, as a header file for the characterisation decks.
    signoff gives a deck's post a $SIGNOFF_HEADER that it writes only for
    command benches, so the post reads the run's own deck up to its cells."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise ModulatorError("run.sp was not written")
    lines = deck.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends:
        raise ModulatorError("run.sp includes no cells.spice, so its header cannot be told from the bench")
    header = lines[:ends[0]]
    if not any(line.startswith(".lib") for line in header) or not any(line.startswith(".temp") for line in header):
        raise ModulatorError("run.sp has no models or temperature before its cells")
    path = Path(folder) / "run_header.spice"
    path.write_text("\n".join(header) + "\n")
    return path


def read_log(path):
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", Path(path).read_text()):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            params[match[1]] = float(match[2])
    return params


def read_states(path):
    path = Path(path)
    if not path.is_file():
        raise ModulatorError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ModulatorError(f"{path.name}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 100:
        raise ModulatorError(f"{path.name}: expected time and three vectors")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def clock_records(time, y1, y2, bitstream, clock_start, period, clocks, vdd):
    """per clock k: y2 at the end of phase 1, the decision then latched, y1 at the end of phase 2"""
    starts = clock_start + np.arange(clocks) * period
    if starts[-1] + period > time[-1]:
        raise ModulatorError("the run ends before the last clock")
    y2_end = np.interp(starts + period / 2 - READ_BEFORE_EDGE, time, y2)
    y1_end = np.interp(starts + period - READ_BEFORE_EDGE, time, y1)
    # a decision is on the bitstream from the next phase 2, read in the phase 1 after it
    decision = np.interp(starts + period + period / 4, time, bitstream) > vdd / 2
    return y1_end, y2_end, decision


def level(decision):
    return np.where(decision, 1.0, -1.0)


def increment_errors(y1_end, y2_end, decision, params, x_volts, trim=32):
    """measured minus predicted increments of both integrators, and what the block errors allow.
    The fitted gains hold the settling already, which enters the allowance only."""
    vref = params["vref"]
    x = x_volts + params["noise_gain1"] * params["offset1"] - (trim - 32) * params["trim_lsb"]
    held = level(decision[:-1])

    # second integrator in phase 1 of clock k: y1 of clock k-1, Cfb2 on d[k-1]
    ideal2 = (params["inter2"] * y1_end[:-1] - params["fb2"] * vref * held
              + params["offset2_gain"] * params["offset2"])
    predicted2 = (params["leak2"] - 1) * y2_end[:-1] + ideal2 + loss_change(y2_end, params, "2")
    measured2 = np.diff(y2_end)
    allowed2 = 3 * (abs(params["settle2"] * ideal2) + abs((1 - params["leak2"]) * y2_end[:-1])) + FLOOR_V

    # first integrator in phase 2 of clock k: Cfb1 on d[k-1], the decision before the latest
    ideal1 = params["gain1"] * x - params["fb1"] * vref * held
    predicted1 = (params["leak1"] - 1) * y1_end[:-1] + ideal1 + loss_change(y1_end, params, "1")
    measured1 = np.diff(y1_end)
    allowed1 = 3 * (abs(params["settle1"] * ideal1) + abs((1 - params["leak1"]) * y1_end[:-1])) + FLOOR_V

    return measured1 - predicted1, allowed1, measured2 - predicted2, allowed2


def signed_loss(level, positive, negative, power, scale):
    """the model's loss at a level, held at its value at the range beyond it"""
    share = np.minimum(np.abs(level) / scale, 1.0) ** power
    return np.where(level > 0, positive * share, -negative * share)


def loss_change(states, params, index):
    """carry of the level each clock starts from less the loss at the level it ends at"""
    power, scale = params[f"loss{index}_power"], params[f"range{index}"]
    carry = signed_loss(states[:-1], params[f"carry{index}_pos"], params[f"carry{index}_neg"], power, scale)
    loss = signed_loss(states[1:], params[f"loss{index}_pos"], params[f"loss{index}_neg"], power, scale)
    return carry - loss


def model_fraction(params_path, x_volts, settle, count, folder):
    """fraction of ones of the model at a DC input, with its noise off as the transistors have none"""
    folder = Path(folder)
    params = Path(params_path).read_text()
    quiet = re.sub(r"(?m)^(\s*noise_rms\s*=).*$", r"\1 0", params)
    (folder / "model_quiet.params").write_text(quiet)
    binary = folder / "model_dc.vvp"
    for command in (["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                    ["vvp", "-n", str(binary), f"+params={folder / 'model_quiet.params'}", f"+clocks={count}",
                     f"+settle={settle}", f"+dc={x_volts:.9g}", f"+bits={folder / 'model_dc.bits'}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModulatorError(f"{' '.join(command[:2])} failed:\n{result.stdout}{result.stderr}")
    levels = sndr.read_bits(folder / "model_dc.bits")
    if levels.size != count:
        raise ModulatorError(f"model wrote {levels.size} bits, expected {count}")
    return float(np.mean(levels > 0))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = read_log(folder / "run.log")
    for name in ("ones_fraction", "tclk0", "tck", "nsettle", "ncount", "xin", "vdd_avg"):
        if name not in log:
            raise ModulatorError(f"run.log has no {name}")
    x_volts = log["xin"] * FULL_SCALE_V
    settle, count = int(round(log["nsettle"])), int(round(log["ncount"]))

    # the characterisation decks in a folder of their own, at this run's corner and sample
    params_path, _ = characterise.run(folder / "characterise", header=run_header(folder))
    params = read_params(params_path)

    time, y1, y2, bitstream = read_states(folder / "modulator_states.txt")
    y1_end, y2_end, decision = clock_records(time, y1, y2, bitstream, log["tclk0"], log["tck"],
                                             settle + count, log["vdd_avg"])
    # the first clocks start the loop from its power-up state
    first = 4
    error1, allowed1, error2, allowed2 = (part[first:] for part in
                                          increment_errors(y1_end, y2_end, decision, params, x_volts))
    ratio1, ratio2 = np.max(abs(error1) / allowed1), np.max(abs(error2) / allowed2)
    print(f"increment_error1_mv = {1000 * np.max(abs(error1)):.4g}")
    print(f"increment_error2_mv = {1000 * np.max(abs(error2)):.4g}")
    print(f"increment_ratio1 = {ratio1:.4g}")
    print(f"increment_ratio2 = {ratio2:.4g}")
    if ratio1 > 1 or ratio2 > 1:
        worst = 1 + first + int(np.argmax(abs(error2) / allowed2 if ratio2 > ratio1 else abs(error1) / allowed1))
        print(f"model_error not printed: the transistor integrators leave the model's equations at clock {worst}")
        return

    fraction = model_fraction(params_path, x_volts, settle, count, folder)
    print(f"model_ones_fraction = {fraction:.6g}")
    print(f"model_error = {abs(fraction - log['ones_fraction']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModulatorError, characterise.CharacterisationError, OSError, ValueError, KeyError) as error:
        print(f"modulator post: {error}", file=sys.stderr)
        sys.exit(1)
