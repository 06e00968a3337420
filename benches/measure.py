# ============================================================================
# measure.py -- figures from the benches' waveform files
# ============================================================================
"""Post-processing of the modulator benches.

Each bench writes its waveforms with ngspice's wrdata (wr_singlescale and
wr_vecnames set) into its run folder, and signoff runs one subcommand of this
file after the deck. Every figure is printed as 'name = value'. Any missing,
empty or garbled input raises, so the run fails rather than printing a figure.
"""

import math
import os
import sys

import numpy as np

PERIODS_SETTLE = 32           # after reset; the loop is within its range by period 20
PERIODS_MEASURED = 512
FULL_SCALE_V = 0.8
VREF_V = 0.4
GAIN_A = 1.0 / 7.0            # Cs / Ci1 per half period
EDGE_MARGIN_S = 10e-9
BIT_MARGIN_S = 100e-9          # bit read before phase 1 begins
PACKET_TOLERANCE = 0.1         # of two reference packets, 2 a Vref
WRONG_PACKET_V = 10e-3         # a transfer this far off the fit is wrong

# resonator bench: out2 - vcm of each run, and the ends of phase 1 read
RESONATOR_LEVELS = {"p01": 0.1, "m01": -0.1, "p02": 0.2, "m02": -0.2}
RESONATOR_LEVEL_TOLERANCE_V = 1e-3
RESONATOR_LEAST_V = 10e-3
RESONATOR_ENDS = 5             # before the first delivery and after four


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_waves(path):
    """Columns of a wrdata file by vector name; the first is time."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform file") from None


# ---------------------------------------------------------------- edges and samples
def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the run")
    return np.interp(at, time, value)


def half_supply(waves):
    return 0.5 * float(np.max(column(waves, "v(vdd)")))


# ---------------------------------------------------------------- bitstream density
def triangular_density(bits):
    """Density of a 0/1 bitstream on the -1..+1 scale, triangular weights."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < 3:
        raise MeasureError("too few bits for a density")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bits must be 0 or 1")
    weights = np.bartlett(bits.size + 2)[1:-1]
    return float(np.sum(weights * (2 * bits - 1)) / np.sum(weights))


def error_pct(density, level):
    """|density - level| in percent of the 0.8 V full scale (level in units of Vref)."""
    return abs(density - level) * VREF_V / FULL_SCALE_V * 100


def modulator_bits(waves, settle=PERIODS_SETTLE, count=PERIODS_MEASURED):
    """The measured bits: one a period, read in the middle of phase 1."""
    time = column(waves, "time")
    half = half_supply(waves)
    clock = column(waves, "v(clk)")
    reset_end = crossings(time, column(waves, "v(rst)"), half, rising=False)
    if reset_end.size == 0:
        raise MeasureError("reset never ends")
    rises = crossings(time, clock, half, rising=True)
    rises = rises[rises > reset_end[-1]]
    if rises.size < 2:
        raise MeasureError("the clock does not run after reset")
    period = float(np.median(np.diff(rises)))
    needed = settle + count
    if rises.size < needed:
        raise MeasureError(f"{rises.size} periods after reset, {needed} needed")
    at = rises[settle:needed] + period / 4
    bit = sample(time, column(waves, "v(bit)"), at)
    return (bit > half).astype(int)


def lost_packets(waves):
    """Periods after reset in which ready never rose during phase 2, so A's
    reference switches stayed open and its packet was lost."""
    time = column(waves, "time")
    half = half_supply(waves)
    clock = column(waves, "v(clk)")
    ready = column(waves, "v(xdut.ready)")
    release = reset_release(waves)
    falls = crossings(time, clock, half, rising=False)
    rises = crossings(time, clock, half, rising=True)
    falls = falls[falls > release]
    checked = lost = 0
    for start in falls:
        later = rises[rises > start]
        if later.size == 0:
            break
        inside = (time > start) & (time < later[0])
        if not np.any(inside):
            raise MeasureError("no sample inside a phase 2")
        checked += 1
        if np.max(ready[inside]) < half:
            lost += 1
    if checked < PERIODS_SETTLE + PERIODS_MEASURED:
        raise MeasureError(f"{checked} whole phases 2 after reset, "
                           f"{PERIODS_SETTLE + PERIODS_MEASURED} needed")
    return lost, checked


