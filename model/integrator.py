# ============================================================================
# integrator.py -- first-integrator part of the model's characterisation
# ============================================================================
"""Block simulations of the first integrator for the modulator model.

Each deck is written into the run folder with the corner's header and the
cells' netlist included, and run by ngspice in batch. The parameters are
those of sd2_model.sv: the packet of each half against vin, the signed pole,
the settling residue against the out1 jump, the noise of one packet and the
resonator coefficient g.
"""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))
import ngspice  # noqa: E402

GAIN_A = measure.GAIN_A
VREF_V = measure.VREF_V
# the settling bench's own parent file holds the cell by its schematic; the
# netlist of the run holds it extracted
OWN_CELL_INCLUDE = re.compile(r"^\.include\s+ip/integrator1\.spice\s*$", re.IGNORECASE)


class CharacteriseError(Exception):
    pass


# ---------------------------------------------------------------- decks
def write_deck(source, folder, name, replace=None):
    """Copy a deck into the run folder below the corner's header and netlist,
    with the project's includes made absolute and its markers replaced."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CharacteriseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(os.path.join(ROOT, source)) as handle:
        text = handle.read()
    for marker, value in (replace or {}).items():
        if text.count(marker) != 1:
            raise CharacteriseError(f"{source} holds {marker} {text.count(marker)} times")
        text = text.replace(marker, value)
    lines = text.splitlines()
    if not lines:
        raise CharacteriseError(f"{source} is empty")
    body = []
    for line in lines[1:]:
        if OWN_CELL_INCLUDE.match(line):
            continue
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        body.append(line)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def run_decks(paths):
    """Runs decks side by side, at most one per CPU of the bench; their logs
    in order, or an error once all have ended."""
    try:
        return ngspice.run_all(paths)
    except ngspice.RunError as error:
        raise CharacteriseError(str(error)) from None


def figure(text, name):
    """The value printed as 'name = number', once."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise CharacteriseError(f"{len(values)} values of {name}, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise CharacteriseError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{name} is not finite")
    return value


# ---------------------------------------------------------------- schedule
PERIOD_S = 3906.25e-9
EDGE_S = 5e-9
MARGIN_S = 10e-9
LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)
FIRST_PERIOD = 4
POLE_PERIODS = 8
RELEASE = 0.45                # of a period, reset release after its start


class Schedule:
    """Packets: at period P, reset from P - 1/4 to P + 0.45, vin at its level
    from P - 1/4, the bit set for A's packet in phase 2 of P and B's in
    phase 1 of P + 1. out1 is read at the ends of phase 1 of P (y1 = 0),
    phase 2 of P (after A) and phase 1 of P + 1 (after B).

    Reset is held until late in phase 1 because B's packet of that phase,
    left from the last setting, is dumped through the reset switch. At ss
    the OTA had not finished it a quarter into the phase, and the rest
    reached Ci1 as 7 mV of y1 after the release.

    Pole: reset at P, one preset bit, then alternating bits from 1, with
    out1 read at the end of every phase 1 from P + 1 on.

    The packets and the pole are run as two decks, each from period 4 and
    each stopping at its last reading."""

    def __init__(self, packets=True, poles=True):
        if not (packets or poles):
            raise CharacteriseError("a schedule needs packets or poles")
        self.packets = []
        period = FIRST_PERIOD
        if packets:
            for bit in (1, 0):
                for level in LEVELS:
                    self.packets.append((period, bit, level))
                    period += 2
        self.poles = []
        if poles:
            for preset in (0, 1):
                self.poles.append((period, preset))
                period += POLE_PERIODS + 2
        self.stop_s = (period - 0.5) * PERIOD_S

    def resets(self):
        starts = [period for period, _, _ in self.packets] + [period for period, _ in self.poles]
        return [(max(0.0, (period - 0.25) * PERIOD_S) if period != FIRST_PERIOD else 0.0,
                 (period + RELEASE) * PERIOD_S) for period in starts]

    def bits(self):
        """(time, bit) changes of the decision, 20 ns after phase 1 falls."""
        changes = []
        for period, bit, _ in self.packets:
            changes.append(((period + 0.5) * PERIOD_S + 20e-9, bit))
        for period, preset in self.poles:
            changes.append(((period + 0.5) * PERIOD_S + 20e-9, preset))
            for index in range(POLE_PERIODS + 1):
                changes.append(((period + 1.5 + index) * PERIOD_S + 20e-9, 1 - index % 2))
        return changes

    def levels(self):
        changes = [((period - 0.25) * PERIOD_S, level) for period, _, level in self.packets]
        if self.poles:
            changes.append(((self.poles[0][0] - 0.25) * PERIOD_S, 0.0))
        return changes

    def sources(self, vdd_expression="vdd", vcm_expression="vcm"):
        lines = [".param per=3906.25n"]
        lines.append(step_source("vvin", "vin_source", self.levels(), lambda level: f"{{{vcm_expression}+({level})}}"))
        resets = []
        for start, stop in self.resets():
            resets.append((start, 1))
            resets.append((stop, 0))
        lines.append(step_source("vrst", "rst_source", resets, lambda on: f"{{{vdd_expression}*{on}}}"))
        bits = self.bits()
        lines.append(step_source("vq", "q_source", bits, lambda bit: f"{{{vdd_expression}*{bit}}}", initial=0))
        lines.append(step_source("vqb", "qb_source", bits, lambda bit: f"{{{vdd_expression}*{1 - bit}}}", initial=0))
        return "\n".join(lines)


