# ============================================================================
# test_blocks.py -- known-answer tests of the block characterisation
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402


# ---------------------------------------------------------------- helpers
def probe_log(probes, vdd=1.8):
    lines = ["Note: Simulation executed from .control section"]
    for step, (diff_mv, q) in enumerate(probes):
        lines += [f"probe_diff_mv_{step} = {diff_mv}",
                  f"probe_q_{step} = {q}",
                  f"probe_vdd_{step} = {vdd}"]
    lines.append(f"probe_count = {len(probes)}")
    return "\n".join(lines) + "\n"


def ota_log(cell, skip=None):
    lines = []
    for index, name in enumerate(blocks.gain_names(cell)):
        lines.append(f"{name} = {68 + 0.1 * index}")
    lines += [f"{cell}_out_high = 0.899909", f"{cell}_out_low = -0.887473"]
    return "\n".join(line for line in lines if not line.startswith(f"{skip} ")) + "\n"


# ---------------------------------------------------------------- printed figures
def test_parse_reads_figures_among_other_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "gain_mid            =  7.136540e+01\n"
            "ota1_gain_db_08 = 71.3654\n"
            "  ota1_out_low = -0.887473  \n"
            "No. of Data Rows : 1\n")
    figures = blocks.parse_figures(text, ["ota1_gain_db_08", "ota1_out_low"])
    assert figures == {"ota1_gain_db_08": pytest.approx(71.3654),
                       "ota1_out_low": pytest.approx(-0.887473)}


def test_parse_takes_whole_names_only():
    text = "probe_q_10 = 1.8\nprobe_q_1 = 3e-06\n"
    assert blocks.parse_figures(text, ["probe_q_1"]) == {"probe_q_1": pytest.approx(3e-6)}


@pytest.mark.parametrize("line", [
    "ota1_out_high = 0.89x",
    "ota1_out_high = ",
    "ota1_out_high 0.9",
    "ota1_out_high = 0.9 V",
])
def test_parse_refuses_garbled_line(line):
    with pytest.raises(blocks.BlockError):
        blocks.parse_figures(line + "\n", ["ota1_out_high"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_parse_refuses_values_not_finite(value):
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.parse_figures(f"ota1_out_high = {value}\n", ["ota1_out_high"])


def test_parse_refuses_missing_figure():
    with pytest.raises(blocks.BlockError, match="ota1_out_low"):
        blocks.parse_figures("ota1_out_high = 0.9\n", ["ota1_out_high", "ota1_out_low"])


def test_parse_refuses_figure_printed_twice():
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.parse_figures("ota1_out_high = 0.9\nota1_out_high = 0.8\n", ["ota1_out_high"])


@pytest.mark.parametrize("line", [
    "Error: measure  a  find(AT) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 2e-10, timestep = 2.5e-20",
    "tran simulation(s) aborted",
    " meas tran start when v(clkc)=0.18 rise=1 failed!",
])
def test_failed_run_is_recognised(line):
    assert blocks.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Pdibl2 = -5.49364e-05 is negative.",
    "Note: Simulation executed from .control section",
    "probe_diff_mv_3 = 9.94002",
])
def test_normal_output_passes(line):
    assert not blocks.FAILURE.search(line)


# ---------------------------------------------------------------- names and decks
def test_parameter_names():
    names = blocks.parameter_names()
    assert len(names) == len(set(names)) == 2 * (17 + 2) + 1
    assert names[0] == "ota1_gain_db_00"
    assert "ota2_gain_db_16" in names
    assert names[-1] == "comparator_offset_mv"


def test_ota_deck_covers_every_level():
    deck = blocks.ota_deck("ota2")
    words = deck.split("foreach name ")[1].split("\n")[0].split()
    assert words == [f"{index:02d}" for index in range(17)]
    levels = [blocks.LEVEL_FIRST_V + blocks.LEVEL_STEP_V * index for index in range(17)]
    assert levels[0] == pytest.approx(-0.40)
    assert levels[8] == pytest.approx(0.0, abs=1e-12)
    assert levels[16] == pytest.approx(0.40)
    assert "@" not in deck
    assert "xdut      inp    inn    out    ibias  vdda   0      ota2" in deck


def test_comparator_deck_is_filled():
    deck = blocks.comparator_deck()
    assert "@" not in deck
    assert "while halvings lt 10" in deck


