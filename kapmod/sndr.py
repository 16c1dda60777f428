import argparse
import math
import sys

import numpy as np

# bins either side of a tone or of DC that belong to it under the Hann window
SPREAD = 3

# fewest noise bins the band must keep besides DC and the tone
FEWEST_NOISE_BINS = 16

# A tone off its bin leaks past its lobe into the noise bins, and 0.001 of a bin
# already limits the reading to about 93 dB at -6 dBFS. At this offset the
# leakage lies some 150 dB below the tone.
OFF_BIN = 1e-6


def read_bits(path):
    """one sample a line, 0/1 or -1/+1, as levels of -1 and +1"""
    with open(path) as file:
        tokens = [(number, line.strip()) for number, line in enumerate(file, 1) if line.strip()]
    if not tokens:
        raise ValueError(f"{path}: holds no samples")
    for number, token in tokens:
        if token not in ("0", "1", "-1", "+1"):
            raise ValueError(f"{path}:{number}: not a bit: {token!r}")
    kinds = {token for _, token in tokens}
    if "0" in kinds and kinds & {"-1", "+1"}:
        raise ValueError(f"{path}: mixes 0/1 and -1/+1 samples")
    return to_levels(np.array([int(token) for _, token in tokens], dtype=float), path)


def to_levels(samples, source="samples"):
    """a 0/1 stream becomes -1/+1; other real samples are taken as they are, full scale at +-1"""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError(f"{source}: need a non-empty stream of samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"{source}: holds samples that are not finite")
    if np.all((samples == 0) | (samples == 1)):
        return 2 * samples - 1
    return samples


def power_spectrum(levels):
    """Hann-windowed power a bin, scaled so that a full-scale sine on a bin sums to 1 over its lobe"""
    levels = to_levels(levels)
    window = np.hanning(levels.size + 1)[:-1]
    power = np.abs(np.fft.rfft(levels * window)) ** 2
    return power * 4 / (levels.size * np.sum(window ** 2))


def bin_of(frequency_hz, clock_hz, count):
    return int(round(frequency_hz * count / clock_hz))


def check_on_bin(frequency_hz, clock_hz, count):
    """a tone must complete a whole number of cycles in the record"""
    cycles = frequency_hz * count / clock_hz
    index = int(round(cycles))
    if abs(cycles - index) > OFF_BIN:
        raise ValueError(f"the tone at {frequency_hz:g} Hz lies {abs(cycles - index):.3g} of a bin from bin {index} "
                         f"of a {count}-sample record at {clock_hz:g} Hz. The Hann window leaks such a tone past "
                         f"its {SPREAD} bins into the noise, so its SNDR cannot be read. Give a tone of a whole "
                         f"number of cycles in the record (a multiple of {clock_hz / count:g} Hz)")


def band_bins(count, clock_hz, band_hz):
    """last bin inside the band, which counts from bin 1"""
    last = int(math.floor(band_hz * count / clock_hz + 1e-9))
    if last >= count // 2:
        raise ValueError("the band reaches half the clock rate")
    return last


def check_clear(index, last, what):
    if index - SPREAD <= SPREAD:
        raise ValueError(f"the {what} at bin {index} falls within the spread of DC; the record is too short")
    if index + SPREAD > last:
        raise ValueError(f"the {what} at bin {index} is not inside the band (last bin {last})")


def sndr(levels, clock_hz, band_hz, tone_hz):
    """SNDR in dB and the tone's level in dBFS

    The tone must lie on a bin. Its power is the sum over its lobe. Noise and
    distortion are the other bins of the band, DC and its spread left out, and
    their mean level is taken for the left-out bins too, so a white floor reads
    its whole in-band power.
    """
    levels = to_levels(levels)
    count = levels.size
    last = band_bins(count, clock_hz, band_hz)
    tone = bin_of(tone_hz, clock_hz, count)
    check_clear(tone, last, "tone")
    check_on_bin(tone_hz, clock_hz, count)
    power = power_spectrum(levels)

    bins = np.arange(1, last + 1)
    in_lobe = np.abs(bins - tone) <= SPREAD
    noise_bins = bins[(bins > SPREAD) & ~in_lobe]
    if noise_bins.size < FEWEST_NOISE_BINS:
        raise ValueError(f"only {noise_bins.size} noise bins in the band; the record is too short")

    signal = float(np.sum(power[bins[in_lobe]]))
    noise = float(np.mean(power[noise_bins])) * last
    if noise <= 0 or signal <= 0:
        raise ValueError("the spectrum has no noise or no tone in the band")
    return {"sndr_db": 10 * math.log10(signal / noise), "signal_dbfs": 10 * math.log10(signal)}


def level_dbfs(levels, clock_hz, band_hz, frequency_hz):
    """level of one spectral line in dBFS, from the sum over its lobe"""
    levels = to_levels(levels)
    count = levels.size
    index = bin_of(frequency_hz, clock_hz, count)
    check_clear(index, band_bins(count, clock_hz, band_hz), "line")
    power = power_spectrum(levels)
    return 10 * math.log10(float(np.sum(power[index - SPREAD:index + SPREAD + 1])))


def shaping_slope(levels, clock_hz, low_hz, high_hz):
    """slope of the noise floor in dB a decade, fitted between two frequencies"""
    levels = to_levels(levels)
    count = levels.size
    power = power_spectrum(levels)
    low, high = bin_of(low_hz, clock_hz, count), bin_of(high_hz, clock_hz, count)
    if low <= SPREAD or high >= count // 2 or high < 4 * low:
        raise ValueError("the fit needs a span of at least a factor of 4 between DC and half the clock rate")

    # mean level in bands a tenth of a decade wide, so that lines and scatter weigh little
    edges = np.unique(np.round(np.logspace(math.log10(low), math.log10(high), 21)).astype(int))
    centres, levels_db = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop > start:
            centres.append(math.log10(math.sqrt(start * stop)))
            levels_db.append(10 * math.log10(np.mean(power[start:stop])))
    slope, _ = np.polyfit(centres, levels_db, 1)
    return float(slope)


def peak(sweep):
    """the (amplitude, SNDR) pair with the highest SNDR"""
    sweep = list(sweep)
    if not sweep:
        raise ValueError("the sweep is empty")
    for amplitude, value in sweep:
        if not math.isfinite(value):
            raise ValueError(f"SNDR at {amplitude} is not finite")
    return max(sweep, key=lambda pair: pair[1])


def main():
    parser = argparse.ArgumentParser(description="SNDR of a bitstream file")
    parser.add_argument("bits")
    parser.add_argument("--clock", type=float, default=8.192e6)
    parser.add_argument("--band", type=float, default=16e3)
    parser.add_argument("--tone", type=float)
    parser.add_argument("--spur", type=float)
    arguments = parser.parse_args()
    levels = read_bits(arguments.bits)
    if arguments.tone is not None:
        for name, value in sndr(levels, arguments.clock, arguments.band, arguments.tone).items():
            print(f"{name} = {value:.4f}")
    if arguments.spur is not None:
        print(f"spur_dbfs = {level_dbfs(levels, arguments.clock, arguments.band, arguments.spur):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
