# ============================================================================
# test_model.py -- characterisation arithmetic and the real-number model
# ============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import integrator  # noqa: E402
import measure  # noqa: E402

A = measure.GAIN_A
VREF = measure.VREF_V


# ---------------------------------------------------------------- packets
def packet_rows(terms):
    rows = []
    for bit in (1, 0):
        for x in integrator.LEVELS:
            a = np.polyval(terms[("a", bit)][::-1], x)
            b = np.polyval(terms[("b", bit)][::-1], x)
            rows.append((bit, x, a, b))
    return rows


def ideal_terms(changes=None):
    terms = {}
    for half in ("a", "b"):
        for bit in (0, 1):
            terms[(half, bit)] = [-A * VREF * (1 if bit else -1), A, 0.0, 0.0]
    terms.update(changes or {})
    return terms


def test_packets_fit_recovers_unequal_halves():
    terms = ideal_terms({("a", 1): [-0.0571, 0.1419, 3e-4, -1e-3],
                         ("b", 0): [0.0568, 0.1446, -2e-4, 2e-3]})
    fitted = integrator.fit_packets(packet_rows(terms))
    assert fitted["step_a1_c1"] == pytest.approx(0.1419, abs=1e-9)
    assert fitted["step_a1_c2"] == pytest.approx(3e-4, abs=1e-9)
    assert fitted["step_b0_c3"] == pytest.approx(2e-3, abs=1e-9)
    assert fitted["step_b1_c1"] == pytest.approx(A, abs=1e-9)


def test_packets_fit_refuses_a_missing_row_and_a_dead_integrator():
    rows = packet_rows(ideal_terms())
    with pytest.raises(integrator.CharacteriseError):
        integrator.fit_packets(rows[:-1])
    dead = [(bit, x, 0.0, b) for bit, x, _, b in rows]
    with pytest.raises(integrator.CharacteriseError):
        integrator.fit_packets(dead)


def test_packet_rows_read_a_then_b_with_their_orientations():
    schedule = integrator.Schedule()
    time = np.arange(0, schedule.stop_s, 5e-9)
    out1 = np.full_like(time, 0.9)
    vin = np.full_like(time, 0.9)
    for period, bit, level in schedule.packets:
        start = (period + 0.5) * integrator.PERIOD_S
        a_packet, b_packet = 0.05, 0.03
        vin[(time > (period - 0.25) * integrator.PERIOD_S) & (time < (period + 2) * integrator.PERIOD_S)] = 0.9 + level
        # +y1 after A, -y1 after B
        out1[(time > start) & (time <= start + integrator.PERIOD_S / 2)] = 0.9 + a_packet
        out1[(time > start + integrator.PERIOD_S / 2) & (time <= start + integrator.PERIOD_S)] = 0.9 - (a_packet + b_packet)
    waves = {"time": time, "v(out1)": out1, "v(vin_source)": vin, "v(vcm_source)": np.full_like(time, 0.9)}
    rows = integrator.packet_rows(waves, schedule)
    assert len(rows) == 2 * len(integrator.LEVELS)
    for bit, x, a, b in rows:
        assert a == pytest.approx(0.05)
        assert b == pytest.approx(0.03)


def test_schedules_stop_at_their_last_reading():
    poles = integrator.Schedule(packets=False)
    assert poles.poles[0][0] == integrator.FIRST_PERIOD and not poles.packets
    last_reading = (poles.poles[-1][0] + 1.5 + integrator.POLE_PERIODS) * integrator.PERIOD_S - integrator.MARGIN_S
    assert poles.stop_s - last_reading == pytest.approx(integrator.MARGIN_S)

    packets = integrator.Schedule(poles=False)
    assert packets.packets[0][0] == integrator.FIRST_PERIOD and not packets.poles
    last_reading = (packets.packets[-1][0] + 1.5) * integrator.PERIOD_S - integrator.MARGIN_S
    assert packets.stop_s - last_reading == pytest.approx(integrator.MARGIN_S)

    with pytest.raises(integrator.CharacteriseError):
        integrator.Schedule(packets=False, poles=False)


