import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools.hkmash import hkmash, probe_edges

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "work" / "logic_tests"
BLOCK = 1000
CYCLES = 131 * BLOCK
# edges from run to the first y: two synchroniser flops, the load of N and F,
# three accumulator stages and the output adder
LATENCY = 6
# D leaves the open-loop ratio on the fourth edge after run
OPEN_RATIO = 4
OPEN_CYCLES = 3
CASES = {1: 7, 2: 6, 64: 8, 100: 7, 37: 6, 126: 8}


def parse(output):
    """Return {F: (y array, d array, near array)} from the dump testbench."""
    rows = {}
    lines = output.splitlines()
    for line in lines:
        if not line.startswith("block"):
            continue
        match = re.fullmatch(r"block (\d+) (\d+) ([0-7]+) ([0-9a-f]+) ([01]+)", line)
        if not match or any(len(match.group(column)) != BLOCK for column in (3, 4, 5)):
            raise ValueError(f"unparsed line: {line[:60]!r}")
        rows.setdefault(int(match.group(1)), []).append((int(match.group(2)), *match.group(3, 4, 5)))
    if "done" not in lines:
        raise ValueError("the dump did not finish")
    result = {}
    for frac, blocks in rows.items():
        if [first for first, *_ in blocks] != list(range(0, len(blocks) * BLOCK, BLOCK)):
            raise ValueError(f"cycles missing for F = {frac}")
        y = np.array([int(digit, 8) - 3 for _, digits, _, _ in blocks for digit in digits])
        d = np.array([int(digit, 16) for _, _, digits, _ in blocks for digit in digits])
        near = np.array([digit == "1" for *_, digits in blocks for digit in digits])
        result[frac] = (y, d, near)
    return result


@pytest.fixture(scope="module")
def dump():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    WORK.mkdir(parents=True, exist_ok=True)
    image = WORK / "tb_mash_dump.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "mash.sv"),
                            str(ROOT / "rtl" / "tb" / "tb_mash_dump.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return parse(run.stdout)


@pytest.mark.parametrize("frac", sorted(CASES))
def test_rtl_matches_model(dump, frac):
    ratio = CASES[frac]
    y, d, _ = dump[frac]
    assert len(y) == CYCLES
    expected = np.array(hkmash(frac, CYCLES - LATENCY))
    assert np.all(y[:LATENCY] == 0)
    assert np.array_equal(y[LATENCY:], expected)
    assert np.all(d[:OPEN_CYCLES] == OPEN_RATIO)
    assert np.all(d[OPEN_CYCLES:LATENCY + 1] == ratio)
    assert np.array_equal(d[LATENCY + 1:], ratio + expected[:-1])


@pytest.mark.parametrize("frac", sorted(CASES))
def test_probe_edges_match_model(dump, frac):
    # near, read before an edge, belongs to the y registered at that edge
    _, _, near = dump[frac]
    expected = probe_edges(frac, CYCLES - LATENCY)
    assert np.array_equal(near[LATENCY - 1:-1], expected)
    assert 0.2 < near.mean() < 0.3


def test_probe_edges_shifted_a_cycle_disagree(dump):
    _, _, near = dump[37]
    expected = probe_edges(37, CYCLES - LATENCY)
    assert not np.array_equal(near[LATENCY:], expected)
    assert not np.array_equal(near[LATENCY - 2:-2], expected)


def test_parse_rejects_garbled():
    first = "0" * (BLOCK - 1) + "7"
    second = "7" * (BLOCK - 1) + "c"
    third = "0" * (BLOCK - 1) + "1"
    good = f"block 5 0 {first} {second} {third}\nblock 5 1000 {first} {second} {third}\ndone\n"
    y, d, near = parse(good)[5]
    assert list(y[:2]) == [-3, -3] and y[BLOCK - 1] == 4 and len(y) == 2 * BLOCK
    assert d[0] == 7 and d[BLOCK - 1] == 12
    assert not near[0] and near[BLOCK - 1] and near.sum() == 2
    with pytest.raises(ValueError):
        parse(f"block 5 0 {first[:-1]}8 {second} {third}\ndone\n")
    with pytest.raises(ValueError):
        parse(f"block 5 0 {first[:-1]} {second} {third}\ndone\n")
    with pytest.raises(ValueError):
        parse(f"block 5 0 {first} {second} {third[:-1]}2\ndone\n")
    with pytest.raises(ValueError):
        parse(f"block 5 0 {first} {second}\ndone\n")
    with pytest.raises(ValueError):
        parse(f"block 5 0 {first} {second} {third}\nblock 5 2000 {first} {second} {third}\ndone\n")
    with pytest.raises(ValueError):
        parse(f"block 5 0 {first} {second} {third}\n")
