import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("reset_sync.sv", "regs.sv", "seq.sv", "gray_counter.sv", "monitor.sv",
                                        "mash.sv", "lockdet.sv", "gonlane_logic.sv")]
WORK = ROOT / "build" / "work" / "logic_tests"


def simulate(bench, sources, simulator):
    """Build a testbench with Icarus or Verilator, run it and return its output."""
    testbench = ROOT / "rtl" / "tb" / f"{bench}.sv"
    WORK.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        for tool in ("iverilog", "vvp"):
            assert shutil.which(tool), f"{tool} is not on PATH"
        image = WORK / f"{bench}.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources), str(testbench)],
                               capture_output=True, text=True)
        command = ["vvp", "-n", str(image)]
    else:
        assert shutil.which("verilator"), "verilator is not on PATH"
        folder = WORK / "verilator" / bench
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        # the testbenches mix widths freely and wait for computed delays
        build = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps",
                                "-Wno-WIDTH", "-Wno-ZERODLY", "--top-module", bench, "-Mdir", str(folder),
                                *map(str, sources), str(testbench)], capture_output=True, text=True)
        command = [str(folder / f"V{bench}")]
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(command, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (WORK / f"{bench}.{simulator}.log").write_text(output)
    assert run.returncode == 0, output
    return output


def failures_of(output):
    """Return (checks, failures) from a self-checking testbench, or raise if they are missing."""
    checks = re.findall(r"^checks = (\d+)$", output, re.M)
    failures = re.findall(r"^failures = (\d+)$", output, re.M)
    if len(checks) != 1 or len(failures) != 1:
        raise ValueError("testbench did not report its checks and failures")
    return int(checks[0]), int(failures[0])


def check_bench(bench, sources, simulator):
    output = simulate(bench, sources, simulator)
    checks, failures = failures_of(output)
    assert checks > 0
    assert failures == 0, "\n".join(line for line in output.splitlines() if line.startswith("FAIL"))


SIMULATORS = ["icarus", "verilator"]


def test_lint():
    assert shutil.which("verilator"), "verilator is not on PATH"
    sources = [*RTL, ROOT / "cosim" / "gonlane_cosim.sv"]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "gonlane_cosim", *map(str, sources)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_mash(simulator):
    check_bench("tb_mash", [ROOT / "rtl" / "mash.sv"], simulator)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_regs(simulator):
    check_bench("tb_regs", RTL, simulator)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_lockdet(simulator):
    check_bench("tb_lockdet", RTL, simulator)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_monitor(simulator):
    check_bench("tb_monitor", [ROOT / "rtl" / "gray_counter.sv", ROOT / "rtl" / "monitor.sv"], simulator)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_seq(simulator):
    check_bench("tb_seq", RTL, simulator)


def test_failures_of():
    assert failures_of("x\nchecks = 12\nfailures = 0\n") == (12, 0)
    assert failures_of("FAIL a\nchecks = 3\nfailures = 2\n") == (3, 2)
    with pytest.raises(ValueError):
        failures_of("checks = 3\n")
    with pytest.raises(ValueError):
        failures_of("checks = 3\nfailures = 0\nchecks = 3\nfailures = 1\n")
    with pytest.raises(ValueError):
        failures_of("failures = 0 of 3\nchecks = 3\n")


# deliberate bugs in the lock detector, each with a line that tb_lockdet must print
LOCKDET_BUGS = {
    "lockdet_probe_ignored": "fractional mode: locked with a standing lag of 3.7 ns",
    "lockdet_probe_anywhere": "of a VCO period from the mean",
    "lockdet_room_ignored": "D = 2 out of range",
    "lockdet_watchdog_rising": "lol during a healthy start",
}


@pytest.mark.parametrize("bug", sorted(LOCKDET_BUGS))
def test_lockdet_catches(bug, tmp_path):
    for source in RTL:
        (tmp_path / "rtl").mkdir(exist_ok=True)
        shutil.copy(source, tmp_path / "rtl" / source.name)
    patch = ROOT / "tests" / "cases" / f"{bug}.patch"
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    output = simulate("tb_lockdet", [tmp_path / "rtl" / source.name for source in RTL], "icarus")
    checks, failures = failures_of(output)
    assert failures > 0
    assert any(LOCKDET_BUGS[bug] in line for line in output.splitlines() if line.startswith("FAIL"))
