import io
import shutil

import numpy as np
import pytest

from tools import spice

DECK = """divider check
v1 in 0 1.8
r1 in out 1k
r2 out 0 3k
.control
op
let half = v(out)
echo "out_v = $&half"
.endc
.end
"""


def test_run_and_measures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    log = spice.run(tmp_path, "divider", DECK)
    assert spice.measures(log, ["out_v"])["out_v"] == pytest.approx(1.35, rel=1e-6)
    assert (tmp_path / "divider.log").exists()


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "broken", "broken\nv1 a 0 1\nx1 a nosuchcell\n.op\n.end\n")


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.run(tmp_path, "divider", DECK, outputs=["waves.txt"])


def test_measures_takes_the_last_and_needs_every_name():
    log = "a = 1\nb = 2.5e-3\na = 3\n"
    assert spice.measures(log, ["a", "b"]) == {"a": 3.0, "b": 2.5e-3}
    with pytest.raises(spice.SimulationError, match="c"):
        spice.measures(log, ["a", "c"])


def test_read_table(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 -2\n 2e-9 2 -4\n")
    table = spice.read_table(path, ["v(a)", "V(B)"])
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["v(b)"], [2, -2, -4])


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 1\n 1 2 3\n 2 3\n", "columns"),
    (" time v(a)\n 0 1\n 1 x\n 2 3\n", "not a number"),
    (" time v(a)\n 0 1\n 1 nan\n 2 3\n", "non-finite"),
    (" time v(a)\n", "no data"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(path)


def test_read_table_missing_file_or_name(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt")
    path = tmp_path / "w.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(spice.SimulationError, match="v\\(c\\)"):
        spice.read_table(path, ["v(c)"])


def test_corner_needs_every_variable(tmp_path):
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "x", "SIGNOFF_VDD": "1.8"})


def test_corner_reads_the_variables(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    found = spice.corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                          "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_VDD": "1.71",
                          "SIGNOFF_CORNER": "ss_125C_1v71", "SIGNOFF_TEMP": "125"})
    assert found.vdd == pytest.approx(1.71) and found.temp == 125 and found.name == "ss_125C_1v71"
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("deck, stop", [
    (".tran 5p 10000n 0 5p\n", 10e-6),
    ("x\n.control\ntran 2.5e-11 2.5e-06 2.25e-06 2.5e-10\n.endc\n", 2.5e-6),
    ("x\n.TRAN 1n 3u\n", 3e-6),
    ("x\n.op\n.end\n", None),
])
def test_transient_stop(deck, stop):
    found = spice.transient_stop(deck)
    assert found == (None if stop is None else pytest.approx(stop))


def test_progress_writes_a_line_every_step_and_passes_every_line_on():
    lines = [f" Reference value :  {t:.5e}\n" for t in np.linspace(0, 2e-6, 401)] + ["done\n"]
    shown = io.StringIO()
    assert list(spice.progress("run", 2e-6, lines, shown)) == lines
    printed = shown.getvalue().splitlines()
    assert len(printed) == round(1 / spice.PROGRESS_STEP)
    assert printed[0] == "run: 5 % of 2 us simulated"
    assert printed[-1] == "run: 100 % of 2 us simulated"


def test_progress_without_a_transient_is_silent():
    shown = io.StringIO()
    assert list(spice.progress("run", None, [" Reference value :  1e-9\n"], shown))
    assert shown.getvalue() == ""


def test_run_shows_its_progress(tmp_path, capsys):
    deck = "rc\nv1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n.control\ntran 1p 0.5u\n.endc\n.end\n"
    spice.run(tmp_path, "rc", deck)
    printed = capsys.readouterr().err.splitlines()
    assert printed and all(line.startswith(f"{tmp_path.name}/rc: ") for line in printed)
    assert len(printed) <= round(1 / spice.PROGRESS_STEP)
