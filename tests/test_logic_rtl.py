import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import sequence

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("reset_sync.sv", "regs.sv", "seq.sv", "gray_counter.sv", "monitor.sv", "mash.sv", "lockdet.sv",
         "gonlane_logic.sv")
RTL = [ROOT / "rtl" / name for name in NAMES]
WORK = ROOT / "build" / "work" / "logic_tests"
HARNESS = ROOT / "rtl" / "tb"
CASES = ROOT / "tests" / "cases"


def simulate(bench, sources, simulator, work=WORK, plusargs=()):
    """Build a testbench with Icarus or Verilator, run it with plusargs and return its output."""
    testbench = ROOT / "rtl" / "tb" / f"{bench}.sv"
    work.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        for tool in ("iverilog", "vvp"):
            assert shutil.which(tool), f"{tool} is not on PATH"
        image = work / f"{bench}.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(HARNESS), "-o", str(image), *map(str, sources),
                                str(testbench)], capture_output=True, text=True)
        command = ["vvp", "-n", str(image)]
    else:
        assert shutil.which("verilator"), "verilator is not on PATH"
        folder = work / "verilator" / bench
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        # The testbenches mix widths freely and wait for computed delays. The C++ is compiled without
        # optimisation, which halves the build and costs a few seconds of run time.
        build = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ns/1ps",
                                "-Wno-WIDTH", "-Wno-ZERODLY", f"-I{HARNESS}", "--top-module", bench,
                                "-MAKEFLAGS", "OPT_FAST=-O0 OPT_GLOBAL=-O0", "-Mdir", str(folder),
                                *map(str, sources), str(testbench)], capture_output=True, text=True)
        command = [str(folder / f"V{bench}")]
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([*command, *plusargs], capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / f"{bench}.{simulator}.log").write_text(output)
    assert run.returncode == 0, output
    return output


def failures_of(output):
    """Return (checks, failures) from a self-checking testbench, or raise if they are missing."""
    checks = re.findall(r"^checks = (\d+)$", output, re.M)
    failures = re.findall(r"^failures = (\d+)$", output, re.M)
    if len(checks) != 1 or len(failures) != 1:
        raise ValueError("testbench did not report its checks and failures")
    return int(checks[0]), int(failures[0])


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Simulate each testbench once for each simulator and planted bug, and share its output between tests."""
    outputs = {}

    def output(bench, simulator="icarus", patch=None, plusargs=()):
        key = (bench, simulator, patch, tuple(plusargs))
        if key not in outputs:
            if patch is None:
                outputs[key] = simulate(bench, RTL, simulator, plusargs=plusargs)
            else:
                folder = tmp_path_factory.mktemp(patch)
                outputs[key] = simulate(bench, patched_rtl(patch, folder), simulator, work=folder / "work",
                                        plusargs=plusargs)
        return outputs[key]

    return output


def check_bench(bench, sources, simulator):
    check_output(simulate(bench, sources, simulator))


def check_output(output):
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
def test_seq(simulator, run):
    check_output(run("tb_seq", simulator))


def test_failures_of():
    assert failures_of("x\nchecks = 12\nfailures = 0\n") == (12, 0)
    assert failures_of("FAIL a\nchecks = 3\nfailures = 2\n") == (3, 2)
    with pytest.raises(ValueError):
        failures_of("checks = 3\n")
    with pytest.raises(ValueError):
        failures_of("checks = 3\nfailures = 0\nchecks = 3\nfailures = 1\n")
    with pytest.raises(ValueError):
        failures_of("failures = 0 of 3\nchecks = 3\n")


# the sequencer's own timing against the lock-time model

def closed_after_reset(output, name):
    """Reference cycles from the release of rst_n to CLOSED in one start of tb_seq."""
    found = re.findall(rf"^{re.escape(name)}: .*\bCLOSED@(\d+)$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"tb_seq printed no single timing for {name}")
    return int(found[0])


def test_model_counts_the_sequence_as_the_rtl_runs_it(run):
    output = run("tb_seq")
    counts = sequence.counts()
    assert closed_after_reset(output, "below") == sequence.start_cycles(counts, 5)
    assert closed_after_reset(output, "bottom") == sequence.start_cycles(counts, 5, band_zero=True)


def test_closed_after_reset_reads_one_start():
    text = "below: BIAS@1 IDLE@258 RELEASE@1174 CLOSED@1206\nbottom: BIAS@1 CLOSED@1277\n"
    assert closed_after_reset(text, "below") == 1206
    with pytest.raises(ValueError):
        closed_after_reset(text, "above")
    with pytest.raises(ValueError):
        closed_after_reset(text + text, "below")


# deliberate bugs, each applied to a copy of rtl/, that a testbench or the timing comparison must catch

PLANTED = [
    ("seq_failed_owns_words", "tb_seq"),
    ("seq_failed_owns_words", "tb_regs"),
    ("seq_code_16_fails", "tb_seq"),
    ("seq_search_extra_cycle", "tb_seq"),
    ("regs_ip_zero_taken", "tb_regs"),
    ("regs_ratio_on_frac_only", "tb_regs"),
    ("regs_nint_taken_while_owned", "tb_seq"),
    ("regs_stop_refused", "tb_seq"),
    ("regs_stop_refused", "tb_regs"),
]


def patched_rtl(patch, folder):
    assert shutil.which("patch"), "patch is not on PATH"
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / f"{patch}.patch")],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return [folder / "rtl" / name for name in NAMES]


@pytest.mark.parametrize("patch, bench", PLANTED)
def test_planted_bug_fails(patch, bench, run):
    checks, failures = failures_of(run(bench, patch=patch))
    assert checks > 0
    assert failures > 0


def test_an_extra_search_cycle_breaks_the_timing(run):
    output = run("tb_seq", patch="seq_search_extra_cycle")
    assert closed_after_reset(output, "below") != sequence.start_cycles(sequence.counts(), 5)


# deliberate bugs in the lock detector, each with a line that tb_lockdet must print
LOCKDET_BUGS = {
    "lockdet_probe_ignored": "fractional mode: locked with a standing lag of 3.7 ns",
    "lockdet_probe_anywhere": "of a VCO period from the mean",
    "lockdet_room_ignored": "D = 2 out of range",
    "lockdet_watchdog_rising": "lol during a healthy start",
}


@pytest.mark.parametrize("bug", sorted(LOCKDET_BUGS))
def test_lockdet_catches(bug, run):
    output = run("tb_lockdet", patch=bug, plusargs=[f"+stop_at={LOCKDET_BUGS[bug]}"])
    checks, failures = failures_of(output)
    assert failures > 0
    assert any(LOCKDET_BUGS[bug] in line for line in output.splitlines() if line.startswith("FAIL"))