def dc_level(waves):
    """Applied input as a fraction of the reference, from the bench's sources."""
    vin = float(np.mean(column(waves, "v(vin_source)")))
    vcm = float(np.mean(column(waves, "v(vcm_source)")))
    vref = 0.5 * float(np.mean(column(waves, "v(vrefp_source)") - column(waves, "v(vrefn_source)")))
    if vref <= 0:
        raise MeasureError("references are reversed or equal")
    return vin, (vin - vcm) / vref


# ---------------------------------------------------------------- first integrator
def phase_ends(waves, phase, margin=EDGE_MARGIN_S):
    """Ends of phase 1 or 2, taken 10 ns before the bench clock's edge.

    Coupling through the phase generator moves out1 a few ns before the
    switches open, and the simulator may step across the edge, so a sample at
    the phase's own edge would be interpolated across the switching."""
    time = column(waves, "time")
    clock = column(waves, "v(clk)")
    vdd = 2 * half_supply(waves)
    if phase == "p1":
        return crossings(time, clock, 0.9 * vdd, rising=False) - margin
    if phase == "p2":
        return crossings(time, clock, 0.1 * vdd, rising=True) - margin
    raise MeasureError(f"no phase {phase}")


def transfer_ends(waves):
    """out1 at the end of every transfer phase after reset, in time order."""
    ends = np.sort(np.concatenate([phase_ends(waves, "p1"), phase_ends(waves, "p2")]))
    ends = ends[ends > reset_release(waves)]
    return sample(column(waves, "time"), column(waves, "v(out1)"), ends)


def settling_error_pct(fast, slow, transfers):
    """Worst |fast - slow| over the first transfers, in percent of each step."""
    if len(fast) < transfers + 1 or len(slow) < transfers + 1:
        raise MeasureError("fewer transfers than the bench applies")
    worst = 0.0
    for index in range(1, transfers + 1):
        step = slow[index] - slow[index - 1]
        if abs(step) < 1e-3:
            raise MeasureError(f"transfer {index} moves out1 by less than 1 mV")
        worst = max(worst, abs(fast[index] - slow[index]) / abs(step) * 100)
    return worst


def offset_from_steps(before, after, vin_minus_vcm, gain=GAIN_A):
    """Input-referred offset (V) from out1 at the end of phase 1 before and
    after two periods of opposite bits (four packets of a (x + Vos))."""
    # out1 = vcm + Vos1 - y1 in phase 1
    step = -(after - before)
    return step / (4 * gain) - vin_minus_vcm


def pole_error_pct(difference):
    """Pole error per period from the difference of two y1 trajectories."""
    difference = np.asarray(difference, dtype=float)
    if difference.size < 8:
        raise MeasureError("too few periods for a pole")
    if np.any(np.sign(difference) != np.sign(difference[0])) or np.any(difference == 0):
        raise MeasureError("the trajectories cross")
    periods = np.arange(difference.size)
    slope = np.polyfit(periods, np.log(np.abs(difference)), 1)[0]
    return (math.exp(slope) - 1) * 100


def resonator_g(reference, driven, out2_minus_vcm):
    """Resonator coefficient g from out1 at the ends of phase 1 after reset,
    in a run with out2 at vcm and one with out2 held at vcm + out2_minus_vcm.

    Each phase 1 moves y1 by -g (out2 - vcm), so out1 = vcm - y1 moves by
    +g (out2 - vcm) a period against the reference. Ci1's pole p = 1 + e
    scales the earlier steps as well, so the difference after k periods is

        d[k] = d[0] p^k + g (out2 - vcm) (k + e k (k - 1) / 2 + ...)

    and the first step, the linear and the quadratic term of a fit together,
    holds no e."""
    reference = np.asarray(reference, dtype=float)
    driven = np.asarray(driven, dtype=float)
    if reference.shape != driven.shape or reference.ndim != 1:
        raise MeasureError("the two runs hold different numbers of periods")
    if reference.size < 4:
        raise MeasureError("too few periods for g")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(driven))):
        raise MeasureError("out1 is not finite")
    if not abs(out2_minus_vcm) >= RESONATOR_LEAST_V:
        raise MeasureError(f"out2 - vcm = {out2_minus_vcm * 1e3:.3f} mV is too small for g")
    periods = np.arange(reference.size)
    quadratic, linear, _ = np.polyfit(periods, driven - reference, 2)
    return (linear + quadratic) / out2_minus_vcm


