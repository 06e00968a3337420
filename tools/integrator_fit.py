#!/usr/bin/env python3
# ============================================================================
# integrator_fit.py -- the first integrator's transfers read from a sine record
# ============================================================================
"""Read out1 of a transistor sine record (benches/modulator_sine.sp) at the
end of every half period and fit each half's transfer by least squares:

    end of phase 1:  y1a[k] = -y1b[k-1] + terms(bit[k-1], vin, y1b[k-1])
    end of phase 2:  y1b[k] = -y1a[k]   + terms(bit[k],   vin, y1a[k])

y1 is out1 - vcm; the integrating capacitor is reversed between the halves,
hence the sign. The terms are a constant, the bit, vin to the third power,
the previous y1 to the third power, vin's slope and the bit's products with
vin, vin^2 and y1. What the fit leaves is what the model's per-half packets
cannot hold. It is referred to the input through the period's gain from vin
and its in-band power is given against the -6 dBFS signal."""

import argparse
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 3906.25e-9
SETTLE = 68             # reset and settling periods before the record
POINTS = 4096
BAND_BINS = 16          # 1 kHz on a 4,096-period record at 256 kHz
SIGNAL_POWER = 0.2 ** 2 / 2
BEFORE_EDGE = 20e-9     # sampling instant before each clock edge


def terms(bit, vin, slope, y1):
    return [np.ones_like(vin), bit, vin, vin ** 2, vin ** 3, y1, y1 ** 2, y1 ** 3, slope,
            bit * vin, bit * vin ** 2, bit * y1]


def read_record(path):
    waves = measure.read_waves(path)
    time = measure.column(waves, "time")
    vin = measure.column(waves, "v(vin_source)")
    vcm = measure.half_supply(waves)

    # from phase 1 of the last settling period; a run that ends before the
    # record's last period raises
    halves = measure.integrator_halves(waves, start=(SETTLE - 0.75) * PERIOD, periods=POINTS + 1,
                                       margin=BEFORE_EDGE, bit_margin=5 * BEFORE_EDGE)
    y1a, y1b = halves["y1a"], halves["y1b"]
    bits = 2 * halves["bit"] - 1
    k = np.arange(SETTLE - 1, SETTLE + POINTS)

    def vin_at(fraction, shift=0.0):
        return np.interp(k * PERIOD + fraction * PERIOD + shift, time, vin) - vcm

    return {"y1a": y1a, "y1b": y1b, "bit": bits,
            "vin_a": vin_at(0.25), "vin_b": vin_at(0.75),
            "slope_a": vin_at(0.25, 50e-9) - vin_at(0.25, -50e-9),
            "slope_b": vin_at(0.75, 50e-9) - vin_at(0.75, -50e-9)}


def analyse(path):
    r = read_record(path)
    i = np.arange(1, POINTS + 1)
    ca, ra = measure.fit(r["y1a"][i] + r["y1b"][i - 1],
                         terms(r["bit"][i - 1], r["vin_a"][i], r["slope_a"][i], r["y1b"][i - 1]))
    cb, rb = measure.fit(r["y1b"][i] + r["y1a"][i],
                         terms(r["bit"][i], r["vin_b"][i], r["slope_b"][i], r["y1a"][i]))
    # gain from vin to the end of the period, through both halves
    gain = cb[2] + (cb[5] - 1) * ca[2]
    error = (rb + (cb[5] - 1) * ra) / gain
    window = np.hanning(POINTS + 1)[:-1]
    power = np.abs(np.fft.rfft(error * window)) ** 2 * 2 / (POINTS * np.sum(window ** 2))
    in_band = float(np.sum(power[1:BAND_BINS + 1]))
    return {"half1_residual_uv": ra.std() * 1e6, "half2_residual_uv": rb.std() * 1e6,
            "half1_reference_mv": ca[1] * 1e3, "half2_reference_mv": cb[1] * 1e3,
            "gain_per_period": gain, "input_residual_uv": error.std() * 1e6,
            "in_band_uv": math.sqrt(in_band) * 1e6,
            "below_signal_db": 10 * math.log10(SIGNAL_POWER / in_band) if in_band > 0 else math.inf,
            "largest_residual_mv": max(np.abs(ra).max(), np.abs(rb).max()) * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--sine", default="build/signoff/sine/spec/modulator_sine")
    arguments = parser.parse_args()
    paths = sorted(glob.glob(os.path.join(arguments.sine, "tt_phase_*", "modulator.txt")))
    if not paths:
        print(f"integrator_fit.py: no tt_phase_*/modulator.txt in {arguments.sine}", file=sys.stderr)
        return 1
    for path in paths:
        try:
            figures = analyse(path)
        except (measure.MeasureError, ValueError, OSError) as error:
            print(f"integrator_fit.py: {path}: {error}", file=sys.stderr)
            return 1
        print(os.path.basename(os.path.dirname(path)))
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
