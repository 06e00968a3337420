#!/usr/bin/env python3
# ============================================================================
# cpu_table.py -- processor time of a CI run by kind of run
# ============================================================================
"""Sums the table of tools/cpu_watch.py by kind of run and prints it as a
Markdown table for the README. Every process is given one kind by the
folder that it ran in and its command line; one that fits no kind is
listed under 'other' with its folder, so nothing is dropped."""

import argparse
import csv
import re
import sys
from collections import defaultdict

# first match wins
KINDS = [
    ("transistor modulator runs", r"/modulator_dc/|/transistors_[+-]"),
    ("model characterisations", r"/model_sine/|/modulator_agreement/|/model_record/"),
    ("offset samples", r"/integrator1_offset/"),
    ("faults", r"/faults?/|/var/tmp/signoff-"),
    ("decimator flow", r"decimator_flow|/flow/|openroad|yosys"),
    ("decimator bench", r"decimator_bench"),
    ("other spec runs", r"/spec/"),
    ("DRC, LVS and extraction", r"/cells/|/drc|/lvs|netgen|klayout|magic.*signoff"),
    ("layout and tables", r"build/layout|gmid|layout/|sky130_fd_pr__\w+_(tt|ss|ff)\.sp"),
    ("unit tests", r"pytest"),
]


def kind_of(row):
    text = f"{row['folder']} {row['command']}"
    for kind, pattern in KINDS:
        if re.search(pattern, text):
            return kind
    return "other"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("tables", nargs="+", help="CSV files written by tools/cpu_watch.py")
    parser.add_argument("--skip", action="append", default=[],
                        help="leave out processes whose folder starts with this (repeatable)")
    arguments = parser.parse_args()
    totals, counts, others = defaultdict(float), defaultdict(int), defaultdict(float)
    # a process seen by two watchers counts once, at its larger reading
    latest = {}
    for table in arguments.tables:
        with open(table, newline="") as handle:
            for row in csv.DictReader(handle):
                if row["pid"] not in latest or float(row["cpu_s"]) > float(latest[row["pid"]]["cpu_s"]):
                    latest[row["pid"]] = row
    rows = list(latest.values())
    if not rows:
        print("cpu_table.py: the tables hold no process", file=sys.stderr)
        return 1
    skipped = 0
    for row in rows:
        if any(row["folder"].startswith(prefix) for prefix in arguments.skip):
            skipped += 1
            continue
        kind = kind_of(row)
        seconds = float(row["cpu_s"])
        totals[kind] += seconds
        if row["name"] == "ngspice":
            counts[kind] += 1
        if kind == "other":
            others[row["folder"]] += seconds
    print("| Kind of run | ngspice runs | CPU minutes |")
    print("|---|---|---|")
    for kind, _ in KINDS + [("other", "")]:
        if kind in totals:
            print(f"| {kind} | {counts[kind]} | {totals[kind] / 60:.1f} |")
    print(f"| total | {sum(counts.values())} | {sum(totals.values()) / 60:.1f} |")
    if skipped:
        print(f"cpu_table.py: {skipped} processes left out by --skip", file=sys.stderr)
    for folder, seconds in sorted(others.items(), key=lambda item: -item[1])[:10]:
        print(f"other: {seconds / 60:.2f} min in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