def check_packets(measured, packets, what):
    """A step of out1 that should be the given number of reference packets
    (a Vref each, signed); an integrator that does not integrate fails here."""
    expected = packets * GAIN_A * VREF_V
    if abs(measured - expected) > PACKET_TOLERANCE * abs(expected):
        raise MeasureError(f"{what}: out1 moved {measured * 1e3:.1f} mV, "
                           f"{expected * 1e3:.1f} mV expected from the reference packets")


def reset_release(waves):
    time = column(waves, "time")
    releases = crossings(time, column(waves, "v(rst)"), half_supply(waves), rising=False)
    if releases.size != 1:
        raise MeasureError(f"{releases.size} reset releases, 1 expected")
    return releases[0]


def phase1_ends_after_reset(waves, count):
    """out1 at the first count ends of phase 1 after reset is released."""
    ends = phase_ends(waves, "p1")
    ends = ends[ends > reset_release(waves)]
    if ends.size < count:
        raise MeasureError(f"{ends.size} ends of phase 1 after reset, {count} needed")
    return sample(column(waves, "time"), column(waves, "v(out1)"), ends[:count])


# ---------------------------------------------------------------- feedback packets
def integrator_halves(waves, start=None, periods=PERIODS_SETTLE + PERIODS_MEASURED, node="v(xdut.out1)",
                      margin=EDGE_MARGIN_S, bit_margin=BIT_MARGIN_S):
    """y1 = out1 - vcm at the end of both phases, and the bit, of every period
    after start (the reset release unless given).

    Period k runs from its phase 1 to the k-th rising clock edge after start.
    Its bit is the comparator's decision, read 100 ns before that edge: A
    took its packet from it in phase 2, and B takes it in phase 1 of period
    k + 1."""
    time = column(waves, "time")
    out1 = column(waves, node)
    bit = column(waves, "v(bit)")
    if start is None:
        start = reset_release(waves)
    ends1 = phase_ends(waves, "p1", 0.0)
    ends2 = phase_ends(waves, "p2", 0.0)
    ends1, ends2 = ends1[ends1 > start], ends2[ends2 > start]

    # a start in phase 2 leaves the first edge without its phase 1
    if ends2.size and (ends1.size == 0 or ends2[0] < ends1[0]):
        ends2 = ends2[1:]
    if ends2.size < periods:
        raise MeasureError(f"{ends2.size} periods after {start * 1e6:.3f} us, {periods} needed")
    ends2 = ends2[:periods]
    ends1 = ends1[:periods]
    after_previous = np.concatenate([[start], ends2[:-1]])
    if ends1.size < periods or np.any(ends1 >= ends2) or np.any(ends1 <= after_previous):
        raise MeasureError("the clock edges do not alternate")

    half = half_supply(waves)
    return {"y1a": sample(time, out1, ends1 - margin) - half,
            "y1b": sample(time, out1, ends2 - margin) - half,
            "bit": (sample(time, bit, ends2 - bit_margin) > half).astype(float),
            "ends1": ends1, "ends2": ends2}


def fit(target, columns):
    """Least-squares fit; the coefficients and what it leaves."""
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients, target - matrix @ coefficients


def dc_terms(bit, y1):
    return [np.ones_like(y1), bit, y1, y1 ** 2, y1 ** 3, bit * y1]


def packet_fit(target, bit, columns, what):
    """Residuals of one half's transfers from a fit made twice, the second
    time without the transfers more than WRONG_PACKET_V off the first. A
    wrong packet is 2 a Vref off, so the first fit bends towards it.

    A DC input can hold the loop in a short limit cycle, where the terms are
    not independent and the bit's coefficient means nothing, so the size of
    the packet is taken from the transfers of either bit instead."""
    ones, zeros = target[bit > 0.5], target[bit < 0.5]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(f"{what}: the bit never changes")
    # the packets of bits 1 and 0 lie 2 a Vref apart
    check_packets(abs(float(np.median(ones) - np.median(zeros))), 2, f"{what} packet")

    # Scaled columns and a cut at 1e-6 of the largest singular value keep
    # nearly dependent terms from fitting microvolts with huge coefficients.
    matrix = np.column_stack([np.asarray(term, dtype=float) for term in columns])
    matrix = matrix / np.maximum(np.max(np.abs(matrix), axis=0), 1e-12)
    first = target - matrix @ np.linalg.lstsq(matrix, target, rcond=1e-6)[0]
    kept = np.abs(first) <= WRONG_PACKET_V
    if np.count_nonzero(kept) < target.size // 2:
        raise MeasureError(f"{what}: {np.count_nonzero(~kept)} of {target.size} transfers "
                           f"lie more than {WRONG_PACKET_V * 1e3:g} mV from the first fit")
    return target - matrix @ np.linalg.lstsq(matrix[kept], target[kept], rcond=1e-6)[0]