def test_pole_schedule_holds_vin_at_vcm_and_resets_from_the_start():
    poles = integrator.Schedule(packets=False)
    assert poles.levels() == [((integrator.FIRST_PERIOD - 0.25) * integrator.PERIOD_S, 0.0)]
    assert poles.resets()[0] == (0.0, (integrator.FIRST_PERIOD + integrator.RELEASE) * integrator.PERIOD_S)


# ---------------------------------------------------------------- settling
def test_settling_residue_recovers_both_terms():
    linear, cubic = -2e-4, 5e-3
    packets = [-0.1, -0.09, 0.02, 0.03, 0.05, -0.2, 0.1, 0.1]
    y_slow = np.concatenate([[0.0], np.cumsum(packets)])
    jump = y_slow[1:] + y_slow[:-1]
    y_fast = y_slow.copy()
    y_fast[1:] += linear * jump + cubic * jump ** 3
    sign = np.array([-1.0 if index % 2 == 0 else 1.0 for index in range(len(y_slow))])
    fitted = integrator.settling_residue(0.9 + sign * y_fast, 0.9 + sign * y_slow)
    assert fitted[0] == pytest.approx(linear, rel=1e-6)
    assert fitted[1] == pytest.approx(cubic, rel=1e-6)
    with pytest.raises(integrator.CharacteriseError):
        integrator.settling_residue(y_fast[:3], y_slow[:3])


# ---------------------------------------------------------------- figures and sources
def test_figure_reads_one_value_and_refuses_the_rest():
    assert integrator.figure("a = 1\npacket_noise_uv = 110.5\n", "packet_noise_uv") == 110.5
    for text in ("", "packet_noise_uv = x\n", "packet_noise_uv = nan\n",
                 "packet_noise_uv = 1\npacket_noise_uv = 2\n"):
        with pytest.raises(integrator.CharacteriseError):
            integrator.figure(text, "packet_noise_uv")


def test_step_source_holds_each_value_until_its_change():
    line = integrator.step_source("vq", "q", [(1e-6, 1), (3e-6, 0)], lambda bit: str(bit), initial=0)
    values = line.split("pwl(")[1].rstrip(")").replace("\n+", " ").split()
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == ("0", "0")
    assert [value for _, value in points] == ["0", "0", "1", "1", "0"]
    assert float(points[2][0]) - float(points[1][0]) == pytest.approx(integrator.EDGE_S)


# ---------------------------------------------------------------- model
def run_model(tmp_path, arguments, parameters=""):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    binary = tmp_path / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f'-Pmodel_tb.PARAMETERS="{parameters}"',
               os.path.join(ROOT, "model", "sd2_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
    subprocess.run(command, check=True)
    bits = tmp_path / "bits.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+bits={bits}"] + arguments,
                            capture_output=True, text=True)
    return result, bits


@pytest.mark.parametrize("level", [-0.5, 0.25, 0.5])
def test_ideal_model_density_follows_the_level(tmp_path, level):
    result, bits = run_model(tmp_path, ["+settle=64", "+points=512", f"+level={level}"])
    assert "acd = 0.250000" in result.stdout
    density = measure.triangular_density(np.loadtxt(bits))
    assert density == pytest.approx(level, abs=2e-3)


