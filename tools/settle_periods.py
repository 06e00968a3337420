#!/usr/bin/env python3
# ============================================================================
# settle_periods.py -- periods the loop needs after reset
# ============================================================================
"""Two readings of how long the modulator needs after reset before its bits
are counted.

    python3 tools/settle_periods.py runs FOLDER...
        transistor runs of modulator_dc (their modulator.txt): the first
        period after which out1 and out2, read at the end of every phase,
        stay within their range over the last 512 periods of the run

    python3 tools/settle_periods.py model PARAMETERS --settle 4,8,16,64 --seeds 64 --levels -0.5,0,0.5
        the model's mean triangular density over noise seeds 1 to N for each
        count of settling periods, against the largest count
"""

import argparse
import math
import multiprocessing
import os
import shutil
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402


# ---------------------------------------------------------------- transistors
def first_settled_period(values, measured):
    """The first index after which every value lies within the range of the
    last `measured` values."""
    values = np.asarray(values, dtype=float)
    if values.size <= measured:
        raise measure.MeasureError(f"{values.size} periods, more than {measured} needed")
    low, high = values[-measured:].min(), values[-measured:].max()
    outside = np.nonzero((values < low) | (values > high))[0]
    return int(outside[-1] + 1) if outside.size else 0


def run_transistors(folders):
    for folder in folders:
        waves = measure.read_waves(os.path.join(folder, "modulator.txt"))
        _, level = measure.dc_level(waves)
        ends = measure.phase_ends(waves, "p2", 0.0)
        periods = int(np.count_nonzero(ends > measure.reset_release(waves))) - 1
        halves = measure.integrator_halves(waves, periods=periods)
        time = measure.column(waves, "time")
        out2 = measure.sample(time, measure.column(waves, "v(xdut.out2)"), halves["ends2"] - measure.EDGE_MARGIN_S)
        settled = {"out1": max(first_settled_period(halves["y1a"], measure.PERIODS_MEASURED),
                               first_settled_period(halves["y1b"], measure.PERIODS_MEASURED)),
                   "out2": first_settled_period(out2, measure.PERIODS_MEASURED)}
        print(f"{folder}: level {level:+.3f}, out1 settled after period {settled['out1']}, "
              f"out2 after period {settled['out2']}")


# ---------------------------------------------------------------- model
def model_densities(job):
    parameters_path, noise_seed, settle_counts, levels = job
    folder = tempfile.mkdtemp(prefix=f"settle_{noise_seed}_")
    try:
        binary = bench.compile_model(folder, parameters_path, noise_seed)
        result = {}
        for settle in settle_counts:
            for level in levels:
                bits_path = os.path.join(folder, "bits.txt")
                bench.run_model(binary, bits_path, [f"+settle={settle}", f"+points={measure.PERIODS_MEASURED}",
                                                    f"+level={level}"])
                bits = spectrum.read_bits(bits_path, measure.PERIODS_MEASURED)
                result[(settle, level)] = measure.triangular_density(bits)
        return result
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_model(parameters, settle_counts, seeds, levels, jobs):
    parameters = os.path.abspath(parameters)
    work = [(parameters, seed, settle_counts, levels) for seed in range(1, seeds + 1)]
    with multiprocessing.Pool(jobs) as pool:
        results = pool.map(model_densities, work, chunksize=1)
    reference = max(settle_counts)
    print(f"parameters = {parameters}, seeds 1 to {seeds}")
    for level in levels:
        base = np.array([result[(reference, level)] for result in results])
        for settle in settle_counts:
            values = np.array([result[(settle, level)] for result in results])
            difference = (values - base) * 50
            error = difference.std(ddof=1) / math.sqrt(difference.size)
            print(f"level {level:+.2f} settle {settle:4d}: mean density {values.mean():+.7f}, "
                  f"against {reference}: {difference.mean():+.5f}% of full scale (se {error:.5f})")


def main(argv):
    parser = argparse.ArgumentParser(prog="settle_periods.py")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("runs")
    runs.add_argument("folders", nargs="+")
    model = commands.add_parser("model")
    model.add_argument("parameters")
    model.add_argument("--settle", required=True)
    model.add_argument("--seeds", type=int, required=True)
    model.add_argument("--levels", default="-0.5,0,0.5")
    model.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.command == "runs":
            run_transistors(arguments.folders)
        else:
            if arguments.seeds < 2:
                parser.error("at least two seeds")
            run_model(arguments.parameters, [int(text) for text in arguments.settle.split(",")],
                      arguments.seeds, [float(text) for text in arguments.levels.split(",")], arguments.jobs)
    except (measure.MeasureError, bench.BenchError, spectrum.SpectrumError) as error:
        print(f"settle_periods.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
