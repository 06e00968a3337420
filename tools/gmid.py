#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py -- gm/ID tables of the kit's 1.8 V devices
# ------------------------------------------------------------------------------
"""Sweep VGS at |VDS| = 0.9 V and write one CSV a device and corner."""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

# ------------------------------------------------------------------ settings
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
TEMPERATURE = {"tt": 27, "ss": -20, "ff": 85}
WIDTH = 2.0
VDS = 0.9
VGS_MAX = 1.8
VGS_STEP = 0.01

DEVICES = {
    "sky130_fd_pr__nfet_01v8":     (+1, [0.15, 0.5, 1, 2, 4]),
    "sky130_fd_pr__pfet_01v8":     (-1, [0.15, 0.5, 1, 2, 4]),
    "sky130_fd_pr__nfet_01v8_lvt": (+1, [0.15, 0.5, 1, 2, 4]),
    "sky130_fd_pr__pfet_01v8_lvt": (-1, [0.35, 0.5, 1, 2, 4]),
}

# id_per_w in A/um, ft in Hz
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft"]


# ------------------------------------------------------------------ deck
def deck(device, sign, lengths, corner, data_file):
    library = os.path.expandvars(LIBRARY)
    junction = f"ad={0.29 * WIDTH:.4g} as={0.29 * WIDTH:.4g} " \
               f"pd={2 * (WIDTH + 0.29):.4g} ps={2 * (WIDTH + 0.29):.4g}"
    lines = [f"* gm/ID sweep {device} {corner}",
             f".lib {library} {corner}",
             f".temp {TEMPERATURE[corner]}",
             "vg g 0 0"]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 {device} w={WIDTH} l={length} nf=1 {junction}")
        instance = f"@m.xm{index}.m{device}"
        vectors += [f"i(vd{index})", f"{instance}[gm]", f"{instance}[gds]", f"{instance}[cgg]"]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "save " + " ".join(vectors),
              f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
              f"wrdata {data_file} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ run
def table(device, corner, work):
    sign, lengths = DEVICES[device]
    data_file = os.path.join(work, f"{device}_{corner}.data")
    deck_file = os.path.join(work, f"{device}_{corner}.sp")
    with open(deck_file, "w") as handle:
        handle.write(deck(device, sign, lengths, corner, data_file))

    result = subprocess.run(["ngspice", "-b", deck_file], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data_file):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {device} at {corner}")

    data = np.atleast_2d(np.loadtxt(data_file))
    points = round(VGS_MAX / VGS_STEP) + 1
    if data.shape != (points, 1 + 4 * len(lengths)):
        raise RuntimeError(f"incomplete sweep of {device} at {corner}")
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        current, gm, gds, cgg = (np.abs(data[:, 1 + 4 * index + k]) for k in range(4))
        valid = (vgs > 0) & (current > 1e-12) & (gds > 0) & (cgg > 0)
        for point in np.flatnonzero(valid):
            rows.append((length, vgs[point], current[point] / WIDTH,
                         gm[point] / current[point], gm[point] / gds[point],
                         gm[point] / (2 * np.pi * cgg[point])))
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"],
                        choices=sorted(TEMPERATURE))
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        for corner in arguments.corners:
            for device in DEVICES:
                try:
                    rows = table(device, corner, work)
                except (RuntimeError, ValueError, OSError) as error:
                    print(error, file=sys.stderr)
                    return 1
                if rows.size == 0:
                    print(f"empty table for {device} at {corner}", file=sys.stderr)
                    return 1
                stem = device.removeprefix("sky130_fd_pr__")
                name = os.path.join(arguments.out, f"{stem}_{corner}.csv")
                np.savetxt(name, rows, delimiter=",", header=",".join(COLUMNS),
                           comments="", fmt="%.6g")
                print(f"{name}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
