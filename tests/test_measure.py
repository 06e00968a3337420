# ============================================================================
# test_measure.py -- known-answer tests of the bench measurements
# ============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 3906.25e-9
VDD = 1.8


# ---------------------------------------------------------------- helpers
def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def clock_and_reset(periods, release_period=4.25, points=64):
    """Bench clock (high in phase 1, 5 ns edges) and reset, sampled finely."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    reset = np.where(time < release_period * PERIOD, VDD, 0.0)
    return time, clock, reset


def integrator_waves(time, decisions, level, flipped=(), scaled=None, late=()):
    """out1 and bit of an ideal first integrator fed with the given decisions.

    The bit of period k is held from 50 ns into its phase 2 to 50 ns into the
    next phase 2. A takes its packet from it in phase 2 and B in the next
    phase 1, each a (x - Vref s) with s = 2 bit - 1, and out1 settles 100 ns
    into the phase, reversed in phase 1. A (period, phase) in flipped takes
    the other reference, one in scaled has its packet multiplied, and one in
    late lands only after the end of its phase."""
    gain, vref = 1 / 7, 0.4
    scaled = scaled or {}
    sign = 2 * np.asarray(decisions, dtype=float) - 1
    charge, halves, pending = 0.0, [], 0.0
    for period in range(len(decisions)):
        for phase in (1, 2):
            if period >= 4:
                used = sign[period - 1] if phase == 1 else sign[period]
                if (period, phase) in flipped:
                    used = -used
                packet = gain * (level * vref - vref * used) * scaled.get((period, phase), 1.0)
                charge += pending
                pending = 0.0
                if (period, phase) in late:
                    pending = packet
                else:
                    charge += packet
            halves.append(-charge if phase == 1 else charge)
    halves = np.array(halves)
    index = np.floor((time - 100e-9) / (PERIOD / 2)).astype(int)
    out1 = np.where(index < 0, 0.0, halves[np.clip(index, 0, halves.size - 1)]) + VDD / 2
    held = np.floor((time - PERIOD / 2 - 50e-9) / PERIOD).astype(int)
    bit = np.where(held < 0, 0.0, np.asarray(decisions, dtype=float)[np.clip(held, 0, len(decisions) - 1)]) * VDD
    return out1, bit


# ---------------------------------------------------------------- density
def test_density_of_constant_streams():
    assert measure.triangular_density(np.ones(512)) == pytest.approx(1.0)
    assert measure.triangular_density(np.zeros(512)) == pytest.approx(-1.0)


def test_density_weights_are_triangular():
    # weights 0.5, 1, 0.5: (0.5 - 1 - 0.5) / 2
    assert measure.triangular_density([1, 0, 0]) == pytest.approx(-0.5)
    assert measure.triangular_density([0, 1, 0]) == pytest.approx(0.0)
    assert measure.triangular_density([0, 0, 1]) == pytest.approx(-0.5)


def test_density_refuses_bad_bits():
    with pytest.raises(measure.MeasureError):
        measure.triangular_density([0, 1, 2, 1])
    with pytest.raises(measure.MeasureError):
        measure.triangular_density([1, 0])


def test_error_in_percent_of_full_scale():
    # 0.01 of the reference is 4 mV, which is 0.5% of 0.8 V
    assert measure.error_pct(0.51, 0.50) == pytest.approx(0.5)
    assert measure.error_pct(0.50, 0.51) == pytest.approx(0.5)
    assert measure.error_pct(-0.25, 0.25) == pytest.approx(25.0)


def test_modulator_bits_read_in_phase_one(tmp_path):
    periods = 4 + measure.PERIODS_SETTLE + 512 + 1
    time, clock, reset = clock_and_reset(periods)
    # the bit is 1 for the first quarter of phase 1 of every third period
    # and for phase 2 of every period, so any other sampling point disagrees
    index = np.floor(time / PERIOD).astype(int)
    phase = np.mod(time, PERIOD)
    bit = np.where(((phase < PERIOD * 0.35) & (index % 3 == 0)) | (phase >= PERIOD / 2), VDD, 0.0)
    waves = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(bit)": bit, "v(vdd)": np.full_like(time, VDD)}
    bits = measure.modulator_bits(waves)
    assert bits.size == 512
    expected = [(5 + measure.PERIODS_SETTLE + k) % 3 == 0 for k in range(512)]
    assert np.array_equal(bits, np.array(expected, dtype=int))


def test_settled_extremes_skip_spikes_and_the_settling_periods():
    periods = 4 + measure.PERIODS_SETTLE + 512 + 1
    time, clock, reset = clock_and_reset(periods, points=256)
    index = np.floor(time / PERIOD).astype(int)
    phase = np.mod(time, PERIOD)
    # settled at 0.9 +/- 0.2 in alternate phases; 0.5 V spikes just after each
    # edge and a 0.4 V excursion during the settling periods are not settled
    out = np.where(phase < PERIOD / 2, 1.1, 0.7)
    out = np.where(np.mod(phase, PERIOD / 2) < PERIOD / 64, out + 0.5, out)
    out = np.where(index < 30, out + 0.4, out)
    waves = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(out)": out, "v(vdd)": np.full_like(time, VDD)}
    assert measure.settled_extremes(waves, "v(out)") == pytest.approx((0.7, 1.1))


def test_modulator_bits_need_the_whole_record():
    time, clock, reset = clock_and_reset(300)
    waves = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(bit)": clock, "v(vdd)": np.full_like(time, VDD)}
    with pytest.raises(measure.MeasureError):
        measure.modulator_bits(waves)


def test_density_command_end_to_end(tmp_path, capsys):
    periods = 4 + measure.PERIODS_SETTLE + 512 + 1
    time, clock, reset = clock_and_reset(periods)
    # three ones in four: density 0.5, input at level 0.5
    out1, bit = integrator_waves(time, np.arange(periods) % 4 != 0, 0.5, flipped={(300, 1)})
    columns = {"time": time, "v(bit)": bit, "v(clk)": clock, "v(rst)": reset,
               "v(vdd)": np.full_like(time, VDD), "v(vin_source)": np.full_like(time, 1.1),
               "v(vcm_source)": np.full_like(time, 0.9), "v(vrefp_source)": np.full_like(time, 1.3),
               "v(vrefn_source)": np.full_like(time, 0.5), "v(xdut.out1)": out1,
               "v(xdut.out2)": np.full_like(time, 0.9), "v(xdut.ready)": ready_pulses(time, [7])}
    write_waves(tmp_path / "modulator.txt", columns)
    measure.run_density(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["level"]) == pytest.approx(0.5)
    assert float(printed["density"]) == pytest.approx(0.5, abs=2e-3)
    assert float(printed["error_pct"]) < 0.1
    assert printed["lost_packets"] == "1"
    assert printed["wrong_packets"] == "1"
    assert printed["transfers_checked"] == str(2 * (measure.PERIODS_SETTLE + 512 - 1))
    assert float(printed["packet_residual_mv"]) < 1e-3


def ready_pulses(time, missing):
    """ready high from 50 ns into phase 2 to its end, except in the periods listed."""
    index = np.floor(time / PERIOD).astype(int)
    phase = time - index * PERIOD
    high = (phase > PERIOD / 2 + 50e-9) & (phase < PERIOD - 50e-9) & ~np.isin(index, missing)
    return np.where(high, VDD, 0.0)


def test_lost_packets_counts_each_missing_ready():
    periods = 4 + measure.PERIODS_SETTLE + 512 + 2
    # the last sample would fall on a clock edge, so the record stops before it
    time, clock, reset = (values[:-1] for values in clock_and_reset(periods))
    waves = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(vdd)": np.full_like(time, VDD)}
    for missing in ([], [10], [10, 300, 301], [300, 10]):
        waves["v(xdut.ready)"] = ready_pulses(time, missing)
        lost, checked = measure.lost_packets(waves)
        assert lost == len(missing)
        assert checked == periods - 5


def test_lost_packets_ignores_ready_in_phase_one_and_during_reset():
    periods = 4 + measure.PERIODS_SETTLE + 512 + 2
    time, clock, reset = clock_and_reset(periods)
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    # period 20 raises ready in phase 1 only; the reset periods never do
    ready = ready_pulses(time, [0, 1, 2, 3, 20])
    ready = np.where((index == 20) & (phase < PERIOD / 2), VDD, ready)
    waves = {"time": time, "v(clk)": clock, "v(rst)": reset,
             "v(vdd)": np.full_like(time, VDD), "v(xdut.ready)": ready}
    assert measure.lost_packets(waves)[0] == 1


def test_lost_packets_need_the_whole_record_and_the_ready_vector():
    time, clock, reset = clock_and_reset(300)
    waves = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(vdd)": np.full_like(time, VDD),
             "v(xdut.ready)": ready_pulses(time, [])}
    with pytest.raises(measure.MeasureError):
        measure.lost_packets(waves)
    del waves["v(xdut.ready)"]
    with pytest.raises(measure.MeasureError):
        measure.lost_packets(waves)


# ---------------------------------------------------------------- first integrator
def test_offset_from_steps_sign_and_scale():
    gain = 1 / 7
    # 1 mV of input offset raises y1 by 4 a (1 mV), so out1 falls in phase 1
    before = 0.9
    after = 0.9 - 4 * gain * 1e-3
    assert measure.offset_from_steps(before, after, 0.0) == pytest.approx(1e-3)
    assert measure.offset_from_steps(after, before, 0.0) == pytest.approx(-1e-3)
    assert measure.offset_from_steps(before, before, 0.5e-3) == pytest.approx(-0.5e-3)


def test_settling_takes_the_worst_transfer_in_either_order():
    slow = np.array([0.0, 0.1, -0.2, 0.3])
    fast = slow + np.array([0.0, 1e-4, 0.0, 6e-4])
    # steps 0.1, 0.3, 0.5: errors 0.1%, 0%, 0.12%
    assert measure.settling_error_pct(fast, slow, 3) == pytest.approx(0.12)
    fast = slow + np.array([0.0, 6e-4, 0.0, 1e-4])
    assert measure.settling_error_pct(fast, slow, 3) == pytest.approx(0.6)


def test_settling_refuses_short_records_and_flat_steps():
    with pytest.raises(measure.MeasureError):
        measure.settling_error_pct(np.zeros(3), np.zeros(3), 6)
    with pytest.raises(measure.MeasureError):
        measure.settling_error_pct(np.zeros(4), np.zeros(4), 3)


def test_pole_error_of_growing_and_decaying_differences():
    periods = np.arange(65)
    assert measure.pole_error_pct(0.2 * 1.002 ** periods) == pytest.approx(0.2, rel=1e-6)
    assert measure.pole_error_pct(-0.2 * 0.997 ** periods) == pytest.approx(-0.3, rel=1e-6)


def test_pole_error_refuses_crossing_trajectories():
    with pytest.raises(measure.MeasureError):
        measure.pole_error_pct(np.linspace(0.1, -0.1, 65))


def test_phase_ends_follow_the_clock_edges():
    time, clock, reset = clock_and_reset(3, points=8192)
    waves = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD)}
    ends1 = measure.phase_ends(waves, "p1")
    ends2 = measure.phase_ends(waves, "p2")
    # 10 ns before each edge, which falls in phase 1 and rises in phase 2
    assert np.allclose(ends1, np.array([0.5, 1.5, 2.5]) * PERIOD - 10e-9, atol=1e-9)
    assert np.allclose(ends2, np.array([1.0, 2.0, 3.0]) * PERIOD - 10e-9, atol=1e-9)


def test_offset_command_averages_both_orders(tmp_path, capsys):
    gain = 1 / 7
    time, clock, reset = clock_and_reset(7)
    for order, offset, pole_term in (("10", 1e-3, -0.3e-3), ("01", 1e-3, 0.3e-3)):
        # the first bit moves out1 by 2 a Vref (up for bit 1), the second bit
        # brings it back, and the net step is -4 a (offset + pole term)
        first = 2 * gain * 0.4 * (1 if order == "10" else -1)
        out1 = np.where(time < 4.75 * PERIOD, 0.9,
                        np.where(time < 5.75 * PERIOD, 0.9 + first, 0.9 - 4 * gain * (offset + pole_term)))
        write_waves(tmp_path / f"offset_{order}.txt",
                    {"time": time, "v(out1)": out1, "v(clk)": clock, "v(rst)": reset,
                     "v(vdd)": np.full_like(time, VDD), "v(vin_source)": np.full_like(time, 0.9),
                     "v(vcm_source)": np.full_like(time, 0.9)})
    measure.run_offset(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_10_mv"]) == pytest.approx(0.7, abs=1e-6)
    assert float(printed["offset_01_mv"]) == pytest.approx(1.3, abs=1e-6)
    assert float(printed["offset_mv"]) == pytest.approx(1.0, abs=1e-6)


def offset_waves(tmp_path, first_step):
    gain = 1 / 7
    time, clock, reset = clock_and_reset(7)
    for order in ("10", "01"):
        step = first_step if order == "10" else -first_step
        out1 = np.where(time < 4.75 * PERIOD, 0.9, np.where(time < 5.75 * PERIOD, 0.9 + step, 0.9))
        write_waves(tmp_path / f"offset_{order}.txt",
                    {"time": time, "v(out1)": out1, "v(clk)": clock, "v(rst)": reset,
                     "v(vdd)": np.full_like(time, VDD), "v(vin_source)": np.full_like(time, 0.9),
                     "v(vcm_source)": np.full_like(time, 0.9)})
    return gain


def test_offset_fails_when_the_integrator_does_not_integrate(tmp_path):
    # out1 that never moves would read a perfect zero offset
    offset_waves(tmp_path, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.run_offset(str(tmp_path))


def test_offset_fails_on_a_packet_of_the_wrong_sign_or_size(tmp_path):
    gain = offset_waves(tmp_path, -2 * (1 / 7) * 0.4)
    with pytest.raises(measure.MeasureError):
        measure.run_offset(str(tmp_path))
    offset_waves(tmp_path, 2 * gain * 0.4 * 0.8)
    with pytest.raises(measure.MeasureError):
        measure.run_offset(str(tmp_path))


def test_packet_check_in_both_directions():
    packet = (1 / 7) * 0.4
    measure.check_packets(4 * packet * 1.05, 4, "presets")
    measure.check_packets(-2 * packet * 0.95, -2, "bits")
    with pytest.raises(measure.MeasureError):
        measure.check_packets(4 * packet * 0.85, 4, "presets")
    with pytest.raises(measure.MeasureError):
        measure.check_packets(2 * packet, -2, "bits")


def pole_waves(tmp_path, spread, growth):
    time, clock, reset = clock_and_reset(72)
    # y1 steps in the middle of phase 2, well away from the samples
    index = np.floor((time - 4.75 * PERIOD) / PERIOD)
    for preset, sign in (("0", 1), ("1", -1)):
        # y1 after the preset at +/- spread / 2, the difference growing by growth a period
        y1 = np.where(time < 4.75 * PERIOD, 0.0, sign * spread / 2 * growth ** np.maximum(index, 0))
        write_waves(tmp_path / f"pole_{preset}.txt",
                    {"time": time, "v(out1)": 0.9 - y1, "v(clk)": clock, "v(rst)": reset,
                     "v(vdd)": np.full_like(time, VDD)})


def test_pole_command_reads_a_known_pole(tmp_path, capsys):
    pole_waves(tmp_path, 4 * (1 / 7) * 0.4, 1.002)
    measure.run_pole(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pole_signed_pct"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["pole_error_pct"]) == pytest.approx(0.2, rel=1e-3)


def test_pole_fails_when_the_presets_do_not_move_y1(tmp_path):
    # two trajectories stuck 10 mV apart would read no pole error at all
    pole_waves(tmp_path, 0.01, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.run_pole(str(tmp_path))


# ---------------------------------------------------------------- resonator
def resonator_trajectories(g, level, pole=1.0, ends=measure.RESONATOR_ENDS):
    """out1 at the ends of phase 1 without and with out2 at vcm + level:
    alternating packets of 2 a Vref, and g level a period on top, each
    earlier step scaled by the pole."""
    packets = np.array([2 * (1 / 7) * 0.4 * (index % 2) for index in range(ends)])
    periods = np.arange(ends)
    shift = g * level * np.array([sum(pole ** j for j in range(k)) for k in periods])
    return 0.9 + packets, 0.9 + packets + shift


def test_resonator_g_of_both_signs_and_levels():
    for level in (0.1, -0.1, 0.2, -0.2):
        reference, driven = resonator_trajectories(4e-4, level)
        assert measure.resonator_g(reference, driven, level) == pytest.approx(4e-4, rel=1e-6)
    # the wrong plate order moves out1 the other way
    reference, driven = resonator_trajectories(-4e-4, 0.1)
    assert measure.resonator_g(reference, driven, 0.1) == pytest.approx(-4e-4, rel=1e-6)


def test_resonator_g_leaves_the_pole_out():
    for pole in (1.003, 0.997):
        reference, driven = resonator_trajectories(4e-4, -0.2, pole)
        assert measure.resonator_g(reference, driven, -0.2) == pytest.approx(4e-4, rel=2e-5)


def test_resonator_g_keeps_a_factor_of_two():
    reference, driven = resonator_trajectories(8e-4, 0.1)
    assert measure.resonator_g(reference, driven, 0.1) == pytest.approx(8e-4, rel=1e-6)
    assert measure.resonator_g(reference, driven, 0.2) == pytest.approx(4e-4, rel=1e-6)


def test_resonator_g_refuses_bad_input():
    reference, driven = resonator_trajectories(4e-4, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.resonator_g(reference, driven[:-1], 0.1)
    with pytest.raises(measure.MeasureError):
        measure.resonator_g(reference[:3], driven[:3], 0.1)
    with pytest.raises(measure.MeasureError):
        measure.resonator_g(reference, driven, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.resonator_g(reference, np.where(driven > 0, np.nan, driven), 0.1)


def resonator_waves(tmp_path, g, levels=None, integrate=True):
    """The five runs of the resonator bench: reset to 1.25 periods, out1
    constant through each phase 1 at the trajectory's value."""
    levels = levels or dict(measure.RESONATOR_LEVELS, **{"0": 0.0})
    time, clock, reset = clock_and_reset(7, release_period=1.25)
    period = np.floor(time / PERIOD).astype(int)
    in_phase1 = np.mod(time, PERIOD) < PERIOD / 2
    for name, level in levels.items():
        reference, driven = resonator_trajectories(g, level)
        values = driven if integrate else np.full_like(driven, 0.9)
        index = np.clip(period - 1, 0, values.size - 1)
        out1 = np.where(in_phase1 & (period >= 1), values[index], 0.9)
        write_waves(tmp_path / f"resonator_{name}.txt",
                    {"time": time, "v(out1)": out1, "v(clk)": clock, "v(rst)": reset,
                     "v(vdd)": np.full_like(time, VDD), "v(out2_source)": np.full_like(time, 0.9 + level),
                     "v(vcm_source)": np.full_like(time, 0.9)})


