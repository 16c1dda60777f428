"""Datasheet plots from the run folders of a whole signoff run (make plots).

Reads build/signoff/kapmod/spec and writes the PNG files of doc/. Each plot
names the bench and corner that made it, and whether it comes from the model
or from transistors.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kapmod import sndr  # noqa: E402
from kapmod.modulator import read_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "kapmod" / "spec"
CORNERS = ["tt", "slow", "cold", "fast"]
SAMPLES = 20
CLOCK_HZ = 8.192e6
BAND_HZ = 16e3


class PlotError(Exception):
    pass


def folder(bench, corner):
    path = RUNS / bench / corner
    if not path.is_dir():
        raise PlotError(f"no run folder {path.relative_to(ROOT)}: run the whole signoff first")
    return path


def log_value(path, name):
    # a deck's output is run.log, a command bench's command.log
    log = path / "run.log" if (path / "run.log").is_file() else path / "command.log"
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", log.read_text())
    if not match:
        raise PlotError(f"{log.relative_to(ROOT)} has no {name}")
    return float(match[1])


def figure():
    fig, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def sndr_sweep():
    fig, axes = figure()
    for corner in CORNERS:
        table = np.loadtxt(folder("sndr", corner) / "sndr_sweep.txt", skiprows=1)
        axes.plot(table[:, 0], table[:, 2], marker="o", markersize=3, label=corner)
    axes.axhline(80, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 16 kHz (dB)")
    axes.set_title("SNDR against amplitude, model with characterised blocks", fontsize=9)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "sndr_sweep.png")


def spectrum():
    path = folder("sndr", "tt")
    peak = int(log_value(path, "peak_amplitude_dbfs"))
    levels = sndr.read_bits(path / f"sine_m{-peak}.bits")
    power = sndr.power_spectrum(levels)
    frequency = np.arange(len(power)) * CLOCK_HZ / len(levels)
    fig, axes = figure()
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(BAND_HZ, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlim(100, CLOCK_HZ / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(f"output spectrum at {peak} dBFS, tt, model, Hann window, 2^17 clocks", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "spectrum.png")


def settling():
    fig, axes = figure()
    for corner in CORNERS:
        path = folder("settling", corner)
        data = np.loadtxt(path / "settling_wave.txt")
        start, final = log_value(path, "ton"), log_value(path, "vfinal")
        window = (data[:, 0] > start - 5e-9) & (data[:, 0] < start + 80e-9)
        axes.plot((data[window, 0] - start) * 1e9, 1000 * (data[window, 1] - final), label=corner, linewidth=0.8)
    axes.axhline(0.3, color="k", linestyle="--", linewidth=0.6)
    axes.axhline(-0.3, color="k", linestyle="--", linewidth=0.6)
    axes.axvline(55, color="k", linestyle=":", linewidth=0.8)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time from op-amp turn-on (ns)")
    axes.set_ylabel("error from final value (mV)")
    axes.set_title("first integrator, 300 mV step, extracted opamp1, 0.1 % band dashed", fontsize=9)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "settling.png")


def offset():
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.6), dpi=100, sharey=False)
    for number, corner in enumerate(CORNERS):
        before, after = [], []
        for sample in range(1, SAMPLES + 1):
            path = folder("trim", f"{corner}_sample_{sample}")
            before.append(log_value(path, "offset_before_mv"))
            after.append(log_value(path, "offset_after_mv"))
        shift = (number - 1.5) * 0.15
        samples = np.arange(1, SAMPLES + 1) + shift
        axes[0].plot(samples, before, "o", markersize=3, label=corner)
        axes[1].plot(samples, after, "o", markersize=3, label=corner)
    axes[1].axhline(0.5, color="k", linestyle="--", linewidth=0.8)
    for side, title in zip(axes, ("before calibration, code 32", "after calibration")):
        side.grid(True, alpha=0.3)
        side.set_xlabel("mismatch sample")
        side.set_title(title, fontsize=9)
        side.set_xticks(range(1, SAMPLES + 1, 3))
    axes[0].set_ylabel("input-referred offset (mV)")
    axes[1].set_ylim(0, 0.55)
    axes[1].legend(fontsize=8, ncol=2)
    fig.suptitle("trim bench: first integrator in transistors, extracted opamp1, search on the model", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "offset.png")


def loss():
    """each integrator's fitted loss a clock against its level, over the range
    it was fitted on, for a clock arriving from far inside and for a held level"""
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        params = read_params(folder("sndr", corner) / "characterise" / "model.params")
        for side, index in zip(axes, "12"):
            scale, power = params[f"range{index}"], params[f"loss{index}_power"]
            level = np.linspace(-scale, scale, 401)
            share = np.abs(level / scale) ** power
            arriving = np.where(level > 0, params[f"loss{index}_pos"], params[f"loss{index}_neg"]) * share
            held = arriving - np.where(level > 0, params[f"carry{index}_pos"], params[f"carry{index}_neg"]) * share
            line, = side.plot(level, 1000 * arriving, linewidth=1, label=corner)
            side.plot(level, 1000 * held, linewidth=0.8, linestyle="--", color=line.get_color())
    for side, name in zip(axes, ("first", "second")):
        side.grid(True, alpha=0.3)
        side.set_xlabel(f"{name} integrator level (V differential)")
        side.set_title(f"{name} integrator, to its swing", fontsize=9)
    axes[0].set_ylabel("loss a clock (mV)")
    axes[0].legend(fontsize=8)
    fig.suptitle("loss against level from the characterisation (extracted opamp1); dashed: level held", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "loss.png")


def main():
    for plot in (sndr_sweep, spectrum, settling, offset, loss):
        plot()
        print(f"wrote the {plot.__name__} plot")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