def step_source(name, node, changes, value, initial=None):
    """A PWL source that holds each value and moves in 5 ns at each change."""
    changes = sorted(changes)
    first = initial if initial is not None else changes[0][1]
    points = [f"0 {value(first)}"]
    current = first
    for time, new in changes:
        if time <= 0:
            points = [f"0 {value(new)}"]
            current = new
            continue
        points.append(f"{time:.6e} {value(current)}")
        points.append(f"{time + EDGE_S:.6e} {value(new)}")
        current = new
    text = f"{name:9s} {node:13s} 0      pwl("
    return text + "\n+ ".join(" ".join(points[index:index + 4]) for index in range(0, len(points), 4)) + ")"


# ---------------------------------------------------------------- packets
def read_at(waves, node, times):
    return measure.sample(measure.column(waves, "time"), measure.column(waves, node), times)


def packet_rows(waves, schedule):
    """Rows of (bit, x, packet of A, packet of B) in y1 volts.

    out1 - out1_reset is +y1 after A's packet and -y1 after B's."""
    rows = []
    for period, bit, level in schedule.packets:
        times = np.array([period + 0.5, period + 1.0, period + 1.5]) * PERIOD_S - MARGIN_S
        reset, after_a, after_b = read_at(waves, "v(out1)", times)
        vin, vcm = (float(read_at(waves, node, [times[1]])[0]) for node in ("v(vin_source)", "v(vcm_source)"))
        if abs(vin - vcm - level) > 1e-3:
            raise CharacteriseError(f"vin - vcm is {vin - vcm:.4f} V where {level} V was set")
        y1_a = after_a - reset
        y1_b = -(after_b - reset)
        rows.append((bit, vin - vcm, y1_a, y1_b - y1_a))
    return rows


def fit_packets(rows, levels=len(LEVELS)):
    """Cubic in x of each half's packet, for each bit."""
    terms = {}
    for bit in (0, 1):
        chosen = [row for row in rows if row[0] == bit]
        if len(chosen) != levels:
            raise CharacteriseError(f"{len(chosen)} packet rows for bit {bit}, {levels} expected")
        x = np.array([row[1] for row in chosen])
        expected = GAIN_A * (x - VREF_V * (1 if bit else -1))
        total = np.array([row[2] + row[3] for row in chosen])
        if np.max(np.abs(total - 2 * expected)) > 0.05 * GAIN_A * VREF_V:
            raise CharacteriseError(f"bit {bit}: a period's packets far from 2 a (x -/+ Vref)")
        for half, index in (("a", 2), ("b", 3)):
            steps = np.array([row[index] for row in chosen])
            if np.max(np.abs(steps - expected)) > 0.1 * GAIN_A * VREF_V:
                raise CharacteriseError(f"half {half}, bit {bit}: packets far from a (x -/+ Vref)")
            coefficients = np.polyfit(x, steps, 3)[::-1]
            for order, value in enumerate(coefficients):
                terms[f"step_{half}{bit}_c{order}"] = float(value)
    return terms