def test_resonator_command_reads_every_level(tmp_path, capsys):
    resonator_waves(tmp_path, 4e-4)
    measure.run_resonator(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("p01", "m01", "p02", "m02", "min", "max"):
        assert float(printed[f"g_{name}"]) == pytest.approx(4e-4, rel=1e-5)


def test_resonator_command_picks_the_smallest_and_largest(tmp_path, capsys):
    resonator_waves(tmp_path, 4e-4)
    # p02 and m01 in turn get the larger g
    for name, other in (("p02", "m01"), ("m01", "p02")):
        level = measure.RESONATOR_LEVELS[name]
        resonator_waves(tmp_path, 4e-4)
        resonator_waves(tmp_path, 5e-4, {name: level, "0": 0.0})
        measure.run_resonator(str(tmp_path))
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed[f"g_{name}"]) == pytest.approx(5e-4, rel=1e-5)
        assert float(printed[f"g_{other}"]) == pytest.approx(4e-4, rel=1e-5)
        assert float(printed["g_max"]) == pytest.approx(5e-4, rel=1e-5)
        assert float(printed["g_min"]) == pytest.approx(4e-4, rel=1e-5)


def test_resonator_command_reads_the_wrong_sign(tmp_path, capsys):
    resonator_waves(tmp_path, -4e-4)
    measure.run_resonator(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["g_max"]) == pytest.approx(-4e-4, rel=1e-5)


