# ============================================================================
# test_spectrum.py -- known-answer tests of the spectral figures
# ============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spectrum  # noqa: E402

POINTS = 65536
FS = 256000.0
BAND = 1000.0
SIGNAL_BIN = 41
AMPLITUDE = 0.5


# ---------------------------------------------------------------- helpers
def tone(frequency_bin, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(POINTS) / POINTS)


def white(sigma, seed):
    return np.random.default_rng(seed).normal(0.0, sigma, POINTS)


def analytic_db(amplitude, sigma):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (FS / 2)))


def figures(values, signal_bin=SIGNAL_BIN):
    return spectrum.spectral_figures(values, FS, signal_bin, BAND, samples=True)


def with_harmonics(levels_dbc, sigma=4e-5, seed=3):
    values = tone(SIGNAL_BIN) + white(sigma, seed)
    for order, level in levels_dbc.items():
        values += tone(order * SIGNAL_BIN, AMPLITUDE * 10 ** (level / 20))
    return values


def ideal_loop(periods, settle):
    """Second-order loop with a 1-bit quantizer and no circuit errors."""
    x = tone(SIGNAL_BIN)
    y1 = y2 = 0.0
    v = 1.0
    bits = np.zeros(periods, dtype=int)
    for index in range(settle + periods):
        y1 += (2 / 7) * (x[index % POINTS] - v)
        y2 += 0.5 * y1 - (2 / 7) * v
        v = 1.0 if y2 >= 0 else -1.0
        if index >= settle:
            bits[index - settle] = v > 0
    return bits


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ---------------------------------------------------------------- absolute level
def test_sndr_of_an_on_bin_tone_with_white_noise():
    # One record's in-band noise scatters by about 0.4 dB rms, so the noise
    # is averaged over 16 records before it is compared.
    for sigma in (4e-4, 4e-3):
        readings = [figures(tone(SIGNAL_BIN) + white(sigma, seed)) for seed in range(16)]
        for name in ("sndr_db", "snr_db"):
            mean_db = -10 * math.log10(np.mean([10 ** (-reading[name] / 10) for reading in readings]))
            assert mean_db == pytest.approx(analytic_db(AMPLITUDE, sigma), abs=0.5)
        assert readings[0]["signal_dbfs"] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.01)


