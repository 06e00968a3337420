# ============================================================================
# bench.py -- characterises the blocks, runs the model, prints its figures
# ============================================================================
"""Command bench of the modulator model.

    python3 model/bench.py sine        SNDR, harmonics and swing on a sine
    python3 model/bench.py agreement   model against the transistors at DC
    python3 model/bench.py record      the model on the transistor sine's record

Both characterise the blocks at the run's corner and mismatch sample
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, write the parameter file into
$SIGNOFF_DIR, and run sd2_model.sv in Icarus.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks  # noqa: E402
import integrator  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

FS_HZ = 256e3
BAND_HZ = 1e3
POINTS = 65536
SIGNAL_BIN = 41
AMPLITUDE_V = 0.2             # -6 dBFS of the 0.4 V reference
SETTLE_PERIODS = 1024
AGREEMENT_LEVELS = (-0.5, 0.0, 0.5)

# Capacitor ratios of the second integrator, in units of 0.1 pF
# (Ci2 14, Cin2 7, Cd 4 units, and about 1 unit on its virtual ground).
SECOND_INTEGRATOR = {
    "c_coeff": 7 / 14,
    "d_coeff": 4 / 14,
    "ota2_load_ratio": (7 + 4 + 1) / 14,
}
# (Cs + Cvg) / Ci1: 2 pF and about 0.4 pF on vg against 14 pF
OTA1_LOAD_RATIO = 2.4 / 14


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- parameters
def characterise(folder):
    parameters = {"vref": measure.VREF_V, "ota1_load_ratio": OTA1_LOAD_RATIO}
    parameters.update(SECOND_INTEGRATOR)
    with ThreadPoolExecutor(max_workers=1) as pool:
        block_parameters = pool.submit(blocks.characterise_blocks, folder)
        parameters.update(integrator.characterise_integrator(folder))
        parameters.update(block_parameters.result())
    path = os.path.join(folder, "model_parameters.txt")
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.12g}\n")
    return path, parameters


# ---------------------------------------------------------------- model
def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text else 1


def compile_model(folder, parameters_path, noise_seed=None, name="model.vvp"):
    binary = os.path.join(folder, name)
    noise_seed = seed() if noise_seed is None else noise_seed
    command = ["iverilog", "-g2012", "-o", binary,
               f'-Pmodel_tb.PARAMETERS="{parameters_path}"', f"-Pmodel_tb.SEED={noise_seed}",
               os.path.join(ROOT, "model", "sd2_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return binary


def run_model(binary, bits_path, arguments):
    result = subprocess.run(["vvp", "-n", binary, f"+bits={bits_path}"] + arguments,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper() or "$finish called" not in text:
        raise BenchError(f"the model did not finish: {text}")
    figures = {}
    for name in ("y1_peak_high", "y1_peak_low", "y2_peak_high", "y2_peak_low", "acd"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"the model printed no {name}")
        figures[name] = float(match.group(1))
    return figures


# ---------------------------------------------------------------- sine
# A single noise draw scatters the SNDR by about +/-0.8 dB, so the figures
# come from the mean power spectrum of these four draws.
SINE_SEEDS = (1, 2, 3, 4)


def run_sine(folder):
    parameters_path, _ = characterise(folder)
    edge = spectrum.band_edge(POINTS, FS_HZ, BAND_HZ)
    stimulus = [f"+settle={SETTLE_PERIODS}", f"+points={POINTS}", f"+amplitude={AMPLITUDE_V}", f"+bin={SIGNAL_BIN}"]
    powers, peaks = [], []
    for noise_seed in SINE_SEEDS:
        binary = compile_model(folder, parameters_path, noise_seed, f"model_{noise_seed}.vvp")
        bits_path = os.path.join(folder, f"sine_bits_{noise_seed}.txt")
        peaks.append(run_model(binary, bits_path, stimulus))
        powers.append(spectrum.power_spectrum(spectrum.bipolar(spectrum.read_bits(bits_path, POINTS))))
    figures = spectrum.power_figures(np.mean(powers, axis=0), edge, SIGNAL_BIN)
    for name in ("signal_dbfs", "sndr_db", "snr_db", "thd_db") + tuple(f"hd{h}_dbc" for h in range(2, 7)):
        if figures.get(name) is None:
            raise BenchError(f"no {name} from the spectrum")
        print(f"{name} = {figures[name]:.3f}")
    print(f"draws = {len(SINE_SEEDS)}")
    print(f"y1_peak = {max(max(one['y1_peak_high'], -one['y1_peak_low']) for one in peaks):.4f}")
    print(f"y2_peak = {max(max(one['y2_peak_high'], -one['y2_peak_low']) for one in peaks):.4f}")
    print(f"acd = {peaks[0]['acd']:.4f}")


# ---------------------------------------------------------------- transistor record
# the record of benches/modulator_sine.sp: bin 7 of 4,096 periods after 64,
# the sine starting at the release of reset with the phase of the run
RECORD_POINTS = 4096
RECORD_BIN = 7
RECORD_SEEDS = range(1, 17)   # noise draws, so the spread of one record shows


def record_phase():
    text = os.environ.get("SIGNOFF_PHASE", "")
    if not text:
        raise BenchError("no SIGNOFF_PHASE: run model_record with --at phase=DEG")
    return float(text)


def run_record(folder):
    """The model on the transistor sine bench's record, for the datasheet.
    The figures come from the mean of the power spectra of the noise draws;
    sndr_low_db and sndr_high_db are the lowest and highest of single draws,
    and quiet_* are those of one run without packet noise."""
    phase = record_phase()
    parameters_path, _ = characterise(folder)
    edge = spectrum.band_edge(RECORD_POINTS, FS_HZ, BAND_HZ)
    stimulus = [f"+settle={measure.SINE_SETTLE}", f"+points={RECORD_POINTS}",
                f"+amplitude={AMPLITUDE_V}", f"+bin={RECORD_BIN}", f"+phase={phase}"]
    powers, single = [], []
    for noise_seed in RECORD_SEEDS:
        binary = compile_model(folder, parameters_path, noise_seed, f"model_{noise_seed}.vvp")
        bits_path = os.path.join(folder, f"sine_bits_{noise_seed}.txt")
        run_model(binary, bits_path, stimulus)
        values = spectrum.bipolar(spectrum.read_bits(bits_path, RECORD_POINTS))
        powers.append(spectrum.power_spectrum(values))
        single.append(spectrum.power_figures(powers[-1], edge, RECORD_BIN, dc_bins=spectrum.RECORD_DC_BINS,
                                             tone_bins=spectrum.RECORD_TONE_BINS)["sndr_db"])
    figures = spectrum.power_figures(np.mean(powers, axis=0), edge, RECORD_BIN, dc_bins=spectrum.RECORD_DC_BINS,
                                     tone_bins=spectrum.RECORD_TONE_BINS)
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
    print(f"draws = {len(single)}")
    print(f"sndr_low_db = {min(single):.3f}")
    print(f"sndr_high_db = {max(single):.3f}")

    # The transistor transient has no device noise, so the model is also run
    # once with its packet noise set to zero, the like-for-like record.
    quiet_path = os.path.join(folder, "model_parameters_quiet.txt")
    with open(parameters_path) as source, open(quiet_path, "w") as quiet:
        lines = source.read().splitlines()
        if not any(line.split()[:1] == ["packet_noise_uv"] for line in lines):
            raise BenchError("the parameters hold no packet_noise_uv")
        for line in lines:
            quiet.write("packet_noise_uv 0\n" if line.split()[:1] == ["packet_noise_uv"] else line + "\n")
    binary = compile_model(folder, quiet_path, 1, "model_quiet.vvp")
    bits_path = os.path.join(folder, "sine_bits_quiet.txt")
    run_model(binary, bits_path, stimulus)
    quiet_figures = spectrum.spectral_figures(spectrum.read_bits(bits_path, RECORD_POINTS), FS_HZ, RECORD_BIN,
                                              BAND_HZ, dc_bins=spectrum.RECORD_DC_BINS,
                                              tone_bins=spectrum.RECORD_TONE_BINS)
    for name in ("sndr_db", "snr_db", "hd2_dbc"):
        print(f"quiet_{name} = {quiet_figures[name]:.3f}")


# ---------------------------------------------------------------- agreement
def transistor_deck(folder, level):
    """benches/modulator_dc.sp at one level, in a folder of its own."""
    subfolder = os.path.join(folder, f"transistors_{level:+.2f}")
    os.makedirs(subfolder, exist_ok=True)
    return integrator.write_deck("benches/modulator_dc.sp", subfolder, "modulator_dc.sp",
                                 {".param per=3906.25n level=0.5": f".param per=3906.25n level={level}"})


def level_tag(level):
    return f"{level:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")


def level_figures(row):
    """error_pct, the transistors' own |density - level|, and agreement_pct,
    |model - transistors|, of one level in percent of full scale."""
    return {"error_pct": measure.error_pct(row["transistors"], row["level"]),
            "agreement_pct": measure.error_pct(row["model"], row["transistors"])}


def agreement_figures(rows):
    """The row figures of the agreement runs: the worst error_pct,
    agreement_pct and power_uw over the levels, and the packet counts summed."""
    if not rows:
        raise BenchError("no agreement runs")
    each = [level_figures(row) for row in rows]
    return {
        "error_pct": max(figures["error_pct"] for figures in each),
        "agreement_pct": max(figures["agreement_pct"] for figures in each),
        "power_uw": max(row["power_uw"] for row in rows),
        "lost_packets": sum(row["lost_packets"] for row in rows),
        "wrong_packets": sum(row["wrong_packets"] for row in rows),
    }


def transistor_row(path, log, level):
    """The figures of one transistor run at a DC level."""
    waves = measure.read_waves(os.path.join(os.path.dirname(path), "modulator.txt"))
    vin, applied = measure.dc_level(waves)
    if abs(applied - level) > 1e-3:
        raise BenchError(f"the transistors ran at level {applied:.4f}, {level} set")
    try:
        power = integrator.figure(log, "power_uw")
    except integrator.CharacteriseError as error:
        raise BenchError(f"{path}: {error}") from None
    return {"vin": vin, "level": applied,
            "transistors": measure.triangular_density(measure.modulator_bits(waves)),
            "power_uw": power,
            "lost_packets": measure.lost_packets(waves)[0],
            "wrong_packets": measure.wrong_packets(waves)[0]}


def run_agreement(folder):
    """The model and the transistor modulator at the agreement levels.

    The transistor decks need no parameter, so they start first and run
    beside the characterisation, within the bench's slots."""
    decks = [transistor_deck(folder, level) for level in AGREEMENT_LEVELS]
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_logs = pool.submit(integrator.run_decks, decks)
        parameters_path, _ = characterise(folder)
        binary = compile_model(folder, parameters_path)
        model_density = {}
        for level in AGREEMENT_LEVELS:
            bits_path = os.path.join(folder, f"dc_bits_{level:+.2f}.txt")
            run_model(binary, bits_path, [f"+settle={measure.PERIODS_SETTLE}",
                                          f"+points={measure.PERIODS_MEASURED}", f"+level={level}"])
            model_density[level] = measure.triangular_density(
                spectrum.read_bits(bits_path, measure.PERIODS_MEASURED))
        logs = transistor_logs.result()

    rows = []
    for level, path, log in zip(AGREEMENT_LEVELS, decks, logs):
        row = transistor_row(path, log, level)
        row["model"] = model_density[level]
        tag = level_tag(level)
        each = level_figures(row)
        print(f"vin_{tag} = {row['vin']:.6f}")
        print(f"density_transistors_{tag} = {row['transistors']:.6f}")
        print(f"density_model_{tag} = {row['model']:.6f}")
        print(f"error_{tag}_pct = {each['error_pct']:.6f}")
        print(f"agreement_{tag}_pct = {each['agreement_pct']:.6f}")
        print(f"power_{tag}_uw = {row['power_uw']:.4f}")
        print(f"lost_packets_{tag} = {row['lost_packets']}")
        print(f"wrong_packets_{tag} = {row['wrong_packets']}")
        rows.append(row)
    figures = agreement_figures(rows)
    for name in ("error_pct", "agreement_pct"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"power_uw = {figures['power_uw']:.4f}")
    print(f"lost_packets = {figures['lost_packets']}")
    print(f"wrong_packets = {figures['wrong_packets']}")


COMMANDS = {"sine": run_sine, "agreement": run_agreement, "record": run_record}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: bench.py {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]](os.path.abspath(folder))
    except (BenchError, integrator.CharacteriseError, blocks.BlockError,
            measure.MeasureError, spectrum.SpectrumError) as error:
        print(f"bench.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