def test_resonator_command_refuses_a_level_slip(tmp_path):
    # the run named p01 holds out2 at -0.1 V, then at +0.2 V
    for level in (-0.1, 0.2):
        resonator_waves(tmp_path, 4e-4)
        resonator_waves(tmp_path, 4e-4, {"p01": level})
        with pytest.raises(measure.MeasureError):
            measure.run_resonator(str(tmp_path))


def test_resonator_command_refuses_a_run_that_does_not_integrate(tmp_path):
    resonator_waves(tmp_path, 4e-4, integrate=False)
    with pytest.raises(measure.MeasureError):
        measure.run_resonator(str(tmp_path))


def test_resonator_command_refuses_missing_and_garbled_runs(tmp_path, monkeypatch):
    resonator_waves(tmp_path, 4e-4)
    (tmp_path / "resonator_m02.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.run_resonator(str(tmp_path))
    resonator_waves(tmp_path, 4e-4)
    path = tmp_path / "resonator_p01.txt"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[1] = "0.9x"
    path.write_text("\n".join(lines[:100] + [" ".join(fields)] + lines[101:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.run_resonator(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "resonator"]) == 1


# ---------------------------------------------------------------- bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(out1)\n0 0.9\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))
    path.write_text("time v(out1)\n0 0.9\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "modulator.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.run_density(str(tmp_path))


def test_command_exits_nonzero_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "density"]) == 1
    assert measure.main(["measure.py", "nonsense"]) == 2