def wrong_packets(waves, start=None, periods=PERIODS_SETTLE + PERIODS_MEASURED):
    """Transfers of the first integrator more than WRONG_PACKET_V from the
    packet fitted to the bit and the previous half's y1, in both halves.

    The integrating capacitor is reversed between the halves, so

        end of phase 1:  y1a[k] = -y1b[k-1] + terms(bit[k-1], y1b[k-1])
        end of phase 2:  y1b[k] = -y1a[k]   + terms(bit[k],   y1a[k])

    The DC input folds into the constant. Returns the count, the number of
    transfers checked, the largest residual among the transfers not counted
    and the wrong transfers as (clock edge ending the phase, phase, residual)."""
    r = integrator_halves(waves, start, periods)
    i = np.arange(1, periods)
    first = packet_fit(r["y1a"][i] + r["y1b"][i - 1], r["bit"][i - 1],
                       dc_terms(r["bit"][i - 1], r["y1b"][i - 1]), "phase 1")
    second = packet_fit(r["y1b"][i] + r["y1a"][i], r["bit"][i],
                        dc_terms(r["bit"][i], r["y1a"][i]), "phase 2")
    residual = np.column_stack([first, second]).ravel()
    wrong = np.abs(residual) > WRONG_PACKET_V
    ends = np.column_stack([r["ends1"][i], r["ends2"][i]]).ravel()
    found = [(float(ends[index]), int(index % 2) + 1, float(residual[index])) for index in np.nonzero(wrong)[0]]
    largest = float(np.max(np.abs(residual[~wrong]))) if np.any(~wrong) else 0.0
    return int(np.count_nonzero(wrong)), residual.size, largest, found


# ---------------------------------------------------------------- swing
def settled_extremes(waves, node):
    """Lowest and highest settled value of a node over the measured periods,
    read at the end of every phase."""
    time = column(waves, "time")
    rises = crossings(time, column(waves, "v(clk)"), half_supply(waves), rising=True)
    rises = rises[rises > reset_release(waves)]
    needed = PERIODS_SETTLE + PERIODS_MEASURED
    if rises.size < needed:
        raise MeasureError(f"{rises.size} periods after reset, {needed} needed")
    period = float(np.median(np.diff(rises)))
    start, stop = rises[PERIODS_SETTLE], min(rises[needed - 1] + period, time[-1])
    ends = np.concatenate([phase_ends(waves, "p1"), phase_ends(waves, "p2")])
    ends = ends[(ends > start) & (ends < stop)]
    values = sample(time, column(waves, node), ends)
    return float(values.min()), float(values.max())


# ---------------------------------------------------------------- subcommands
def run_density(folder):
    waves = read_waves(os.path.join(folder, "modulator.txt"))
    vin, level = dc_level(waves)
    density = triangular_density(modulator_bits(waves))
    print(f"vin = {vin:.6f}")
    print(f"level = {level:.6f}")
    print(f"density = {density:.6f}")
    print(f"error_pct = {error_pct(density, level):.6f}")
    lost, checked = lost_packets(waves)
    print(f"phases_checked = {checked}")
    print(f"lost_packets = {lost}")
    wrong, checked, largest, _ = wrong_packets(waves)
    print(f"transfers_checked = {checked}")
    print(f"wrong_packets = {wrong}")
    print(f"packet_residual_mv = {largest * 1e3:.4f}")
    for node in ("out1", "out2"):
        low, high = settled_extremes(waves, f"v(xdut.{node})")
        print(f"{node}_min = {low:.6f}")
        print(f"{node}_max = {high:.6f}")


def run_settling(folder):
    fast = transfer_ends(read_waves(os.path.join(folder, "settling_fast.txt")))
    slow = transfer_ends(read_waves(os.path.join(folder, "settling_slow.txt")))
    print(f"error_pct = {settling_error_pct(fast, slow, 6):.6f}")


