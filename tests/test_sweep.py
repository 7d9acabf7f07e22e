import pytest

from tools import sweep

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
    sweep.long_config(source, "loop", "--settle 6e-6", 900, target)
    text = target.read_text()
    assert 'command = "python3 benches/loop.py --settle 6e-6"' in text
    assert "minutes = 900" in text and "minutes = 110" not in text
    assert 'command = "python3 benches/settle.py"' in text and "minutes = 30" in text


def test_long_config_without_the_bench_fails(tmp_path):
    source = tmp_path / "gonlane.toml"
    source.write_text(CONFIG)
    with pytest.raises(SystemExit):
        sweep.long_config(source, "ring", "", 900, tmp_path / "long.toml")


def test_table_lists_a_failed_run():
    text = sweep.table([("loop", "ss_125C_1v71", 1, [])], "signoff sim on loop")
    assert "failed, exit status 1" in text and "no figure" in text
