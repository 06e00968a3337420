# ============================================================================
# test_packets.py -- feedback packets of the first integrator
# ============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
from test_measure import PERIOD, VDD, clock_and_reset, integrator_waves, write_waves  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIODS = 4 + measure.PERIODS_SETTLE + 512 + 1
PACKET_V = 2 * 0.4 / 7
# an irrational level keeps the loop out of a short limit cycle
LEVEL = (5 ** 0.5 - 1) / 2


# ---------------------------------------------------------------- synthetic records
def first_order_decisions(level, periods):
    """Decisions of a first-order loop at a DC level, so both bits occur."""
    state, decisions = 0.0, []
    for _ in range(periods):
        decisions.append(state > 0)
        state += level - (1 if decisions[-1] else -1)
    return np.array(decisions)


def synthetic(periods=PERIODS, level=LEVEL, **changes):
    time, clock, reset = clock_and_reset(periods)
    out1, bit = integrator_waves(time, first_order_decisions(level, periods), level, **changes)
    return {"time": time, "v(clk)": clock, "v(rst)": reset, "v(vdd)": np.full_like(time, VDD),
            "v(bit)": bit, "v(xdut.out1)": out1}


def transfer_time(period, phase):
    """End of a phase, as wrong_packets gives it."""
    return (period + 0.5 * phase) * PERIOD


# ---------------------------------------------------------------- reading
def test_halves_are_read_at_the_ends_of_both_phases():
    decisions = first_order_decisions(LEVEL, PERIODS)
    waves = synthetic()
    halves = measure.integrator_halves(waves)
    assert halves["y1a"].size == measure.PERIODS_SETTLE + 512
    # period 0 ends at the first rising edge after the release at 4.25 periods
    assert halves["ends2"][0] == pytest.approx(5 * PERIOD, abs=100e-9)
    assert halves["ends1"][0] == pytest.approx(4.5 * PERIOD, abs=100e-9)
    assert np.array_equal(halves["bit"], decisions[4:4 + measure.PERIODS_SETTLE + 512].astype(float))

    # the phase 1 and 2 transfers of period 10 are B's and A's packets on y1
    gain, vref, x = 1 / 7, 0.4, 0.4 * LEVEL
    k = 10 - 4
    s = 2 * decisions[9:11] - 1.0
    assert halves["y1a"][k] + halves["y1b"][k - 1] == pytest.approx(-gain * (x - vref * s[0]))
    assert halves["y1b"][k] + halves["y1a"][k] == pytest.approx(gain * (x - vref * s[1]))


def test_clean_record_has_no_wrong_packet():
    wrong, checked, largest, found = measure.wrong_packets(synthetic())
    assert (wrong, checked, found) == (0, 2 * (measure.PERIODS_SETTLE + 512 - 1), [])
    assert largest < 1e-9


@pytest.mark.parametrize("phase", [1, 2])
def test_packet_from_the_wrong_reference_in_either_phase(phase):
    wrong, checked, largest, found = measure.wrong_packets(synthetic(flipped={(274, phase)}))
    assert wrong == 1
    assert found[0][0] == pytest.approx(transfer_time(274, phase), abs=100e-9)
    assert found[0][1] == phase
    assert abs(found[0][2]) == pytest.approx(PACKET_V, rel=1e-3)
    assert largest < 1e-6


@pytest.mark.parametrize("first, second", [((100, 1), (400, 2)), ((100, 2), (400, 1))])
def test_two_wrong_packets_in_either_order(first, second):
    wrong, _, _, found = measure.wrong_packets(synthetic(flipped={first, second}))
    assert wrong == 2
    assert [item[1] for item in found] == [first[1], second[1]]


@pytest.mark.parametrize("phase", [1, 2])
def test_packet_of_twice_the_charge(phase):
    wrong, _, _, found = measure.wrong_packets(synthetic(scaled={(300, phase): 2.0}))
    assert wrong == 1
    assert found[0][1] == phase


def test_packet_that_lands_after_its_phase_ends():
    # missing from the end of phase 1 and present at the end of phase 2
    wrong, _, _, found = measure.wrong_packets(synthetic(late={(300, 1)}))
    assert wrong == 2
    assert [item[1] for item in found] == [1, 2]