def run_offset(folder):
    offsets = []
    for order in ("10", "01"):
        waves = read_waves(os.path.join(folder, f"offset_{order}.txt"))
        x = float(np.mean(column(waves, "v(vin_source)") - column(waves, "v(vcm_source)")))
        out1 = phase1_ends_after_reset(waves, 3)
        # the first bit's two packets move out1 by 2 a Vref, up for bit 1
        check_packets(out1[1] - out1[0], 2 if order == "10" else -2, f"bits {order}")
        offsets.append(offset_from_steps(out1[0], out1[2], x))
        print(f"offset_{order}_mv = {offsets[-1] * 1e3:.6f}")
    print(f"offset_mv = {abs(np.mean(offsets)) * 1e3:.6f}")


def run_pole(folder):
    trajectories = []
    for preset in ("0", "1"):
        waves = read_waves(os.path.join(folder, f"pole_{preset}.txt"))
        # the first end follows reset, the second the preset bit
        trajectories.append(-phase1_ends_after_reset(waves, 66)[1:])
    # the presets 0 and 1 put y1 at +2 a Vref and -2 a Vref
    check_packets(trajectories[0][0] - trajectories[1][0], 4, "presets")
    error = pole_error_pct(trajectories[0] - trajectories[1])
    print(f"pole_signed_pct = {error:.6f}")
    print(f"pole_error_pct = {abs(error):.6f}")


def out2_level(waves):
    """out2 - vcm applied by the bench's sources."""
    return float(np.mean(column(waves, "v(out2_source)") - column(waves, "v(vcm_source)")))


def resonator_values(folder, levels):
    """g at each of the levels, by name, from the bench's waveform files."""
    def phase1_out1(name, level):
        waves = read_waves(os.path.join(folder, f"resonator_{name}.txt"))
        applied = out2_level(waves)
        if abs(applied - level) > RESONATOR_LEVEL_TOLERANCE_V:
            raise MeasureError(f"resonator_{name}: out2 - vcm = {applied * 1e3:.3f} mV, "
                               f"{level * 1e3:.0f} mV expected")
        out1 = phase1_ends_after_reset(waves, RESONATOR_ENDS)
        # bits 1, 0, 1, ... from the release: out1 steps up and down by 2 a Vref
        for index in range(RESONATOR_ENDS - 1):
            check_packets(out1[index + 1] - out1[index], 2 if index % 2 == 0 else -2,
                          f"resonator_{name} period {index + 1}")
        return out1, applied

    reference, _ = phase1_out1("0", 0.0)
    values = {}
    for name, level in levels.items():
        driven, applied = phase1_out1(name, level)
        values[name] = resonator_g(reference, driven, applied)
    return values


def run_resonator(folder):
    values = resonator_values(folder, RESONATOR_LEVELS)
    for name, value in values.items():
        print(f"g_{name} = {value:.6e}")
    print(f"g_min = {min(values.values()):.6e}")
    print(f"g_max = {max(values.values()):.6e}")


SINE_POINTS = 4096
SINE_BIN = 7
SINE_SETTLE = 64              # periods of benches/modulator_sine.sp before its record


def run_sine(folder):
    """Spectrum of the transistor modulator's record, with the model's code."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
    import spectrum
    waves = read_waves(os.path.join(folder, "modulator.txt"))
    bits = modulator_bits(waves, SINE_SETTLE, SINE_POINTS)
    with open(os.path.join(folder, "sine_bits.txt"), "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in bits))
    try:
        # the short record keeps the narrowest exact windows
        figures = spectrum.spectral_figures(bits, 256e3, SINE_BIN, 1e3, dc_bins=spectrum.RECORD_DC_BINS,
                                            tone_bins=spectrum.RECORD_TONE_BINS)
    except spectrum.SpectrumError as error:
        raise MeasureError(str(error)) from None
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
    for node in ("out1", "out2"):
        values = column(waves, f"v(xdut.{node})")
        print(f"{node}_min = {float(values.min()):.6f}")
        print(f"{node}_max = {float(values.max()):.6f}")


COMMANDS = {"density": run_density, "sine": run_sine, "settling": run_settling, "offset": run_offset, "pole": run_pole,
            "resonator": run_resonator}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        COMMANDS[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
