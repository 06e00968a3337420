# ============================================================================
# test_deckstore.py -- the deck store's key and its copies
# ============================================================================
"""The deck store: what its key reads, and that a second run of the same
deck is copied, not simulated."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import deckstore  # noqa: E402
import integrator  # noqa: E402

BODY = """v1 a 0 1
r1 a b 1k
c1 b 0 1n
.param level=0.5
.control
tran 10n 2u
wrdata out.txt v(b)
.endc
.end
"""


def write(folder, header_lines, body=BODY, title="* store test"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    deck = folder / "deck.sp"
    deck.write_text(f"{title}\n.include {header}\n{body}")
    return str(deck)


@pytest.fixture
def store(monkeypatch, tmp_path):
    monkeypatch.setattr(deckstore, "STORE", str(tmp_path / "runs"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    return tmp_path


def test_comments_and_a_repeated_value_do_not_change_the_key(store):
    one = write(store / "one", ["* tt", ".temp 27"])
    two = write(store / "two", ["* tt level=0.5", ".temp 27", ".param level=0.5"])
    assert deckstore.key(one) == deckstore.key(two)


def test_a_different_value_or_include_changes_the_key(store):
    one = write(store / "one", [".temp 27"])
    other_value = write(store / "two", [".temp 27", ".param level=0.6"])
    other_include = write(store / "three", [".temp 85"])
    assert deckstore.key(one) != deckstore.key(other_value)
    assert deckstore.key(one) != deckstore.key(other_include)


def test_a_missing_include_leaves_the_deck_unkeyed(store):
    deck = store / "deck.sp"
    deck.write_text("* t\n.include absent.spice\n.end\n")
    with pytest.raises(deckstore.Unkeyed, match="absent.spice"):
        deckstore.key(str(deck))
    assert deckstore.Deck(str(deck)).key is None


def test_outputs_are_the_files_that_wrdata_names(store):
    assert deckstore.outputs(write(store / "one", [])) == ["out.txt"]


def test_second_run_is_copied(store):
    first = write(store / "one", ["* first bench"])
    second = write(store / "two", ["* second bench"])
    log_one, = integrator.run_decks([first], slots=1)
    assert not os.path.exists(store / "one" / "deck.store")
    log_two, = integrator.run_decks([second], slots=1)
    assert log_two == log_one
    assert (store / "two" / "out.txt").read_text() == (store / "one" / "out.txt").read_text()
    assert "copied from the run of " + first in (store / "two" / "deck.store").read_text()


def test_a_failed_run_is_not_stored(store):
    deck = write(store / "one", [], body="v1 a 0 1\nr1 a 0 1k\nxbad a nosuchcell\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(integrator.CharacteriseError):
        integrator.run_decks([deck], slots=1)
    assert not [name for name in os.listdir(deckstore.STORE)
                if os.path.isdir(os.path.join(deckstore.STORE, name))]


def test_modulator_dc_reads_each_deck_figure_once():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import measure
    import modulator_dc
    with open(modulator_dc.DECK) as handle:
        names = modulator_dc.deck_figure_names(handle.read())
    assert names == ["idd_avg", "out1_peak_max", "out1_peak_min", "out2_peak_max",
                     "out2_peak_min", "power_uw"]
    log = "\n".join(f"{name}             =  1.5e-06 from=  2.666000e-04 to=  2.266680e-03"
                    for name in names[:-1]) + "\npower_uw = 24.7115\n"
    figures = modulator_dc.deck_figures(log, names)
    assert figures["power_uw"] == 24.7115 and figures["idd_avg"] == 1.5e-06
    with pytest.raises(measure.MeasureError, match="0 values of power_uw"):
        modulator_dc.deck_figures(log.replace("power_uw", "power"), names)
