import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from kapmod import characterise, sndr

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "kapmod.sv", ROOT / "model" / "sndr_tb.sv"]

CLOCK_HZ = 8.192e6
BAND_HZ = 16e3
FULL_SCALE_V = 0.5

# 2^17 clocks, so a bin is 62.5 Hz; bin 17 is a tone at 1062.5 Hz and bin 16 the 1 kHz ripple
CLOCKS = 2 ** 17
TONE_CYCLES = 17
RIPPLE_CYCLES = 16
RIPPLE_V = 10e-3
SETTLE = 1024
AMPLITUDES_DBFS = [-80, -60, -40, -20, -12, -9, -7, -6, -5, -4, -3, -2, -1, 0]
SEED = 1


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Row:
    amplitude_dbfs: float
    signal_dbfs: float
    sndr_db: float
    y1_peak_v: float
    y2_peak_v: float
    clips1: int
    clips2: int
    levels: object = None

    @property
    def counted(self):
        """an amplitude counts only where neither integrator left its measured swing"""
        return self.clips1 == 0 and self.clips2 == 0


def counted_peak(rows):
    """the row of highest SNDR among those that count"""
    rows = list(rows)
    for row in rows:
        if not math.isfinite(row.sndr_db):
            raise BenchError(f"SNDR at {row.amplitude_dbfs} dBFS is not finite")
    counted = [row for row in rows if row.counted]
    if not counted:
        raise BenchError(f"no amplitude of the {len(rows)} in the sweep keeps both integrators inside their range")
    best, _ = sndr.peak((row.amplitude_dbfs, row.sndr_db) for row in counted)
    return next(row for row in counted if row.amplitude_dbfs == best)


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def compile_model(folder):
    binary = folder / "sndr_tb.vvp"
    run(["iverilog", "-g2012", "-o", binary, *SOURCES], folder)
    return binary


def simulate(binary, folder, params, seed, name, clocks=CLOCKS, **plusargs):
    bits = folder / f"{name}.bits"
    arguments = [f"+params={params}", f"+seed={seed}", f"+clocks={clocks}", f"+settle={SETTLE}", f"+bits={bits}"]
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    output = run(["vvp", "-n", binary, *arguments], folder)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    for figure in ("y1_peak_v", "y2_peak_v", "clips1", "clips2"):
        if figure not in figures:
            raise BenchError(f"the model run {name} printed no {figure}:\n{output}")
    levels = sndr.read_bits(bits)
    if levels.size != clocks:
        raise BenchError(f"{bits}: {levels.size} samples, expected {clocks}")
    return levels, figures


def label(amplitude_dbfs):
    return f"m{-amplitude_dbfs}" if amplitude_dbfs < 0 else f"p{amplitude_dbfs}"


def sweep(binary, folder, params, seed):
    rows = []
    for amplitude_dbfs in AMPLITUDES_DBFS:
        amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
        levels, figures = simulate(binary, folder, params, seed, f"sine_{label(amplitude_dbfs)}",
                                   amplitude=f"{amplitude:.9g}", tone_cycles=TONE_CYCLES)
        measured = sndr.sndr(levels, CLOCK_HZ, BAND_HZ, TONE_CYCLES * CLOCK_HZ / CLOCKS)
        rows.append(Row(amplitude_dbfs, measured["signal_dbfs"], measured["sndr_db"], float(figures["y1_peak_v"]),
                        float(figures["y2_peak_v"]), int(figures["clips1"]), int(figures["clips2"]), levels))
    return rows


def main():
    parser = argparse.ArgumentParser(description="peak SNDR and ripple spur of the model")
    parser.add_argument("params", nargs="?", help="model parameter file, name = value a line; "
                        "without it the characterisation decks run at this corner and sample")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args()
    if not arguments.out:
        raise BenchError("no run folder: give --out or set SIGNOFF_DIR")
    folder = pathlib.Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    if arguments.params:
        params = pathlib.Path(arguments.params).resolve()
    else:
        # block figures of this corner and sample, printed into the bench's own output as well
        params, lines = characterise.run(folder / "characterise")
        print("\n".join(lines))
    if not params.is_file():
        raise BenchError(f"no parameter file {params}")

    binary = compile_model(folder)
    rows = sweep(binary, folder, params, arguments.seed)
    with open(folder / "sndr_sweep.txt", "w") as table:
        table.write("amplitude_dbfs signal_dbfs sndr_db y1_peak_v y2_peak_v clips1 clips2 counted\n")
        for row in rows:
            table.write(f"{row.amplitude_dbfs} {row.signal_dbfs:.3f} {row.sndr_db:.3f} {row.y1_peak_v:.4f} "
                        f"{row.y2_peak_v:.4f} {row.clips1} {row.clips2} {int(row.counted)}\n")
    for row in rows:
        name = label(row.amplitude_dbfs)
        print(f"sndr_at_{name}_db = {row.sndr_db:.2f}")
        print(f"clips1_at_{name} = {row.clips1}")
        print(f"clips2_at_{name} = {row.clips2}")
        print(f"counted_at_{name} = {int(row.counted)}")

    best = counted_peak(rows)
    print(f"peak_sndr_db = {best.sndr_db:.2f}")
    print(f"peak_amplitude_dbfs = {best.amplitude_dbfs}")
    print(f"y1_peak_v = {best.y1_peak_v:.4f}")
    print(f"y2_peak_v = {best.y2_peak_v:.4f}")
    print(f"shaping_db_per_decade = {sndr.shaping_slope(best.levels, CLOCK_HZ, 30e3, 300e3):.1f}")

    levels, _ = simulate(binary, folder, params, arguments.seed, "ripple",
                         ripple=f"{RIPPLE_V:.9g}", ripple_cycles=RIPPLE_CYCLES)
    print(f"ripple_spur_dbfs = {sndr.level_dbfs(levels, CLOCK_HZ, BAND_HZ, RIPPLE_CYCLES * CLOCK_HZ / CLOCKS):.2f}")

    # icarus runs as child processes
    children = os.times()
    print(f"cpu_seconds = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, characterise.CharacterisationError, OSError, ValueError, KeyError) as error:
        print(f"sndr bench: {error}", file=sys.stderr)
        sys.exit(1)
