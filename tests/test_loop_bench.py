import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_stop_time_keeps_the_parameters_precision(tmp_path):
    t_end = 6.05898422e-06
    path = tmp_path / "loop.par"
    bench.write_parameters(path, 1.89, 5.79842196e-08, t_end)
    written = dict(line.split(" = ") for line in path.read_text().splitlines())
    assert float(written["t_end"]) == float(bench.seconds(t_end))
    # six digits would stop the run 4 ps early, past the measurement's 1 ps tolerance
    assert float(bench.seconds(t_end)) == pytest.approx(t_end, abs=1e-15)
    assert abs(float(f"{t_end:.6g}") - t_end) > 1e-12
