import pytest

from model import sequence
from tools.spice import SimulationError

RTL = """module seq;
    // localparam int IGNORED = 3;
    localparam int BIAS_WAIT = 10'd300;
    localparam int PRESET_HOLD = 32, OTHER = 2;
    localparam logic [8:0] CAL_WINDOW = 9'h100;
    localparam int SEARCH_WINDOW = 2 * 64;  /* localparam int HIDDEN = 1; */
    localparam string NAME = "seq";
endmodule
"""


def test_localparams_read_sized_and_arithmetic(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text(RTL)
    assert sequence.localparams(path) == {"BIAS_WAIT": 300, "PRESET_HOLD": 32, "OTHER": 2,
                                          "CAL_WINDOW": 256, "SEARCH_WINDOW": 128}


def test_counts_by_name(tmp_path):
    (tmp_path / "seq.sv").write_text(RTL)
    names = {"bias_wait": ("seq.sv", "BIAS_WAIT"), "search_window": ("seq.sv", "SEARCH_WINDOW")}
    assert sequence.counts(tmp_path, names) == {"bias_wait": 300, "search_window": 128}


def test_missing_file_or_name_fails(tmp_path):
    names = {"bias_wait": ("seq.sv", "BIAS_WAIT")}
    with pytest.raises(SimulationError):
        sequence.counts(tmp_path, names)
    (tmp_path / "seq.sv").write_text(RTL)
    with pytest.raises(SimulationError):
        sequence.counts(tmp_path, {"hold": ("seq.sv", "HIDDEN")})
    (tmp_path / "seq.sv").write_text("module seq; localparam int BIAS_WAIT = 0; endmodule\n")
    with pytest.raises(SimulationError):
        sequence.counts(tmp_path, names)


COUNTS = {"bias_wait": 256, "preset_hold": 32, "band_settle": 4, "search_window": 64, "gain_settle": 32,
          "gain_window": 128, "gain_windows": 2, "code_steps": 17}


def test_start_cycles_add_up():
    # reset synchroniser, bias, idle, preset, four search steps and the fit check, two gain drives, scaling,
    # release
    expected = 2 + 256 + 1 + 32 + (4 * 71 + 1) + 2 * 289 + 20 + 32
    assert sequence.start_cycles(COUNTS, 3) == expected
    assert sequence.start_cycles(COUNTS, 3, band_zero=True) == expected + 71
    assert sequence.start_cycles(COUNTS, 15) == expected
    assert sequence.release_gap(COUNTS, 3) == 52


def test_the_project_rtl_gives_every_count():
    counts = sequence.counts()
    assert set(counts) == set(sequence.COUNTS)
    assert counts["lock_window"] == 64 and counts["lock_windows"] == 4