@pytest.mark.parametrize("level", [0.0, 0.5])
def test_wrong_packet_in_a_limit_cycle(level):
    # at levels 0 and 0.5 the loop repeats every 2 or 4 periods, so the terms
    # of the fit are not independent
    wrong, _, largest, found = measure.wrong_packets(synthetic(level=level, flipped={(274, 2)}))
    assert wrong == 1
    assert found[0][1] == 2
    assert largest < 1e-6


def test_inverted_clock_is_refused():
    # read with phase 1 and 2 swapped, the halves take the wrong bits
    waves = synthetic()
    waves["v(clk)"] = VDD - waves["v(clk)"]
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves)


def test_integrator_that_does_not_integrate_is_refused():
    waves = synthetic()
    waves["v(xdut.out1)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves)


def test_packets_of_half_the_size_are_refused():
    waves = synthetic()
    waves["v(xdut.out1)"] = VDD / 2 + 0.5 * (waves["v(xdut.out1)"] - VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves)


def test_constant_bit_is_refused():
    waves = synthetic()
    waves["v(bit)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves)


def test_short_record_is_refused():
    waves = synthetic(periods=300)
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves)
    wrong, checked, _, _ = measure.wrong_packets(waves, periods=200)
    assert (wrong, checked) == (0, 2 * 199)


def test_missing_out1_is_refused():
    waves = synthetic()
    del waves["v(xdut.out1)"]
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves)


def test_count_from_a_file_with_a_start_time(tmp_path):
    waves = synthetic(flipped={(274, 1)})
    keep = waves["time"] > 250.25 * PERIOD
    del waves["v(rst)"]
    write_waves(tmp_path / "excerpt.txt", {name: values[keep] for name, values in waves.items()})
    excerpt = measure.read_waves(str(tmp_path / "excerpt.txt"))
    wrong, checked, _, found = measure.wrong_packets(excerpt, start=excerpt["time"][0], periods=40)
    assert (wrong, checked) == (1, 78)
    assert found[0][0] == pytest.approx(transfer_time(274, 1), abs=100e-9)


# ---------------------------------------------------------------- excerpts of real runs
# whole periods held, transfers off and the end of each (in periods, phase)
EXCERPTS = {"packets_clean.txt": (24, []),
            "packets_wrong.txt": (24, [(16.0, 2)])}


def read_case(name):
    waves = measure.read_waves(os.path.join(CASES, name))
    return waves, EXCERPTS[name][0]


@pytest.mark.parametrize("name", sorted(EXCERPTS))
def test_real_excerpt(name):
    waves, periods = read_case(name)
    wrong, checked, largest, found = measure.wrong_packets(waves, start=waves["time"][0], periods=periods)
    assert checked == 2 * (periods - 1)
    assert wrong == len(EXCERPTS[name][1])
    assert [(round(end / PERIOD, 1), phase) for end, phase, _ in found] == EXCERPTS[name][1]


def test_real_excerpt_needs_its_periods():
    waves, periods = read_case("packets_clean.txt")
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves, start=waves["time"][0], periods=periods + 1)
    # the bench's default asks for the whole run
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves, start=waves["time"][0])


def test_truncated_excerpt_is_refused(tmp_path):
    _, periods = read_case("packets_clean.txt")
    with open(os.path.join(CASES, "packets_clean.txt")) as handle:
        lines = handle.readlines()
    path = tmp_path / "truncated.txt"
    path.write_text("".join(lines[:len(lines) // 2]))
    waves = measure.read_waves(str(path))
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves, start=waves["time"][0], periods=periods)


def test_garbled_excerpt_is_refused(tmp_path):
    with open(os.path.join(CASES, "packets_clean.txt")) as handle:
        lines = handle.readlines()
    middle = len(lines) // 2
    path = tmp_path / "garbled.txt"
    path.write_text("".join(lines[:middle] + [lines[middle].replace("e", "x", 1)] + lines[middle + 1:]))
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))
    # a run cut off inside a row
    path.write_text("".join(lines[:middle]) + lines[middle][:20])
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_excerpt_without_out1_is_refused(tmp_path):
    with open(os.path.join(CASES, "packets_clean.txt")) as handle:
        lines = [line.split()[:-1] for line in handle]
    path = tmp_path / "no_out1.txt"
    path.write_text("".join(" ".join(fields) + "\n" for fields in lines))
    waves = measure.read_waves(str(path))
    with pytest.raises(measure.MeasureError):
        measure.wrong_packets(waves, start=waves["time"][0], periods=24)
