#!/usr/bin/env python3
# ============================================================================
# model_draws.py -- model figures over many fixed noise seeds
# ============================================================================
"""Runs sd2_model.sv on one parameter file at noise seeds 1 to N.

The sine is that of ``bench.py sine``. Its figures are read from the mean of
the power spectra of the draws, with jackknife standard errors, because the
1-bit loop is chaotic and a single draw moves by about 0.6 dB with any change
of a parameter. The DC densities are those of ``bench.py agreement``.

    python3 tools/model_draws.py PARAMETERS --seeds 260 --jobs 2 [--sine] [--dc] [--against OTHER]

With --against, the same seeds are drawn on a second parameter file and the
differences (PARAMETERS - OTHER) are printed with paired standard errors.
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

SINE_FIGURES = ("sndr_db", "snr_db", "thd_db", "hd2_dbc", "hd3_dbc")
EDGE = spectrum.band_edge(bench.POINTS, bench.FS_HZ, bench.BAND_HZ)


# ---------------------------------------------------------------- one seed
def draw(job):
    """Band power spectrum of the sine and the DC densities at one seed."""
    parameters_path, noise_seed, work, sine, dc = job
    folder = os.path.join(work, f"seed_{noise_seed}")
    os.makedirs(folder, exist_ok=True)
    binary = bench.compile_model(folder, parameters_path, noise_seed)
    result = {"seed": noise_seed}

    if sine:
        bits_path = os.path.join(folder, "sine_bits.txt")
        bench.run_model(binary, bits_path, [f"+settle={bench.SETTLE_PERIODS}", f"+points={bench.POINTS}",
                                            f"+amplitude={bench.AMPLITUDE_V}", f"+bin={bench.SIGNAL_BIN}"])
        values = spectrum.bipolar(spectrum.read_bits(bits_path, bench.POINTS))
        result["power"] = spectrum.power_spectrum(values)[:EDGE + 2]

    if dc:
        densities = []
        for level in bench.AGREEMENT_LEVELS:
            bits_path = os.path.join(folder, f"dc_bits_{level:+.2f}.txt")
            bench.run_model(binary, bits_path, [f"+settle={measure.PERIODS_SETTLE}",
                                                f"+points={measure.PERIODS_MEASURED}", f"+level={level}"])
            densities.append(measure.triangular_density(spectrum.read_bits(bits_path, measure.PERIODS_MEASURED)))
        result["density"] = densities

    shutil.rmtree(folder)
    return result


# ---------------------------------------------------------------- statistics
def figures(power):
    return spectrum.power_figures(power, EDGE, bench.SIGNAL_BIN)


def jackknife(powers):
    """Figures of the mean spectrum and their jackknife standard errors."""
    count = len(powers)
    total = np.sum(powers, axis=0)
    whole = figures(total / count)
    leave_one_out = [figures((total - power) / (count - 1)) for power in powers]
    errors = {}
    for name in SINE_FIGURES:
        values = np.array([one[name] for one in leave_one_out])
        errors[name] = math.sqrt((count - 1) / count * np.sum((values - values.mean()) ** 2))
    return whole, errors


def paired_jackknife(powers, others):
    """Differences of the mean spectra's figures and their paired jackknife
    standard errors."""
    count = len(powers)
    total, other_total = np.sum(powers, axis=0), np.sum(others, axis=0)
    one, two = figures(total / count), figures(other_total / count)
    differences = {name: one[name] - two[name] for name in SINE_FIGURES}
    leave_one_out = []
    for power, other in zip(powers, others):
        left, right = figures((total - power) / (count - 1)), figures((other_total - other) / (count - 1))
        leave_one_out.append({name: left[name] - right[name] for name in SINE_FIGURES})
    errors = {}
    for name in SINE_FIGURES:
        values = np.array([entry[name] for entry in leave_one_out])
        errors[name] = math.sqrt((count - 1) / count * np.sum((values - values.mean()) ** 2))
    return differences, errors


def draw_all(parameters_path, arguments):
    work = tempfile.mkdtemp(prefix="model_draws_")
    jobs = [(parameters_path, noise_seed, work, arguments.sine, arguments.dc)
            for noise_seed in range(1, arguments.seeds + 1)]
    try:
        with multiprocessing.Pool(arguments.jobs) as pool:
            return pool.map(draw, jobs, chunksize=1)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def print_differences(results, others, arguments):
    print(f"against = {os.path.abspath(arguments.against)}")
    if arguments.sine:
        differences, errors = paired_jackknife(np.array([result["power"] for result in results]),
                                               np.array([result["power"] for result in others]))
        for name in SINE_FIGURES:
            print(f"difference {name:9s} = {differences[name]:+8.3f}   se {errors[name]:.3f}")
    if arguments.dc:
        difference = (np.array([result["density"] for result in results])
                      - np.array([result["density"] for result in others])) * 50
        for index, level in enumerate(bench.AGREEMENT_LEVELS):
            column = difference[:, index]
            print(f"difference density_{level:+.1f} = {column.mean():+.5f}% of full scale"
                  f"   se {column.std(ddof=1) / math.sqrt(column.size):.5f}")


# ---------------------------------------------------------------- command
def main(argv):
    parser = argparse.ArgumentParser(prog="model_draws.py", description="Model figures over noise seeds 1 to N.")
    parser.add_argument("parameters")
    parser.add_argument("--seeds", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sine", action="store_true")
    parser.add_argument("--dc", action="store_true")
    parser.add_argument("--save", help="npz file for the spectra and densities of every draw")
    parser.add_argument("--against", help="a second parameter file, drawn on the same seeds")
    arguments = parser.parse_args(argv[1:])
    if not (arguments.sine or arguments.dc):
        parser.error("ask for --sine, --dc or both")
    if arguments.seeds < 2:
        parser.error("at least two seeds are needed for a standard error")
    parameters_path = os.path.abspath(arguments.parameters)
    if not os.path.isfile(parameters_path):
        parser.error(f"no parameter file {parameters_path}")

    if arguments.against and not os.path.isfile(arguments.against):
        parser.error(f"no parameter file {arguments.against}")
    try:
        results = draw_all(parameters_path, arguments)
        others = draw_all(os.path.abspath(arguments.against), arguments) if arguments.against else None
    except (bench.BenchError, spectrum.SpectrumError, measure.MeasureError) as error:
        print(f"model_draws.py: {error}", file=sys.stderr)
        return 1

    print(f"parameters = {parameters_path}")
    print(f"draws = {len(results)}")
    saved = {"seeds": np.array([result["seed"] for result in results])}

    # sine
    if arguments.sine:
        powers = np.array([result["power"] for result in results])
        whole, errors = jackknife(powers)
        for name in SINE_FIGURES:
            print(f"{name:20s} = {whole[name]:9.3f}   se {errors[name]:.3f}")
        single = np.array([figures(power)["sndr_db"] for power in powers])
        print(f"{'sndr_single_mean':20s} = {single.mean():9.3f}   se {single.std(ddof=1) / math.sqrt(single.size):.3f}")
        print(f"{'sndr_single_std':20s} = {single.std(ddof=1):9.3f}")
        saved["powers"] = powers

    # DC densities
    if arguments.dc:
        densities = np.array([result["density"] for result in results])
        for index, level in enumerate(bench.AGREEMENT_LEVELS):
            column = densities[:, index]
            error = column.std(ddof=1) / math.sqrt(column.size)
            print(f"density_{level:+.1f}        = {column.mean():+.7f}   se {error:.7f}"
                  f"   ({100 * error / 2:.5f}% of full scale)")
        saved["densities"] = densities

    if others:
        print_differences(results, others, arguments)

    if arguments.save:
        np.savez(arguments.save, **saved)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
