"""Calibration logic around the real-number model in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "calibration.sv", ROOT / "model" / "kapmod.sv"]
PARAMS = ROOT / "model" / "nominal_params.txt"
COLD_SAMPLE2 = ROOT / "tests" / "cases" / "calibration_cold_sample2_dc_terms.txt"
NOMINAL_LSB = 0.35e-3
NOISE_RMS = 152e-6


def cases(base):
    """(name, parameters, seed) for every case."""
    result = []

    def offset_case(name, scale, offset, noise, seed):
        params = dict(base)
        lsb = scale * NOMINAL_LSB
        params["trim_lsb"] = f"{lsb:.9e}"
        params["offset1"] = f"{offset * lsb / float(base['noise_gain1']):.9e}"
        params["noise_rms"] = f"{noise:g}"
        result.append((name, params, seed))

    for scale in (0.85, 1.0, 1.15):
        for whole in (0, 15, 31):
            for fraction in (0.05, 0.45, 0.55, 0.95):
                for sign in (1, -1):
                    offset = sign * (whole + fraction)
                    offset_case(f"lsb{scale}_{offset:+.2f}", scale, offset, 0.0, 0)

    # beyond the trim range
    for scale, offset in ((1.0, 33), (1.0, -33), (0.85, 40), (0.85, -40), (1.15, 36), (1.15, -36),
                          (1.0, 85), (1.0, -85)):
        offset_case(f"lsb{scale}_{offset:+.2f}_beyond", scale, float(offset), 0.0, 0)

    # thermal noise with fixed seeds
    for seed, offset in enumerate((0.05, -0.95, 15.45, -31.55, 31.95), start=1):
        offset_case(f"lsb1.0_{offset:+.2f}_noise", 1.0, offset, NOISE_RMS, seed)

    # leaks, opamp2 and comparator offsets of mismatch sample 2 at cold, without noise
    result.append(("cold_sample2_dc_terms", read_params(COLD_SAMPLE2), 0))
    return result


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            params[match.group(1)] = match.group(2)
    return params


def write_params(path, params):
    path.write_text("".join(f"{name} = {value}\n" for name, value in params.items()))


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        sys.exit(f"failed: {' '.join(map(str, command))}")
    return done.stdout


def result_line(output, pattern, label):
    match = re.search(pattern, output, re.M)
    if not match:
        sys.stdout.write(output)
        sys.exit(f"no result line from {label}")
    return match


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"missing tool: {tool}")
    for source in SOURCES + [PARAMS, COLD_SAMPLE2]:
        if not source.is_file():
            sys.exit(f"missing file: {source.relative_to(ROOT)}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "calibration"))
    work.mkdir(parents=True, exist_ok=True)
    base = read_params(PARAMS)

    run(["iverilog", "-g2012", "-o", "cases.vvp", ROOT / "benches" / "calibration_tb.sv", *SOURCES], work)
    run(["iverilog", "-g2012", "-o", "reset.vvp", ROOT / "benches" / "calibration_reset_tb.sv", *SOURCES], work)

    # offset cases
    misses = []
    largest_after, worst_case = 0.0, None
    for name, params, seed in cases(base):
        path = work / f"{name}.params"
        write_params(path, params)

        output = run(["vvp", "-n", "cases.vvp", f"+params={path}", f"+case={name}", f"+seed={seed}"], work)
        match = result_line(output, rf"^result {re.escape(name)} .* offset_after_mv (\S+) .* errors (\d+)$", name)
        print(match.group(0))
        # code 32 adds nothing, so the trim reaches -32 to +31 LSB
        offset = float(params["offset1"]) * float(params["noise_gain1"]) / float(params["trim_lsb"])
        if -32.5 <= offset <= 31.5 and float(match.group(1)) > largest_after:
            largest_after, worst_case = float(match.group(1)), name
        if int(match.group(2)):
            misses += [line for line in output.splitlines() if line.startswith("miss ")]

    # reset test
    output = run(["vvp", "-n", "reset.vvp", f"+params={PARAMS}", "+seed=1"], work)
    match = result_line(output, r"^result reset edges (\d+) unknowns (\d+) errors (\d+)$", "the reset test")
    print(match.group(0))
    if int(match.group(1)) == 0:
        sys.exit("the reset test checked no clock edge")
    misses += [line for line in output.splitlines() if line.startswith(("miss ", "unknown "))]

    for line in misses:
        print(line)
    if worst_case is None:
        sys.exit("no case inside the trim range")
    print(f"largest offset after calibration inside the trim range in case {worst_case}")
    print(f"offset_after_max_mv = {largest_after:.4f}")
    print(f"failures = {len([line for line in misses if line.startswith('miss ')])}")
    print(f"reset_unknowns = {match.group(2)}")


if __name__ == "__main__":
    main()
