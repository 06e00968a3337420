#!/usr/bin/env python3
# ============================================================================
# cpu_watch.py -- processor time of every run, sampled from /proc
# ============================================================================
"""Samples /proc while a CI run or a sign-off run goes on and keeps, for
every process of the listed tools, the last user plus system time seen,
with its working folder and command line. The table is written on every
pass, so it survives the end of the run. A process that lives less than one
sampling interval can be missed; the count of processes seen is printed.

    python3 tools/cpu_watch.py --out build/cpu.csv --until-file build/cpu.stop
"""

import argparse
import csv
import os
import time

# the shell scripts magic and netgen run magicexec and netgenexec
TOOLS = ("ngspice", "iverilog", "vvp", "openroad", "yosys", "yosys-abc", "magicexec", "netgenexec",
         "klayout", "python3", "python", "sta", "make", "bash", "sh", "tclsh")


def read_process(pid, ticks):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # utime and stime are fields 14 and 15 of stat, 12 and 13 after the name
    seconds = (int(fields[11]) + int(fields[12])) / ticks
    folder = os.readlink(f"/proc/{pid}/cwd")
    with open(f"/proc/{pid}/cmdline", "rb") as handle:
        command = handle.read().replace(b"\0", b" ").decode(errors="replace").strip()
    return name, seconds, folder, command


def write(path, seen):
    temporary = path + ".part"
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "name", "cpu_s", "folder", "command"])
        for pid, (name, seconds, folder, command) in sorted(seen.items()):
            writer.writerow([pid, name, f"{seconds:.2f}", folder, command])
    os.replace(temporary, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--until-file", required=True, help="stop once this file exists")
    parser.add_argument("--interval", type=float, default=0.5)
    arguments = parser.parse_args()
    ticks = os.sysconf("SC_CLK_TCK")
    own = os.getpid()
    seen = {}
    while not os.path.exists(arguments.until_file):
        for entry in os.listdir("/proc"):
            if not entry.isdigit() or int(entry) == own:
                continue
            try:
                record = read_process(entry, ticks)
            except (OSError, ValueError, IndexError):
                continue
            if record[0] in TOOLS:
                seen[int(entry)] = record
        write(arguments.out, seen)
        time.sleep(arguments.interval)
    write(arguments.out, seen)
    print(f"cpu_watch.py: {len(seen)} processes seen")


if __name__ == "__main__":
    main()
