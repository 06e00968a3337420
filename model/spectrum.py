#!/usr/bin/env python3
# ============================================================================
# spectrum.py -- in-band figures of a modulator bitstream
# ============================================================================
"""In-band figures of the model's bitstream from a Hann-windowed FFT.

The bits 0 and 1 stand for -1 and +1, and 0 dBFS is a sine of amplitude 1 on
that scale. The input tone must lie exactly on a bin.
"""

import argparse
import math
import numbers
import os
import sys

import numpy as np

HARMONICS = (2, 3, 4, 5, 6)
DC_BINS = 4                   # bins 0 to 3
TONE_BINS = 3                 # each side of the signal and of every harmonic
FILL_BINS = 8                 # noise bins each side that stand in for a tone's own
LEAKAGE_LIMIT_DB = -60.0      # at signal_bin +/- 2 and 3, of the signal
HANN_NOISE_BANDWIDTH = 1.5    # bins
# A short coherent record (4,096 periods leave 16 bins in band) keeps more
# noise bins with the narrowest exact windows: under the periodic Hann window
# an on-bin tone fills its bin and one each side, and DC bins 0 and 1.
RECORD_DC_BINS = 2
RECORD_TONE_BINS = 1
FULL_SCALE_POWER = 0.5        # sine of amplitude 1


class SpectrumError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_bits(path, points):
    """The bits of a model run, one '0' or '1' a line, as an integer array."""
    if not os.path.isfile(path):
        raise SpectrumError(f"no bitstream file {path}")
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.rstrip("\r\n")
            if text not in ("0", "1"):
                raise SpectrumError(f"{path}:{number}: {text!r} is not a bit")
            bits.append(int(text))
    if not bits:
        raise SpectrumError(f"{path} is empty")
    if len(bits) != points:
        raise SpectrumError(f"{path} holds {len(bits)} bits, {points} expected")
    return np.array(bits, dtype=int)


def bipolar(bits, samples=False):
    """Bits 0/1 as -1/+1, or real samples already on that scale."""
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SpectrumError("the record must be one row of at least two values")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    if not samples:
        if np.any((values != 0) & (values != 1)):
            raise SpectrumError("bits must be 0 or 1")
        values = 2 * values - 1
    if np.all(values == values[0]):
        raise SpectrumError("the record is constant (all ones or all zeros)")
    return values


# ---------------------------------------------------------------- spectrum
def hann(points):
    # periodic, so an on-bin tone fills exactly three bins
    return np.hanning(points + 1)[:-1]


def power_spectrum(values):
    """One-sided power a bin. The three bins of an on-bin tone of amplitude A
    sum to A^2 / 2, and white noise of variance s^2 gives 2 s^2 / N a bin."""
    points = values.size
    window = hann(points)
    power = np.abs(np.fft.rfft(values * window)) ** 2 * 2 / (points * np.sum(window ** 2))
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2
    return power


def band_edge(points, fs, band_hz):
    edge = int(math.floor(band_hz * points / fs))
    if band_hz <= 0 or edge >= points // 2:
        raise SpectrumError(f"band of {band_hz} Hz does not fit below fs / 2 = {fs / 2} Hz")
    return edge


def check_signal_bin(signal_bin, edge, dc_bins=DC_BINS, tone_bins=TONE_BINS):
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, numbers.Integral):
        raise SpectrumError(f"signal bin {signal_bin} is not an integer")
    # the signal window must clear DC, and harmonic windows must not overlap
    lowest = max(dc_bins + tone_bins, 2 * tone_bins + 1)
    if not lowest <= signal_bin <= edge - tone_bins:
        raise SpectrumError(f"signal bin {signal_bin} lies outside bins {lowest} to {edge - tone_bins}")


def tone_window(centre, edge, tone_bins=TONE_BINS):
    return np.arange(centre - tone_bins, min(centre + tone_bins, edge) + 1)


def noise_beside(power, noise, window):
    """Noise expected under a tone's window, from the noise bins next to it."""
    low, high = window[0], window[-1]
    near = np.r_[max(low - FILL_BINS, 0):low, high + 1:min(high + FILL_BINS + 1, noise.size)]
    near = near[noise[near]]
    if near.size == 0:
        raise SpectrumError(f"no noise bins beside bins {low} to {high}")
    return window.size * float(np.mean(power[near]))


def decibels(ratio):
    if ratio <= 0:
        raise SpectrumError("a figure has no power")
    return 10 * math.log10(ratio)


# ---------------------------------------------------------------- figures
def spectral_figures(bits, fs, signal_bin, band_hz, harmonics=HARMONICS, samples=False,
                     dc_bins=DC_BINS, tone_bins=TONE_BINS):
    """SNDR, SNR, THD, HD2 to HD6 and levels of an on-bin tone.

    With samples set, bits are taken as real values on the -1..+1 scale. A
    harmonic above the band reads None and counts nowhere. The noise under
    the signal and harmonic windows is taken as the mean of the noise bins
    beside each window, so the SNR covers the whole band apart from DC. Note
    that the leakage check also refuses a record whose noise reaches -60 dBc
    a bin next to the tone. dc_bins and tone_bins narrow the windows for a
    short record (RECORD_DC_BINS, RECORD_TONE_BINS).
    """
    values = bipolar(bits, samples)
    edge = band_edge(values.size, fs, band_hz)
    return power_figures(power_spectrum(values), edge, signal_bin, harmonics, dc_bins, tone_bins)


