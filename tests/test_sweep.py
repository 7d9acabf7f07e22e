from pathlib import Path

import pytest

from tools import sweep

ROOT = Path(__file__).resolve().parents[1]

CONFIG = '''include = "limits.toml"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
minutes = 110

[[bench]]
name = "settle"
command = "python3 benches/settle.py"
minutes = 30
'''


def test_long_config_changes_only_its_bench(tmp_path):
    source = tmp_path / "gonlane.toml"
    source.write_text(CONFIG)
    target = tmp_path / "long.toml"
    sweep.long_config(source, "loop", "--whole", 900, target)
    text = target.read_text()
    assert 'command = "python3 benches/loop.py --whole"' in text
    assert "minutes = 900" in text and "minutes = 110" not in text
    assert 'command = "python3 benches/settle.py"' in text and "minutes = 30" in text


def test_long_config_without_the_bench_fails(tmp_path):
    source = tmp_path / "gonlane.toml"
    source.write_text(CONFIG)
    with pytest.raises(SystemExit):
        sweep.long_config(source, "ring", "", 900, tmp_path / "long.toml")


def test_table_lists_a_failed_run():
    text = sweep.table([("loop", "ss_125C_1v71", 1, [], {})], "signoff sim on loop")
    assert "failed, exit status 1" in text and "no figure" in text


def test_printed_figures_are_read_from_the_log():
    log = "loop: band 11, I_P code 3\nphase_error_ps = 73.8\nlock_detect = 1\nsettled = 0\nnot a = figure here\n"
    assert sweep.printed(log) == {"phase_error_ps": "73.8", "lock_detect": "1", "settled": "0"}


def test_table_lists_every_printed_figure():
    text = sweep.table([("loop", "tt_27C_1v80", 0, [], {"lock_rise_us": "3.19"})], "signoff sim on loop")
    assert "lock_rise_us" in text and "3.19" in text


def test_run_reads_the_bench_output_in_its_folder(tmp_path, monkeypatch):
    folder = tmp_path / "loop-tt_27C_1v80"
    output = folder / "spec" / "loop" / "tt_27C_1v80"

    def signoff(command, **options):
        output.mkdir(parents=True)
        (output / "command.log").write_text("loop: band 11\nlock_detect = 1\n")
        (folder / "spec" / "values.csv").write_text("row,value,unit,where,netlist\npower,4.2,mW,tt_27C_1v80,schematic\n")
        return type("Done", (), {"returncode": 0})()
    monkeypatch.setattr(sweep.subprocess, "run", signoff)
    status, rows, figures = sweep.run("signoff/gonlane.toml", "loop", "tt_27C_1v80", folder)
    assert status == 0 and rows[0]["row"] == "power" and figures == {"lock_detect": "1"}


def test_make_sweep_passes_the_whole_form_to_the_bench():
    # an argument that starts with a dash must be joined to its option, or argparse takes it for one
    lines = (ROOT / "Makefile").read_text().replace("\\\n", " ").splitlines()
    command = next(line for line in lines if "tools/sweep.py" in line).split()
    words = [word.replace("$(CONFIG)", "signoff/gonlane.toml") for word in command[command.index("tools/sweep.py") + 1:]]
    words = [word.replace("$(SWEEP_JOBS)", "2") for word in words]
    options = sweep.parser().parse_args(words)
    assert options.arguments == "--whole"
    assert options.corners == ["tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
