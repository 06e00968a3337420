#!/usr/bin/env python3
# ============================================================================
# cut_case.py -- excerpt of a modulator run for the tests
# ============================================================================
"""Copy the rows of a few periods of a modulator_dc run, with the columns that
the first integrator's transfers are read from."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 3906.25e-9
COLUMNS = ("time", "v(bit)", "v(clk)", "v(vdd)", "v(xdut.out1)")


def cut(source, destination, first, periods):
    """Rows from a quarter period into nominal period first, in its phase 1,
    to an eighth of a period past the end of the last of its periods. Values
    are copied as written, not reformatted."""
    waves = measure.read_waves(source)
    rises = measure.phase_ends(waves, "p2", 0.0)
    rises = rises[rises > (first + 0.5) * PERIOD]
    if rises.size < periods:
        raise measure.MeasureError(f"{source} holds {rises.size} rising edges after period {first}")
    start = rises[0] - 0.75 * PERIOD
    stop = rises[periods - 1] + PERIOD / 8

    with open(source) as handle:
        header = handle.readline().split()
        names = [name.lower() for name in header]
        try:
            keep = [names.index(name) for name in COLUMNS]
        except ValueError:
            raise measure.MeasureError(f"{source} lacks one of {', '.join(COLUMNS)}") from None
        rows = []
        for line in handle:
            fields = line.split()
            if start <= float(fields[0]) <= stop:
                rows.append(" ".join(fields[index] for index in keep))
    with open(destination, "w") as handle:
        handle.write(" ".join(header[index] for index in keep) + "\n")
        handle.write("\n".join(rows) + "\n")

    # the excerpt must read as the same transfers as the run
    excerpt = measure.read_waves(destination)
    part = measure.integrator_halves(excerpt, start=excerpt["time"][0], periods=periods)
    whole = measure.integrator_halves(waves, start=excerpt["time"][0], periods=periods)
    for name in ("y1a", "y1b", "bit"):
        if not np.array_equal(part[name], whole[name]):
            raise measure.MeasureError(f"{destination}: {name} differs from the run's")
    return len(rows), float(excerpt["time"][0]), float(excerpt["time"][-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source", help="modulator.txt of a modulator_dc run")
    parser.add_argument("destination")
    parser.add_argument("--first", type=int, required=True, help="nominal period the excerpt starts in")
    parser.add_argument("--periods", type=int, required=True, help="whole periods to keep")
    arguments = parser.parse_args()
    try:
        rows, start, stop = cut(arguments.source, arguments.destination, arguments.first, arguments.periods)
    except (measure.MeasureError, OSError) as error:
        print(f"cut_case.py: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.destination}: {rows} rows from {start * 1e6:.4f} us to {stop * 1e6:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