# ---------------------------------------------------------------- pole
def pole_error(waves, schedule):
    """Loss of y1 per period, positive for a leak."""
    trajectories = []
    for period, _ in schedule.poles:
        times = (period + 1.5 + np.arange(POLE_PERIODS + 1)) * PERIOD_S - MARGIN_S
        # out1 = c - y1 at the end of phase 1
        trajectories.append(-read_at(waves, "v(out1)", times))
    measure.check_packets(trajectories[0][0] - trajectories[1][0], 4, "presets")
    return -measure.pole_error_pct(trajectories[0] - trajectories[1]) / 100


# ---------------------------------------------------------------- settling
def settling_residue(fast, slow):
    """s1 and s3 of residue(J) = s1 J + s3 J^3, the error of y1 at the end of
    a transfer against J, the sum of y1 before and after it (the jump of out1
    across the reversal).

    The first value of each run is out1 just after reset (y1 = 0); after it
    the transfers alternate B (out1 - c = -y1) and A (+y1). The error does
    not build up from transfer to transfer, so it is fitted as it stands."""
    count = min(len(fast), len(slow))
    if count < 5:
        raise CharacteriseError("too few transfers for the settling residue")
    sign = np.array([-1.0 if index % 2 == 0 else 1.0 for index in range(count)])
    y_fast = sign * (fast[:count] - fast[0])
    y_slow = sign * (slow[:count] - slow[0])
    error = (y_fast - y_slow)[1:]
    jump = y_slow[1:] + y_slow[:-1]
    design = np.column_stack([jump, jump ** 3])
    (linear, cubic), *_ = np.linalg.lstsq(design, error, rcond=None)
    return float(linear), float(cubic)


# ---------------------------------------------------------------- all of it
# The packets hold the model's offsets and harmonics to microvolts, so they
# run at reltol = 1e-5 with the default solver. KLU moved their second-order
# terms by a few microvolts, enough to shift the model's HD2 by 1.3 dB. The
# pole, a slope over many periods, runs at 1e-3 with KLU, which moves it by
# at most 2.2e-5 per period from 1e-4.
RESONATOR_LEVELS = {"p02": 0.2, "m02": -0.2}
PACKET_OPTIONS = ".options reltol=1e-5"
POLE_OPTIONS = ".options reltol=1e-3 klu"


def schedule_deck(folder, name, schedule, options):
    return write_deck("model/decks/integrator1_model.sp", folder, f"{name}.sp",
                      {"*SOURCES*": schedule.sources(), "*STOP*": f"{schedule.stop_s:.6e}",
                       "*OPTIONS*": options, "*WAVES*": f"{name}.txt"})


def characterise_integrator(folder):
    """The first integrator's parameters; the five decks run side by side."""
    packets, poles = Schedule(poles=False), Schedule(packets=False)
    decks = [
        schedule_deck(folder, "integrator1_packets", packets, PACKET_OPTIONS),
        schedule_deck(folder, "integrator1_pole", poles, POLE_OPTIONS),
        write_deck("model/decks/integrator1_settling.sp", folder, "integrator1_settling.sp"),
        write_deck("benches/integrator1_noise.sp", folder, "integrator1_noise.sp"),
        write_deck("model/decks/integrator1_resonator.sp", folder, "integrator1_resonator.sp"),
    ]
    logs = run_decks(decks)

    parameters = {}
    waves = measure.read_waves(os.path.join(folder, "integrator1_packets.txt"))
    parameters.update(fit_packets(packet_rows(waves, packets)))
    waves = measure.read_waves(os.path.join(folder, "integrator1_pole.txt"))
    parameters["pole_error"] = pole_error(waves, poles)

    fast = measure.transfer_ends(measure.read_waves(os.path.join(folder, "settling_fast.txt")))
    slow = measure.transfer_ends(measure.read_waves(os.path.join(folder, "settling_slow.txt")))
    parameters["settle_linear"], parameters["settle_cubic"] = settling_residue(fast, slow)

    parameters["packet_noise_uv"] = figure(logs[3], "packet_noise_uv")

    values = measure.resonator_values(folder, RESONATOR_LEVELS)
    parameters["resonator_g"] = float(np.mean(list(values.values())))
    return parameters


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        parameters = characterise_integrator(folder)
    except (CharacteriseError, measure.MeasureError) as error:
        print(f"integrator.py: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
