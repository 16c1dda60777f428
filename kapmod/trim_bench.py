import argparse
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time

import numpy as np

from kapmod import characterise
from kapmod.modulator import read_params
from kapmod.sndr_bench import BenchError, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
SEARCH_SOURCES = [ROOT / "benches" / "calibration_tb.sv", ROOT / "rtl" / "calibration.sv", ROOT / "model" / "kapmod.sv"]
NOMINAL = ROOT / "model" / "nominal_params.txt"

PERIOD = characterise.PERIOD
COLUMNS = ("clk", "o1p", "o1n", "vdd", "refp", "refn", "f1p", "f1n", "cal_short",
           "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "o2p", "o2n")

# first counted clock, as in the deck
WARM_UP = 21

# largest change a clock of opamp1's output common mode over the last whole
# cycle of bits before the drifts are read; within a cycle it moves with the bits
CM_SETTLED = 2e-3
CYCLE = 4

SEARCH_LOG = "trim_search.log"
SEARCH_RESULT = "trim_search.result"


def clock_table(time_, data):
    """per clock: the mode, code, bit and reference of phase 1, and opamp1's
    differential and common-mode output at the end of phase 2"""
    pairs = characterise.clocks(*characterise.phase_ends(time_, data["clk"], data["vdd"]))
    mid1 = pairs[:, 0] - PERIOD / 4

    def at(name, when):
        return characterise.sample(time_, data[name], when)

    half = at("vdd", mid1) / 2
    bits = at("f1p", mid1) - at("f1n", mid1)
    if np.any(np.abs(bits) < half):
        raise BenchError("a clock has neither dac bit set")
    code = sum((at(f"trim{bit}", mid1) > half).astype(int) << bit for bit in range(6))
    end2 = pairs[:, 1]
    return {
        "end2": end2,
        "calibration": at("cal_short", mid1) > half,
        "code": code,
        "d1": np.sign(bits),
        "vref": at("refp", mid1) - at("refn", mid1),
        "y1": at("o1p", end2) - at("o1n", end2),
        "cm1": (at("o1p", end2) + at("o1n", end2)) / 2,
    }


def segments(table, first=WARM_UP):
    """(calibration, code) of each counted clock, in order of appearance"""
    labels = []
    for clock in range(first, len(table["y1"])):
        label = (bool(table["calibration"][clock]), int(table["code"][clock]))
        if label not in labels:
            labels.append(label)
    return labels


def fit_drifts(table, first=WARM_UP):
    """y1[n] - y1[n-1] = -fb1 vref d1 + (leak1 - 1) y1[n-1] + even y1[n-1]^2 + drift of the segment

    Over the bits 1, 0, 0, 1 the state runs through three levels, so the leak
    and a term even in the level are fitted from the same clocks as the drifts,
    and each drift is the offset at zero level. The even term reaches 0.3 mV a
    clock at 0.25 V in mismatch samples at cold; left in, half of it would
    stand in every drift."""
    y1 = table["y1"]
    count = len(y1)
    if count < first + 8:
        raise BenchError(f"{count} clocks in the run, too few past the first counted clock {first}")
    rows = np.arange(first, count)
    labels = segments(table, first)
    columns = [table["vref"][rows] * table["d1"][rows], y1[rows - 1], y1[rows - 1] ** 2]
    for label in labels:
        columns.append(np.array([(bool(table["calibration"][n]), int(table["code"][n])) == label for n in rows],
                                dtype=float))
    names = ["feedback", "state", "even"] + [f"drift_{index}" for index in range(len(labels))]
    try:
        terms, residual = characterise.least_squares(columns, y1[rows] - y1[rows - 1], names)
    except characterise.CharacterisationError as error:
        raise BenchError(str(error)) from error
    gain = -terms["feedback"]
    if not gain > 0:
        raise BenchError(f"the feedback gain is {gain:.4g}, not positive")
    return {
        "gain": gain,
        "leak": 1 + terms["state"],
        "even": terms["even"],
        "drifts": {label: terms[f"drift_{index}"] for index, label in enumerate(labels)},
        "residual": residual,
        "clocks": len(rows),
    }


def input_offset(fit, label):
    """input-referred offset of a segment; Cs1 and Cfb1 match to about 0.02 %,
    so the feedback gain stands for the input gain"""
    if label not in fit["drifts"]:
        mode = "calibration" if label[0] else "operation"
        raise BenchError(f"the run has no clocks in {mode} at code {label[1]}")
    return fit["drifts"][label] / fit["gain"]


def calibration_figures(fit, code_step):
    offset = input_offset(fit, (True, 32))
    stepped = input_offset(fit, (True, 32 + code_step))
    trim_lsb = (offset - stepped) / code_step
    if not trim_lsb > 0:
        raise BenchError(f"the trim step reads {trim_lsb * 1e3:.4f} mV, not positive")
    return offset, trim_lsb


def search(folder):
    """the calibration logic around the model, which takes the offset and the
    trim step measured in calibration and keeps its other parameters nominal"""
    folder = pathlib.Path(folder)
    code_step = int(deck_parameter("code_step"))
    time_, data = characterise.read_columns(folder / "trim_search.txt", COLUMNS)
    table = clock_table(time_, data)
    calibrating = np.flatnonzero(table["calibration"])
    if not len(calibrating):
        raise BenchError("the run has no clock in calibration")
    last = int(calibrating[-1]) + 1
    fit = fit_drifts({name: values[:last] for name, values in table.items()})
    offset, trim_lsb = calibration_figures(fit, code_step)

    params = read_params(NOMINAL)
    params["offset1"] = offset / params["noise_gain1"]
    params["trim_lsb"] = trim_lsb
    path = folder / "search.params"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in params.items()))
    output = run(["vvp", "-n", "search.vvp", f"+params={path}", "+case=trim", "+seed=1"], folder)
    match = re.search(r"^result trim .*\bcode (\d+)\b.*\boffset_after_mv (\S+)\b.*\bsaturated (\d)\b",
                      output, re.MULTILINE)
    if not match:
        raise BenchError(f"the search printed no code:\n{output}")
    code, model_after, saturated = int(match[1]), float(match[2]), int(match[3])
    (folder / SEARCH_RESULT).write_text(
        f"search_offset_mv = {offset * 1e3:.5f}\nsearch_trim_lsb_mv = {trim_lsb * 1e3:.5f}\n"
        f"code = {code}\nsaturated = {saturated}\nmodel_after_mv = {model_after:.5f}\n")
    return code


