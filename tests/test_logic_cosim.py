import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import loopmeas, spice
from tools.hkmash import hkmash

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cosim_smoke.sp"
RUN_DIR = ROOT / "build" / "work" / "cosim_smoke"
NINT = 7
FRAC = 37
OPEN_RATIO = 4
MODULUS = 127
DIV_PERIOD = 9.9e-9
SAMPLE_START = 1.05e-9
FIRST_CLOCK_EDGE = 12e-9


def align(ratios, n, frac):
    """Return the sample at which the modulator output starts, checked against the model.

    D holds the open-loop ratio, then N, until the first y of the model.
    """
    ratios = np.asarray(ratios)
    opened = int(np.flatnonzero(ratios != OPEN_RATIO)[0])
    model = n + np.asarray(hkmash(frac, len(ratios)))
    first_model = int(np.flatnonzero(model != n)[0])
    first_logic = opened + int(np.flatnonzero(ratios[opened:] != n)[0])
    start = first_logic - first_model
    if start < opened:
        raise ValueError("D left N earlier than the model allows")
    if np.any(ratios[opened:start] != n):
        raise ValueError("D moved before the modulator started")
    return start


@pytest.fixture(scope="module")
def smoke():
    build = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    if RUN_DIR.exists():
        shutil.rmtree(RUN_DIR)
    RUN_DIR.mkdir(parents=True)

    # signoff puts the project root in place of $ROOT, and so does this run
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    spice.run(RUN_DIR, "run", deck, outputs=("cosim_smoke.txt",))
    names = ("ratio", "readback", "preset_mid", "closed")
    columns = spice.read_table(RUN_DIR / "cosim_smoke.txt", names)
    table = np.column_stack([columns[name] for name in ("time", *names)])
    assert len(table) > 300
    cycles = (table[:, 0] - SAMPLE_START) / DIV_PERIOD
    assert np.all(np.abs(cycles - np.rint(cycles)) < 1e-3), "samples off the mid-cycle grid"
    assert table[0, 0] < FIRST_CLOCK_EDGE
    levels = table[:, 1:]
    assert np.all(np.abs(levels - np.rint(levels)) < 0.01), "a sample fell on an edge"
    return np.rint(levels).astype(int)


def test_d_follows_the_model(smoke):
    ratios = smoke[:, 0]
    start = align(ratios, NINT, FRAC)
    dithered = ratios[start:]
    expected = NINT + np.asarray(hkmash(FRAC, len(dithered)))
    # once the loop is closed the lock detector's phase probe moves a ratio and returns it
    assert loopmeas.join_misses(dithered - expected) == 0
    assert len(dithered) >= 2 * MODULUS


def test_d_mean(smoke):
    ratios = smoke[:, 0]
    start = align(ratios, NINT, FRAC)
    window = ratios[start:start + MODULUS]
    assert len(set(window)) > 2
    assert window.min() >= 3 and window.max() <= 12
    # a 127-cycle window holds F carries of the first stage, and the
    # differenced later stages add at most 3 at its ends
    assert abs(window.sum() - (NINT * MODULUS + FRAC)) <= 3


def test_readback_and_preset(smoke):
    readback = smoke[:, 1]
    preset_mid = smoke[:, 2]
    assert readback[-1] == FRAC
    # the first sample comes before any clock edge, so it shows the reset values
    assert smoke[0, 0] == OPEN_RATIO
    # a preset start holds the loop open without presetting the filter
    assert np.all(preset_mid == 0)
    closed = smoke[:, 3]
    assert closed[0] == 0 and closed[-1] == 1
    release = int(np.flatnonzero(closed == 1)[0])
    assert np.all(closed[release:] == 1)


def test_modulator_leads_release(smoke):
    # D leaves the open-loop ratio before the detector is released
    ratios = smoke[:, 0]
    release = int(np.flatnonzero(smoke[:, 3] == 1)[0])
    opened = int(np.flatnonzero(ratios != OPEN_RATIO)[0])
    assert 0 < opened < release


def test_align_known_answers():
    model = NINT + np.asarray(hkmash(FRAC, 300))
    delayed = np.concatenate((np.full(5, OPEN_RATIO), np.full(4, NINT), model))[:300]
    assert align(delayed, NINT, FRAC) == 9
    early = delayed.copy()
    early[5] = NINT + 1
    with pytest.raises(ValueError):
        align(early, NINT, FRAC)
    with pytest.raises(IndexError):
        align(np.full(300, NINT), NINT, FRAC)
    with pytest.raises(IndexError):
        align(np.full(300, OPEN_RATIO), NINT, FRAC)
