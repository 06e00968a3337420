# ============================================================================
# modulator_dc.py -- runs the modulator_dc deck at the run's level
# ============================================================================
"""Command of the modulator_dc bench.

Writes benches/modulator_dc.sp at $SIGNOFF_LEVEL below the run's header and
netlist into $SIGNOFF_DIR, runs it through the deck store, so that a run
that model_agreement makes at the same corner and level is simulated once
(model/deckstore.py), and prints the deck's own figures and those of
`measure.py density`.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench  # noqa: E402
import integrator  # noqa: E402
import measure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "modulator_dc.sp")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def deck_figure_names(text):
    """What the deck prints: the names of its meas lines and its echoes."""
    return (re.findall(r"^\s*meas\s+\w+\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)
            + re.findall(r'^\s*echo\s+"(\w+)\s*=', text, re.MULTILINE | re.IGNORECASE))


def deck_figures(log, names):
    """The deck's figures from its log, each printed once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", log, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"{len(values)} values of {name} in the ngspice log, one expected")
        found[name] = float(values[0])
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    level = os.environ.get("SIGNOFF_LEVEL")
    if not folder or not level:
        print("modulator_dc.py: SIGNOFF_DIR and SIGNOFF_LEVEL must be set", file=sys.stderr)
        return 2
    try:
        path = bench.modulator_deck(os.path.abspath(folder), float(level))
        log, = integrator.run_decks([path], slots=1)
        with open(DECK) as handle:
            names = deck_figure_names(handle.read())
        for name, value in deck_figures(log, names).items():
            print(f"{name} = {value:.6g}")
        measure.run_density(os.path.abspath(folder))
    except (integrator.CharacteriseError, measure.MeasureError, ValueError) as error:
        print(f"modulator_dc.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