def test_full_scale_sine_reads_zero_dbfs():
    assert figures(tone(SIGNAL_BIN, 1.0) + white(1e-4, 1))["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------- harmonics
def test_second_harmonic_level_and_doubling():
    single = figures(with_harmonics({2: -80.0}))
    double = figures(with_harmonics({2: -80.0 + 20 * math.log10(2)}))
    assert single["hd2_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert double["hd2_dbc"] - single["hd2_dbc"] == pytest.approx(6.02, abs=0.5)


def test_snr_excludes_harmonics_and_thd_sums_them():
    # noise 100 dB below the tone, so a -90 dBc harmonic stands well above
    # the noise in its own seven bins
    sigma = 4e-5
    clean = figures(with_harmonics({}, sigma=sigma, seed=5))
    for levels in ({2: -80.0, 3: -90.0}, {2: -90.0, 3: -80.0}):
        reading = figures(with_harmonics(levels, sigma=sigma, seed=5))
        distortion = sum(10 ** (level / 10) for level in levels.values())
        assert reading["hd2_dbc"] == pytest.approx(levels[2], abs=0.5)
        assert reading["hd3_dbc"] == pytest.approx(levels[3], abs=0.5)
        assert reading["thd_db"] == pytest.approx(10 * math.log10(distortion), abs=0.5)
        assert reading["snr_db"] == pytest.approx(clean["snr_db"], abs=0.05)
        expected_sndr = -10 * math.log10(10 ** (-reading["snr_db"] / 10) + distortion)
        assert reading["sndr_db"] == pytest.approx(expected_sndr, abs=0.2)
        assert reading["sndr_db"] < reading["snr_db"] - 1.0


def test_harmonics_above_the_band_read_none():
    # bin 60: the fifth harmonic (bin 300) lies above the band edge (bin 256)
    reading = figures(tone(60) + tone(120, AMPLITUDE * 1e-4) + tone(300, AMPLITUDE * 1e-2) + white(4e-5, 2), 60)
    assert reading["hd5_dbc"] is None and reading["hd6_dbc"] is None
    assert reading["hd4_dbc"] is not None
    assert reading["thd_db"] == pytest.approx(-80.0, abs=0.5)


# ---------------------------------------------------------------- refusals
def test_off_bin_tone_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        figures(tone(40.96) + white(4e-5, 4))
    with pytest.raises(spectrum.SpectrumError):
        figures(tone(SIGNAL_BIN) + white(4e-5, 4), signal_bin=40)


def test_bad_records_and_bins_are_refused():
    bits = (tone(SIGNAL_BIN) > 0).astype(int)
    for bad in (np.where(bits == 1, 1, -1), np.ones(POINTS), np.zeros(POINTS), bits + 0.5):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.spectral_figures(bad, FS, SIGNAL_BIN, BAND)
    for signal_bin in (40.96, 41.0, 2, 255, 300):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.spectral_figures(bits, FS, signal_bin, BAND)


# ---------------------------------------------------------------- bitstream files
def test_read_bits_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    write_bits(path, [0, 1, 1, 0, 1])
    assert np.array_equal(spectrum.read_bits(str(path), 5), [0, 1, 1, 0, 1])


def test_read_bits_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(str(tmp_path / "absent.txt"), 5)
    path = tmp_path / "garbled.txt"
    for text in ("0\n1\n2\n1\n0\n", "0\n1\nx\n1\n0\n", "0\n1\n\n1\n0\n", "0\n1\n1\n0\n", "", "0 1\n1\n1\n0\n1\n"):
        path.write_text(text)
        with pytest.raises(spectrum.SpectrumError):
            spectrum.read_bits(str(path), 5)


def test_command_exits_nonzero_on_bad_input(tmp_path, capsys):
    assert spectrum.main(["spectrum.py", str(tmp_path / "absent.txt"), "--points", "8", "--bin", "41"]) == 1
    path = tmp_path / "short.txt"
    write_bits(path, [0, 1] * 4)
    assert spectrum.main(["spectrum.py", str(path), "--points", "16", "--bin", "41"]) == 1
    assert "spectrum.py:" in capsys.readouterr().err


# ---------------------------------------------------------------- ideal loop
def test_ideal_loop_through_the_command(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    write_bits(path, ideal_loop(POINTS, 1000))
    assert spectrum.main(["spectrum.py", str(path), "--points", str(POINTS), "--bin", str(SIGNAL_BIN)]) == 0
    printed = printed_figures(capsys)
    assert 80.0 < printed["sndr_db"] < 90.0
    assert printed["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert {f"hd{order}_dbc" for order in spectrum.HARMONICS} <= set(printed)


# ---------------------------------------------------------------- short records
RECORD = 4096
RECORD_BIN = 7


def record_tone(amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * RECORD_BIN * np.arange(RECORD) / RECORD + 0.3)


def record_power(sigma, seed):
    noise = np.random.default_rng(seed).normal(0.0, sigma, RECORD)
    return spectrum.power_spectrum(record_tone() + noise)


def record_figures(power):
    edge = spectrum.band_edge(RECORD, FS, BAND)
    return spectrum.power_figures(power, edge, RECORD_BIN, dc_bins=spectrum.RECORD_DC_BINS,
                                  tone_bins=spectrum.RECORD_TONE_BINS)


def test_power_figures_of_one_spectrum_match_spectral_figures():
    values = with_harmonics({2: -70.0})
    direct = figures(values)
    edge = spectrum.band_edge(POINTS, FS, BAND)
    again = spectrum.power_figures(spectrum.power_spectrum(values), edge, SIGNAL_BIN)
    for name in ("sndr_db", "snr_db", "hd2_dbc", "noise_dbfs"):
        assert again[name] == pytest.approx(direct[name], abs=1e-9)


def test_record_windows_keep_nine_noise_bins_at_bin_7():
    # the default windows leave none beside the signal on this record
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectral_figures(record_tone() + 1e-4, FS, RECORD_BIN, BAND, samples=True)
    assert record_figures(record_power(1e-3, 1))["noise_bins"] == 9


def test_mean_of_short_records_reads_the_sndr_within_half_a_db():
    sigma = 2e-3
    expected = analytic_db(AMPLITUDE, sigma)
    mean = np.mean([record_power(sigma, seed) for seed in range(64)], axis=0)
    assert record_figures(mean)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_hd2_floor_of_a_noise_only_window_is_the_reading():
    # with no second harmonic, the HD2 window holds noise alone, and reads
    # its floor within 1 dB on the mean of 64 records
    mean = np.mean([record_power(2e-3, seed) for seed in range(64)], axis=0)
    f = record_figures(mean)
    assert f["hd2_dbc"] == pytest.approx(f["hd2_floor_dbc"], abs=1.0)


def test_power_figures_refuse_bad_windows_and_short_spectra():
    power = record_power(1e-3, 2)
    edge = spectrum.band_edge(RECORD, FS, BAND)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.power_figures(power, edge, RECORD_BIN, tone_bins=0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.power_figures(power[:edge], edge, RECORD_BIN, dc_bins=2, tone_bins=1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.power_figures(np.full_like(power, np.nan), edge, RECORD_BIN, dc_bins=2, tone_bins=1)
