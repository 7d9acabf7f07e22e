import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def figures(tmp_path, outputs, supply="0 0 1u 1.8"):
    # synthetic supply and sense-resistor drops (1 mV on 1 kohm is 1 uA)
    lines = ["* synthetic bias start-up",
             f"vsupply supply 0 pwl({supply})",
             "esame vdda 0 supply 0 1"]
    for node, points in outputs.items():
        lines.append(f"v{node} vdda {node} pwl({points})")
    lines += [".tran 2n 12u 0 2n", control_block(), ".end"]
    deck = tmp_path / "case.sp"
    deck.write_text("\n".join(lines) + "\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in ("start_us", "iref_ua"):
            found[match.group(1)] = match.group(2)
    return found


SETTLED = "0 0 0.5u 10m"
RISE_LATE = "0 0 1.8u 10m"
OVERSHOOT = "0 0 0.5u 10m 2.2u 10m 2.21u 11m 2.5u 10m"


def test_worst_output_counts_from_start_of_rise(tmp_path):
    result = figures(tmp_path, {"scpi": RISE_LATE, "scpp": SETTLED, "slpf": OVERSHOOT})
    # the overshoot leaves the 10.5 mV bound at 2.35 us
    assert float(result["start_us"]) == pytest.approx(2.35, abs=0.01)
    assert float(result["iref_ua"]) == pytest.approx(10.0, rel=1e-3)


def test_worst_output_in_the_other_order(tmp_path):
    result = figures(tmp_path, {"scpi": OVERSHOOT, "scpp": SETTLED, "slpf": RISE_LATE})
    assert float(result["start_us"]) == pytest.approx(2.35, abs=0.01)


def test_slow_rise_alone(tmp_path):
    result = figures(tmp_path, {"scpi": SETTLED, "scpp": RISE_LATE, "slpf": SETTLED})
    # 9.5 mV is reached at 1.71 us on the ramp to 1.8 us
    assert float(result["start_us"]) == pytest.approx(1.71, abs=0.01)


def test_settled_during_rise_counts(tmp_path):
    result = figures(tmp_path, {"scpi": SETTLED, "scpp": SETTLED, "slpf": SETTLED})
    # the 0.5 us ramp to 10 mV passes 9.5 mV at 0.475 us
    assert float(result["start_us"]) == pytest.approx(0.475, abs=0.01)


def test_late_ramp_counts_from_its_own_start(tmp_path):
    result = figures(tmp_path, {"scpi": OVERSHOOT, "scpp": SETTLED, "slpf": SETTLED},
                     supply="0 0 0.5u 0 1.5u 1.8")
    assert float(result["start_us"]) == pytest.approx(1.85, abs=0.01)


def test_dead_output_never_settles(tmp_path):
    result = figures(tmp_path, {"scpi": SETTLED, "scpp": "0 0 1u 0", "slpf": SETTLED})
    assert float(result["start_us"]) > 10


def test_missing_output_gives_no_figure(tmp_path):
    result = figures(tmp_path, {"scpi": SETTLED, "scpp": SETTLED})
    assert "start_us" not in result