def test_deck_needs_header(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.deck_text("title", "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(blocks.BlockError, match="no file"):
        blocks.deck_text("title", "")


def test_deck_starts_with_title_and_includes(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = blocks.deck_text("ota1_blocks: gain", "vdd vdd 0 1.8\n").splitlines()
    assert lines[:3] == ["ota1_blocks: gain", f".include {header}", f".include {netlist}"]


# ---------------------------------------------------------------- comparator crossing
def test_crossing_known_answer():
    probes = [(-20.0, 0), (20.0, 1), (0.0, 0), (10.0, 1), (5.0, 0), (5.04, 1)]
    assert blocks.crossing(probes, 0.05) == pytest.approx(5.02)


def test_crossing_negative_offset():
    probes = [(-20.0, 0), (20.0, 1), (0.0, 1), (-10.0, 0), (-5.0, 1), (-5.04, 0)]
    assert blocks.crossing(probes, 0.05) == pytest.approx(-5.02)


def test_crossing_ignores_probe_order():
    ascending = [(-3.0, 0), (-2.98, 0), (-2.96, 1), (7.0, 1)]
    descending = list(reversed(ascending))
    assert blocks.crossing(ascending, 0.05) == pytest.approx(-2.97)
    assert blocks.crossing(descending, 0.05) == pytest.approx(-2.97)


def test_crossing_takes_closest_pair():
    # the highest 0 and the lowest 1, whichever comes first
    first = [(1.0, 0), (1.03, 0), (1.06, 1), (1.2, 1)]
    second = [(1.2, 1), (1.06, 1), (1.03, 0), (1.0, 0)]
    assert blocks.crossing(first, 0.05) == pytest.approx(1.045)
    assert blocks.crossing(second, 0.05) == pytest.approx(1.045)


def test_crossing_refuses_no_flip():
    with pytest.raises(blocks.BlockError, match="never flipped"):
        blocks.crossing([(-20.0, 0), (20.0, 0)], 0.05)
    with pytest.raises(blocks.BlockError, match="never flipped"):
        blocks.crossing([(-20.0, 1), (20.0, 1)], 0.05)


def test_crossing_refuses_inverted_decisions():
    with pytest.raises(blocks.BlockError, match="monotonic"):
        blocks.crossing([(-20.0, 1), (20.0, 0), (0.0, 1), (0.02, 0)], 0.05)


def test_crossing_refuses_coarse_result():
    with pytest.raises(blocks.BlockError, match="only to"):
        blocks.crossing([(-20.0, 0), (20.0, 1), (0.0, 0), (0.1, 1)], 0.05)


def test_decision_from_latch_output():
    assert blocks.decision(1.79988, 1.8) == 1
    assert blocks.decision(-6.6e-06, 1.8) == 0
    assert blocks.decision(1.6, 1.62) == 1
    with pytest.raises(blocks.BlockError, match="undecided"):
        blocks.decision(0.9, 1.8)


# ---------------------------------------------------------------- characterisation from a log
def test_comparator_offset_from_log(monkeypatch, tmp_path):
    probes = [(-20.05, 3e-06), (19.94, 1.79988), (-0.06, 5e-06), (9.94, 1.8),
              (4.94, -2.6e-05), (7.44, 1.8), (6.19, 1.8), (5.57, 5e-06),
              (5.88, -4e-05), (6.03, 1.8), (5.96, 1.8), (5.92, 6e-06)]
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: probe_log(probes))
    offset = blocks.characterise_comparator(str(tmp_path))["comparator_offset_mv"]
    assert offset == pytest.approx(5.94)


def test_comparator_offset_refuses_undecided_probe(monkeypatch, tmp_path):
    probes = [(-20.0, 0.0), (20.0, 1.8), (0.0, 0.95)]
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: probe_log(probes))
    with pytest.raises(blocks.BlockError, match="undecided"):
        blocks.characterise_comparator(str(tmp_path))


def test_comparator_offset_refuses_missing_probe(monkeypatch, tmp_path):
    text = probe_log([(-20.0, 0.0), (20.0, 1.8)]).replace("probe_q_1 = 1.8\n", "")
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: text)
    with pytest.raises(blocks.BlockError, match="probe_q_1"):
        blocks.characterise_comparator(str(tmp_path))


def test_ota_figures_from_log(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: ota_log("ota1"))
    figures = blocks.characterise_ota(str(tmp_path), "ota1")
    assert len(figures) == 19
    assert figures["ota1_gain_db_16"] == pytest.approx(69.6)
    assert figures["ota1_out_low"] == pytest.approx(-0.887473)


def test_ota_figures_refuse_missing_level(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "run_deck",
                        lambda *arguments: ota_log("ota2", skip="ota2_gain_db_07"))
    with pytest.raises(blocks.BlockError, match="ota2_gain_db_07"):
        blocks.characterise_ota(str(tmp_path), "ota2")
