import importlib.util
import os
from pathlib import Path

import pytest

from model import bandwalk
from tools.spice import Corner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("phases_bench", os.path.join(ROOT, "benches", "phases.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def corner(tmp_path):
    return Corner(tmp_path, Path("/nowhere/header.spice"), Path("/nowhere/cells.spice"), 1.8,
                  "tt_27C_1v80", "tt", 27.0)


def fake_runs(monkeypatch, table):
    runs = []

    def held(found, bands):
        runs.append(list(bands))
        return {band: table[band] for band in bands}

    monkeypatch.setattr(bench, "held_frequencies", held)
    return runs


def nominal_table(scale=1.0):
    return {band: scale * 767.16e6 * 1.11 ** (band - 12) for band in range(16)}


def test_nominal_search_needs_one_run(tmp_path, monkeypatch):
    table = nominal_table()
    runs = fake_runs(monkeypatch, table)
    band, held = bench.search(corner(tmp_path))
    assert band == 12 and held == table[12]
    assert runs == [sorted(bench.NOMINAL_HELD)]


def test_search_leaves_the_band_of_the_logic(tmp_path, monkeypatch):
    # band 13 above 800 MHz but nearer it than band 12
    table = nominal_table()
    table[12], table[13] = 760e6, 805e6
    fake_runs(monkeypatch, table)
    band, _ = bench.search(corner(tmp_path))
    expected, _ = bandwalk.search_or_fail(lambda code: table[code], bench.TARGET)
    assert band == expected == 13


def test_a_band_off_the_nominal_path_gets_its_own_run(tmp_path, monkeypatch):
    # band 12 above 800 MHz sends the search to bands 10 and 11, which the first run did not hold
    table = nominal_table(1.08)
    runs = fake_runs(monkeypatch, table)
    band, _ = bench.search(corner(tmp_path))
    assert band == bandwalk.search_or_fail(lambda code: table[code], bench.TARGET)[0]
    assert runs[1:] == [[10], [11]]


def test_a_search_that_the_logic_fails_stops_the_bench(tmp_path, monkeypatch):
    table = {band: 500e6 for band in range(16)}
    fake_runs(monkeypatch, table)
    with pytest.raises(bandwalk.SearchFailed):
        bench.search(corner(tmp_path))


def test_held_deck_sets_each_band(tmp_path):
    deck = bench.held_deck(corner(tmp_path), [8, 13])
    assert "alter vb3 dc=1.8" in deck and "alter vb0 dc=0" in deck
    assert 'echo "held_8 = $&held"' in deck and 'echo "held_13 = $&held"' in deck
    assert "xmmd" not in deck


def test_decks_draw_no_mismatch_of_their_own(tmp_path):
    # signoff sets the seed of each sample in its header
    for deck in (bench.held_deck(corner(tmp_path), [12]), bench.measuring_deck(corner(tmp_path), 12, 767e6)):
        assert "seed" not in deck.lower()
        assert ".include /nowhere/header.spice" in deck


def test_measuring_deck_carries_the_load_and_saves_every_node(tmp_path):
    deck = bench.measuring_deck(corner(tmp_path), 12, 767e6)
    assert "xmmd vddd 0 fvco fout d0 d1 d2 d3 mmd" in deck
    assert all(f"xlane{index} vlane 0 ph{index} lane_sampler" in deck for index in range(8))
    saved = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert all(f"v(ph{index})" in saved and f"v(xring.r{index})" in saved for index in range(8))
    # one settling cycle, then four measured ones
    assert "first_edge when v(ph0)=$&half rise=2" in deck
    assert "last_edge when v(ph0)=$&half rise=6" in deck