def power_figures(power, edge, signal_bin, harmonics=HARMONICS, dc_bins=DC_BINS, tone_bins=TONE_BINS):
    """The figures of spectral_figures from a one-sided power spectrum, for
    example the mean of the spectra of several records of one length."""
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or power.size <= edge or not np.all(np.isfinite(power)):
        raise SpectrumError("the power spectrum must be one row of finite values beyond the band edge")
    if not (isinstance(dc_bins, numbers.Integral) and isinstance(tone_bins, numbers.Integral)
            and dc_bins >= 1 and tone_bins >= 1):
        raise SpectrumError("dc_bins and tone_bins must be whole numbers of 1 or more")
    check_signal_bin(signal_bin, edge, dc_bins, tone_bins)
    for order in harmonics:
        if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 2:
            raise SpectrumError(f"harmonic {order} is not an integer of 2 or more")
    power = power[:edge + 1]

    # signal and its position
    largest = dc_bins + int(np.argmax(power[dc_bins:]))
    if largest != signal_bin:
        raise SpectrumError(f"the largest in-band bin is {largest}, not the signal bin {signal_bin}")
    signal_window = tone_window(signal_bin, edge, tone_bins)
    signal = float(np.sum(power[signal_window]))
    leakage = max(power[signal_bin + offset] for offset in (-3, -2, 2, 3))
    if leakage > signal * 10 ** (LEAKAGE_LIMIT_DB / 10):
        raise SpectrumError(f"the tone leaks {10 * math.log10(leakage / signal):.1f} dBc two and "
                            f"three bins from bin {signal_bin}, so it is not on the bin")

    # bins of the harmonics and of the noise
    noise = np.ones(edge + 1, dtype=bool)
    noise[:dc_bins] = False
    noise[signal_window] = False
    windows = {}
    for order in harmonics:
        if order * signal_bin <= edge:
            windows[order] = tone_window(order * signal_bin, edge, tone_bins)
            noise[windows[order]] = False

    # powers
    noise_sum = float(np.sum(power[noise]))
    under_signal = noise_beside(power, noise, signal_window)
    distortion = {order: float(np.sum(power[window])) for order, window in windows.items()}
    floors = {order: noise_beside(power, noise, window) for order, window in windows.items()}
    under_harmonics = sum(floors.values())
    total_noise = noise_sum + under_signal + under_harmonics
    total_distortion = sum(distortion.values())

    figures = {
        "signal_dbfs": decibels(signal / FULL_SCALE_POWER),
        "sndr_db": decibels(signal / (noise_sum + under_signal + total_distortion)),
        "snr_db": decibels(signal / total_noise),
        "thd_db": decibels(total_distortion / signal) if distortion else None,
    }
    for order in harmonics:
        figures[f"hd{order}_dbc"] = decibels(distortion[order] / signal) if order in distortion else None
    # the noise expected under each harmonic's window: a harmonic that reads
    # near its floor is noise, not distortion
    for order in floors:
        figures[f"hd{order}_floor_dbc"] = decibels(floors[order] / signal)
    figures["noise_dbfs"] = decibels(total_noise / FULL_SCALE_POWER)
    figures["noise_bins"] = int(np.count_nonzero(noise))
    return figures


# ---------------------------------------------------------------- plot
def plot_spectrum(bits, fs, signal_bin, band_hz, title, png_path, samples=False):
    """Spectrum in dBFS on a log frequency axis, with the band edge marked.
    A bin reads the level of an on-bin sine, so the noise floor is that of a
    1.5-bin noise bandwidth."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = bipolar(bits, samples)
    points = values.size
    edge = band_edge(points, fs, band_hz)
    check_signal_bin(signal_bin, edge)
    power = power_spectrum(values)
    level = 10 * np.log10(np.maximum(power * HANN_NOISE_BANDWIDTH / FULL_SCALE_POWER, 1e-30))
    frequency = np.arange(power.size) * fs / points

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.semilogx(frequency[1:], level[1:], lw=0.5)
    axis.axvline(edge * fs / points, color="C3", lw=0.8, ls="--", label=f"band edge {band_hz:g} Hz")
    axis.set_xlim(frequency[1], fs / 2)
    axis.set_ylim(max(float(np.min(level[1:])), -200.0) - 5, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(f"dBFS (Hann, {points} points)")
    axis.set_title(title)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------- command
def main(argv):
    parser = argparse.ArgumentParser(prog="spectrum.py", description="In-band figures of a bitstream file.")
    parser.add_argument("bits_file")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True, dest="signal_bin")
    parser.add_argument("--fs", type=float, default=256000.0)
    parser.add_argument("--band", type=float, default=1000.0)
    arguments = parser.parse_args(argv[1:])
    try:
        bits = read_bits(arguments.bits_file, arguments.points)
        figures = spectral_figures(bits, arguments.fs, arguments.signal_bin, arguments.band)
    except SpectrumError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None:
            continue
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
