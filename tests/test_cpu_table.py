import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools import cpu_table

ROOT = Path(__file__).resolve().parent.parent


def written(path, minute):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (minute * 60, minute * 60))


def test_spans_and_samples(tmp_path):
    spec = tmp_path / "gonlane" / "spec"
    written(spec / "loop" / "tt_27C_1v80" / "a.log", 100)
    written(spec / "loop" / "tt_27C_1v80" / "b.log", 107.5)
    written(spec / "pump" / "tt_27C_1v80_sample_1" / "a.log", 10)
    written(spec / "pump" / "tt_27C_1v80_sample_1" / "b.log", 11)
    written(spec / "pump" / "tt_27C_1v80_sample_2" / "a.log", 20)
    written(spec / "pump" / "tt_27C_1v80_sample_2" / "b.log", 22)
    table = cpu_table.bench_minutes(spec)
    assert table["loop"]["tt_27C_1v80"][0] == pytest.approx(7.5)
    assert table["pump"]["tt_27C_1v80"] == [pytest.approx(3.0), 2]
    text = cpu_table.rst({"gonlane": (table, {})}, "title")
    assert "3.0 (2 samples)" in text and "10.5" in text


def test_run_at_a_setting_has_its_own_line(tmp_path):
    spec = tmp_path / "gonlane" / "spec"
    written(spec / "ring" / "ff_n40C_1v89" / "a.log", 0)
    written(spec / "ring" / "ff_n40C_1v89" / "b.log", 4)
    written(spec / "ring" / "ff_n40C_1v89_temp_125" / "a.log", 10)
    written(spec / "ring" / "ff_n40C_1v89_temp_125" / "b.log", 15)
    table = cpu_table.bench_minutes(spec)
    assert table["ring"]["ff_n40C_1v89"][0] == pytest.approx(4.0)
    assert table["ring at temp 125"]["ff_n40C_1v89"][0] == pytest.approx(5.0)
    text = cpu_table.rst({"gonlane": (table, {})}, "title")
    assert "ring at temp 125" in text and "9.0" in text


def test_unknown_corner_fails(tmp_path):
    spec = tmp_path / "spec"
    written(spec / "loop" / "nokit_corner" / "a.log", 1)
    with pytest.raises(SystemExit):
        cpu_table.rst({"x": (cpu_table.bench_minutes(spec), {})}, "title")


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "tools/cpu_table.py", str(tmp_path / "none"), "--title", "t"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