def test_model_refuses_an_incomplete_parameter_file(tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("vref 0.4\npole_error 0\n")
    result, _ = run_model(tmp_path, ["+settle=4", "+points=8", "+level=0"], str(parameters))
    assert "parameters in" in result.stdout + result.stderr
    assert "$finish called" not in result.stdout


def test_model_refuses_an_unknown_parameter(tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("vref 0.4\nvrfe 0.4\n")
    result, _ = run_model(tmp_path, ["+settle=4", "+points=8", "+level=0"], str(parameters))
    assert "unknown parameter vrfe" in result.stdout + result.stderr


# ---------------------------------------------------------------- agreement figures
def agreement_row(level, transistors, model, power=20.0, lost=0, wrong=0):
    return {"level": level, "transistors": transistors, "model": model, "power_uw": power,
            "lost_packets": lost, "wrong_packets": wrong}


def test_agreement_holds_the_transistor_error_apart_from_the_agreement():
    import bench
    # transistors 0.4% of full scale off their level, the model beside them
    off_level = [agreement_row(-0.5, -0.508, -0.5078), agreement_row(0.5, 0.5002, 0.5002)]
    figures = bench.agreement_figures(off_level)
    assert figures["error_pct"] == pytest.approx(0.4)
    assert figures["agreement_pct"] == pytest.approx(0.01)

    # transistors on their level, the model 0.3% of full scale away
    off_model = [agreement_row(-0.5, -0.5002, -0.5002), agreement_row(0.5, 0.5002, 0.5062)]
    figures = bench.agreement_figures(off_model)
    assert figures["error_pct"] == pytest.approx(0.01)
    assert figures["agreement_pct"] == pytest.approx(0.3)


def test_agreement_takes_the_worst_level_in_either_order():
    import bench
    rows = [agreement_row(-0.5, -0.504, -0.502, power=24.0, lost=1),
            agreement_row(0.0, 0.001, 0.001, power=25.5, wrong=2),
            agreement_row(0.5, 0.502, 0.508, power=23.0)]
    for order in (rows, rows[::-1]):
        figures = bench.agreement_figures(order)
        assert figures["error_pct"] == pytest.approx(0.2)
        assert figures["agreement_pct"] == pytest.approx(0.3)
        assert figures["power_uw"] == pytest.approx(25.5)
        assert figures["lost_packets"] == 1
        assert figures["wrong_packets"] == 2


def test_agreement_refuses_no_runs_and_a_run_without_waveforms(tmp_path):
    import bench
    with pytest.raises(bench.BenchError):
        bench.agreement_figures([])
    deck = tmp_path / "modulator_dc.sp"
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        bench.transistor_row(str(deck), "power_uw = 24.7\n", 0.5)


# ---------------------------------------------------------------- resonator
def ideal_parameters(resonator_g):
    values = {"vref": 0.4, "pole_error": 0.0, "resonator_g": resonator_g, "settle_linear": 0.0,
              "settle_cubic": 0.0, "packet_noise_uv": 0.0, "c_coeff": 0.5, "d_coeff": 2 / 7,
              "comparator_offset_mv": 0.0, "ota1_load_ratio": 2.4 / 14, "ota2_load_ratio": 1.2 / 1.4,
              "ota1_out_high": 0.6, "ota1_out_low": -0.6, "ota2_out_high": 0.6, "ota2_out_low": -0.6}
    for half in "ab":
        for bit in (0, 1):
            for order, value in enumerate([(-VREF if bit else VREF) * A, A, 0.0, 0.0]):
                values[f"step_{half}{bit}_c{order}"] = value
    for ota in (1, 2):
        for index in range(17):
            values[f"ota{ota}_gain_db_{index:02d}"] = 200.0
    return "".join(f"{name} {value!r}\n" for name, value in values.items())


def test_resonator_sign_moves_the_ideal_loops_sqnr(tmp_path):
    import bench
    import spectrum
    sndr = {}
    for resonator_g in (0.0, 4e-4, -4e-4):
        parameters = tmp_path / f"parameters_{resonator_g}.txt"
        parameters.write_text(ideal_parameters(resonator_g))
        result, bits = run_model(tmp_path, [f"+settle={bench.SETTLE_PERIODS}", f"+points={bench.POINTS}",
                                            f"+amplitude={bench.AMPLITUDE_V}", f"+bin={bench.SIGNAL_BIN}"],
                                 str(parameters))
        assert "$finish called" in result.stdout
        sndr[resonator_g] = spectrum.spectral_figures(np.loadtxt(bits), bench.FS_HZ, bench.SIGNAL_BIN,
                                                      bench.BAND_HZ)["sndr_db"]
    # the plan's loop model: 84.8 dB without, 88.0 dB with g = 4e-4, 80.0 dB with the wrong sign
    assert sndr[0.0] == pytest.approx(84.7, abs=1.0)
    assert sndr[4e-4] > sndr[0.0] + 2.0
    assert sndr[-4e-4] < sndr[0.0] - 2.0
