import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import bandwalk, sequence

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "band_search_tb.sv"
WORK = ROOT / "build" / "work" / "bandwalk"

# the testbench writes N = 7 and F = 37
TARGET_KHZ = (7 + 37 / 127) * 1e5


def geometric(first, ratio):
    return [round(first * ratio ** band) for band in range(16)]


# held band frequencies in kHz, every decision at least 1 % from the target so that the monitor's count
# quantisation cannot turn it
TABLES = {
    "even": geometric(450e3, 1.07),
    # narrow bands on a knee: a walk by whole 11 % steps from band 8 stops at band 5
    "knee": geometric(720e3 / 1.055 ** 4, 1.055),
    # one band out of order lies on the target, but the search never tries it
    "out of order": geometric(450e3, 1.07)[:2] + [729e3] + geometric(450e3, 1.07)[3:],
    "band 0 fits": geometric(750e3, 1.07),
    "too fast": geometric(800e3, 1.07),
    "all slow": geometric(250e3, 1.07),
    "gap": geometric(400e3, 1.25),
}


@pytest.fixture(scope="module")
def rtl_choices():
    """(band, cal_fail) that the logic's search leaves for each table."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    WORK.mkdir(parents=True, exist_ok=True)
    image = WORK / "band_search_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl" / "tb"), "-o", str(image), *sources,
                            str(BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    choices = {}
    for index, (name, table) in enumerate(TABLES.items()):
        path = WORK / f"table{index}.txt"
        path.write_text("\n".join(str(round(value)) for value in table) + "\n")
        run = subprocess.run(["vvp", "-n", str(image), f"+table={path}"], capture_output=True, text=True)
        found = re.findall(r"^band = (\d+) cal_fail = (\d)$", run.stdout, re.M)
        assert run.returncode == 0 and len(found) == 1, f"{name}: {run.stdout}{run.stderr}"
        choices[name] = (int(found[0][0]), found[0][1] == "1")
    return choices


def logic_rule(table):
    band, fits, _ = bandwalk.search(table.__getitem__, TARGET_KHZ)
    return band, not fits


# walks by other rules, each of which some table must tell from the logic's

def whole_steps(table):
    """From band 8 by round(log(target/held)/log 1.11) until the step is 0, then the nearest band seen."""
    seen = {}
    band = 8
    while band not in seen:
        seen[band] = table[band]
        step = round(math.log(TARGET_KHZ / table[band]) / math.log(1.11))
        if step == 0:
            break
        band = min(15, max(0, band + step))
    best = min(seen, key=lambda code: abs(seen[code] - TARGET_KHZ))
    return best, not bandwalk.accepted(seen[best], TARGET_KHZ, sequence.counts()["band_window"])


def nearest_of_all(table):
    best = min(range(16), key=lambda code: abs(table[code] - TARGET_KHZ))
    return best, not bandwalk.accepted(table[best], TARGET_KHZ, sequence.counts()["band_window"])


def without_band_zero(table):
    tried = {}
    found = 0
    for bit in (3, 2, 1, 0):
        trial = found | (1 << bit)
        tried[trial] = table[trial]
        if table[trial] <= TARGET_KHZ:
            found = trial
    best = min(tried, key=lambda code: abs(tried[code] - TARGET_KHZ))
    return best, not bandwalk.accepted(tried[best], TARGET_KHZ, sequence.counts()["band_window"])


def test_search_leaves_the_band_that_the_logic_leaves(rtl_choices):
    for name, table in TABLES.items():
        assert logic_rule(table) == rtl_choices[name], name


@pytest.mark.parametrize("walk", [whole_steps, nearest_of_all, without_band_zero])
def test_a_walk_by_another_rule_disagrees_with_the_logic(rtl_choices, walk):
    misses = [name for name, table in TABLES.items() if walk(table) != rtl_choices[name]]
    assert misses


def test_knee_is_the_missed_band_of_the_whole_step_walk():
    assert whole_steps(TABLES["knee"])[0] == 5
    assert logic_rule(TABLES["knee"])[0] == 4


def tried(table):
    order = []

    def measure(band):
        order.append(band)
        return table[band]
    band, fits, _ = bandwalk.search(measure, TARGET_KHZ)
    return band, fits, order


def test_trials_are_binary_from_the_top_bit():
    assert tried(geometric(450e3, 1.07)) == (7, True, [8, 4, 6, 7])


def test_band_zero_is_tried_only_when_every_trial_is_fast():
    assert tried(geometric(750e3, 1.07)) == (0, True, [8, 4, 2, 1, 0])


def test_a_tie_keeps_the_band_tried_first():
    table = geometric(450e3, 1.07)
    table[8], table[7] = TARGET_KHZ + 10e3, TARGET_KHZ - 10e3
    assert bandwalk.search(table.__getitem__, TARGET_KHZ)[0] == 8


def test_a_band_outside_the_window_fails_the_search():
    with pytest.raises(bandwalk.SearchFailed):
        bandwalk.search_or_fail(geometric(400e3, 1.25).__getitem__, TARGET_KHZ)
    band, values = bandwalk.search_or_fail(geometric(450e3, 1.07).__getitem__, TARGET_KHZ)
    assert band == 7 and sorted(values) == [4, 6, 7, 8]
