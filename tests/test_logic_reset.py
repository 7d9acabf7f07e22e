import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from reset import unknown_bits  # noqa: E402

CLEAN = "0" * 29


def test_known_answers():
    assert unknown_bits(f"unknown at reset: {CLEAN}\nunknown output bits: 0\n") == 0
    log = (f"unknown at reset: {'1111' + '0' * 25}\n"
           f"unknown at release: {'0' * 28 + '1'}\n"
           "unknown output bits: 5\n")
    assert unknown_bits(log) == 5


def test_garbled_logs_fail():
    with pytest.raises(ValueError):
        unknown_bits("")
    with pytest.raises(ValueError):
        unknown_bits(f"unknown at reset: {CLEAN}\n")
    with pytest.raises(ValueError):
        unknown_bits("unknown at reset: 0101\nunknown output bits: 2\n")
    with pytest.raises(ValueError):
        unknown_bits(f"unknown at reset: {'1' + '0' * 28}\nunknown output bits: 0\n")


def test_reset_bench():
    work = ROOT / "build" / "work" / "logic_tests" / "reset"
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    run = subprocess.run([sys.executable, "benches/reset.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "unknown_outputs = 0\n"