def search_main(folder):
    """prints the code alone, since the deck reads it by command substitution;
    a failure is written to the search log, and the bench fails on it"""
    folder = pathlib.Path(folder)
    try:
        code = search(folder)
    except (BenchError, characterise.CharacterisationError, OSError, ValueError, KeyError) as error:
        (folder / SEARCH_LOG).write_text(f"search failed: {error}\n")
        print(32)
        return 1
    (folder / SEARCH_LOG).write_text("search done\n")
    print(code)
    return 0


def deck_parameter(name):
    match = re.search(rf"(?m)^\.param {name}=(\S+)$", DECK.read_text())
    if not match:
        raise BenchError(f"{DECK.name} sets no {name}")
    return match[1]


def bench(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name) or not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} is not set or names no file")
    if int(deck_parameter("warm")) != WARM_UP:
        raise BenchError(f"the deck's first counted clock is not {WARM_UP}")
    (folder / "corner.sp").write_text(f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
                                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n')
    run(["iverilog", "-g2012", "-o", "search.vvp", *SEARCH_SOURCES], folder)
    for name in (SEARCH_LOG, SEARCH_RESULT, "trim_search.txt", "trim_run.txt"):
        (folder / name).unlink(missing_ok=True)
    python = shlex.quote(sys.executable)
    (folder / "trim_search.sh").write_text(
        f"cd {shlex.quote(str(folder))} && PYTHONPATH={shlex.quote(str(ROOT))} "
        f"exec {python} -m kapmod.trim_bench --search .\n")

    log = folder / "trim.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode}, see {log.name}")
    return analyse(folder)


def analyse(folder):
    text = (folder / "trim.log").read_text(errors="replace")
    characterise.check_log("trim", text)
    if not (folder / SEARCH_LOG).is_file():
        raise BenchError("the deck ran no search")
    status = (folder / SEARCH_LOG).read_text().strip()
    if status != "search done":
        raise BenchError(status)
    searched = read_params(folder / SEARCH_RESULT)
    code = int(searched["code"])
    printed = re.search(r"(?m)^searched_code = (\S+)$", text)
    if not printed or int(float(printed[1])) != code:
        raise BenchError(f"the deck read the code {printed[1] if printed else 'nothing'}, the search gave {code}")

    time_, data = characterise.read_columns(folder / "trim_run.txt", COLUMNS)
    characterise.check_end(time_, text, "trim_end")
    code_step = int(deck_parameter("code_step"))
    table = clock_table(time_, data)
    if np.any(table["code"][-CYCLE:] != code) or np.any(table["calibration"][-CYCLE:]):
        raise BenchError(f"the last clocks of the run are not at the searched code {code}")
    fit = fit_drifts(table)
    offset_cal, trim_lsb = calibration_figures(fit, code_step)
    before = input_offset(fit, (False, 32))
    after = input_offset(fit, (False, code))
    cm_step = abs(table["cm1"][WARM_UP - 1] - table["cm1"][WARM_UP - 1 - CYCLE]) / CYCLE
    if cm_step > CM_SETTLED:
        raise BenchError(f"opamp1's output common mode still moves {cm_step * 1e3:.2f} mV a clock over clocks "
                         f"{WARM_UP - 1 - CYCLE} to {WARM_UP - 1}, before the drifts are read")
    return {
        "offset_before_mv": abs(before) * 1e3,
        "offset_after_mv": abs(after) * 1e3,
        "offset_cal_mv": offset_cal * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "offset_after_signed_mv": after * 1e3,
        "cal_to_operation_mv": (before - offset_cal) * 1e3,
        "search_offset_mv": searched["search_offset_mv"],
        "trim_code": code,
        "saturated": int(searched["saturated"]),
        "trim_lsb_mv": trim_lsb * 1e3,
        "search_trim_lsb_mv": searched["search_trim_lsb_mv"],
        "model_after_mv": searched["model_after_mv"],
        "feedback_gain": fit["gain"],
        "leak1": fit["leak"],
        "even_at_250mv_uv": fit["even"] * 0.25 ** 2 * 1e6,
        "fit_residual_uv": fit["residual"] * 1e6,
        "fit_clocks": fit["clocks"],
        "cm_step_mv": cm_step * 1e3,
        "y1_peak_v": float(np.max(np.abs(table["y1"][WARM_UP - 1:]))),
        "repeats": len(characterise.repeats(text)),
    }


def main():
    parser = argparse.ArgumentParser(description="offset before and after calibration, in transistors")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--search", metavar="FOLDER", help="run the search on the deck's data in FOLDER")
    arguments = parser.parse_args()
    if arguments.search:
        return search_main(arguments.search)
    if not arguments.out:
        raise BenchError("no run folder: give --out or set SIGNOFF_DIR")
    folder = pathlib.Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    figures = bench(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    children = os.times()
    print(f"cpu_seconds = {children.children_user + children.children_system:.1f}")
    print(f"wall_seconds = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.CharacterisationError, OSError, ValueError, KeyError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
