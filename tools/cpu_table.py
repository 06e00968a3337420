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
    ("model characterisations", r"/model_sine/|/model_agreement/|/model_record/"),
    ("offset samples", r"/integrator1_offset/"),
    ("faults", r"/faults?/"),
    ("decimator flow", r"decimator_flow|/flow/|openroad|yosys"),
    ("decimator bench", r"decimator_bench"),
    ("other spec runs", r"/spec/"),
    ("DRC, LVS and extraction", r"/cells/|/drc|/lvs|netgen|klayout|magic.*signoff"),
    ("layout and tables", r"build/layout|gmid|layout/"),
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
    parser.add_argument("table", help="CSV written by tools/cpu_watch.py")
    arguments = parser.parse_args()
    totals, counts, others = defaultdict(float), defaultdict(int), defaultdict(float)
    with open(arguments.table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"cpu_table.py: {arguments.table} holds no process", file=sys.stderr)
        return 1
    for row in rows:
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
    for folder, seconds in sorted(others.items(), key=lambda item: -item[1])[:10]:
        print(f"other: {seconds / 60:.2f} min in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
