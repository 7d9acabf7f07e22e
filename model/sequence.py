import re
from pathlib import Path

from tools.spice import SimulationError

RTL = Path(__file__).resolve().parent.parent / "rtl"

LOCALPARAM = re.compile(r"\blocalparam\b(?:\s+(?:int|integer|logic|bit)\b(?:\s*\[[^\]]*\])?)?([^;]*);")
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=\s*(.+?)\s*$")
SIZED = re.compile(r"\b\d*'[sS]?([dDhHbB])([0-9a-fA-F_]+)")
ARITHMETIC = re.compile(r"^[\d\s()+\-*/]+$")

# counts in reference cycles and the sequencer's own constants, by the file and
# localparam that hold them
COUNTS = {
    "bias_wait": ("seq.sv", "BIAS_WAIT"),
    "preset_hold": ("seq.sv", "PRESET_HOLD"),
    "band_settle": ("seq.sv", "BAND_SETTLE"),
    "search_window": ("seq.sv", "SEARCH_WINDOW"),
    "band_window": ("seq.sv", "BAND_WINDOW"),
    "gain_settle": ("seq.sv", "GAIN_SETTLE"),
    "gain_window": ("seq.sv", "GAIN_WINDOW"),
    "gain_windows": ("seq.sv", "GAIN_WINDOWS"),
    "cal_code": ("seq.sv", "CAL_CODE"),
    "gain_target": ("seq.sv", "GAIN_TARGET"),
    "code_steps": ("seq.sv", "CODE_STEPS"),
    "lock_window": ("lockdet.sv", "WINDOW"),
    "lock_windows": ("lockdet.sv", "LOCK_WINDOWS"),
}
# one binary step for each bit of the 4-bit band code
SEARCH_STEPS = 4
# cycles after each search count (scale, compare, decide) and the final window check
SEARCH_DECISION = 2
SEARCH_FIT = 1
# cycles of SCALE besides its code steps: difference, first step, decision
SCALE_EXTRA = 3
# reset synchroniser ahead of the sequencer
RESET_SYNC = 2


def _literal(text):
    def number(match):
        base = {"d": 10, "h": 16, "b": 2}[match.group(1).lower()]
        return str(int(match.group(2).replace("_", ""), base))
    expression = SIZED.sub(number, text).replace("_", "").strip()
    if not ARITHMETIC.match(expression):
        return None
    try:
        return int(eval(expression.replace("/", "//"), {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError):
        return None


def localparams(path):
    """Integer localparams of one SystemVerilog file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no RTL file {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    values = {}
    for declaration in LOCALPARAM.findall(text):
        for part in declaration.split(","):
            match = ASSIGNMENT.match(part)
            if not match:
                continue
            value = _literal(match.group(2))
            if value is not None:
                values[match.group(1)] = value
    return values


def counts(rtl=RTL, names=None):
    """The sequencer's and the lock detector's localparams, by the model's names."""
    names = COUNTS if names is None else names
    files = {}
    result = {}
    for key, (file, name) in names.items():
        if file not in files:
            files[file] = localparams(Path(rtl) / file)
        if name not in files[file]:
            raise SimulationError(f"{file} has no localparam {name}")
        result[key] = files[file][name]
        if result[key] <= 0:
            raise SimulationError(f"{file}: {name} = {result[key]}")
    return result


def start_cycles(counts, code, band_zero=False):
    """Reference cycles from reset to loop_en: bias wait, preset hold, one settle, window and
    decision for each step of the band search, the UP and DN gain windows, the scaling and the
    release hold. The scaling tries every code, so its length does not depend on code."""
    search = ((SEARCH_STEPS + band_zero) * (counts["band_settle"] + counts["search_window"] + 1 + SEARCH_DECISION)
              + SEARCH_FIT)
    gain = 2 * (counts["gain_settle"] + counts["gain_windows"] * counts["gain_window"] + 1)
    return (RESET_SYNC + counts["bias_wait"] + 1 + counts["preset_hold"] + search + gain
            + release_gap(counts, code))


def release_gap(counts, code):
    """Reference cycles from the end of the DN drive to loop_en, the same at every code."""
    return counts["code_steps"] + SCALE_EXTRA + counts["gain_settle"]
