import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# lines of an ngspice log that void a run
PROBLEM = re.compile(r"^\s*(error|fatal)|timestep too small|meas\w*\b.*\bfail|\bfail\w*\b.*\bmeas|"
                     r"no such vector|could not find|aborted|singular matrix", re.IGNORECASE)


# ngspice prints the time point it has reached about four times a CPU second while it stores
# points, and the runner passes on one line for every PROGRESS_STEP of the transient's stop time
PROGRESS = re.compile(rf"^\s*Reference value\s*:\s*({NUMBER})")
PROGRESS_STEP = 0.05
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    name: str
    process: str
    temp: float

    def preamble(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n.options method=trap\n"


def corner(environ=None):
    """The corner that signoff runs a command bench at, from its SIGNOFF_* variables."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    folder = Path(environ["SIGNOFF_DIR"]).resolve()
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise SimulationError(f"missing {path}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ.get("SIGNOFF_TEMP", "27"))
    except ValueError as error:
        raise SimulationError(f"unreadable corner variable: {error}") from None

    # the kit's start-up settings, which deck benches get from signoff
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return Corner(folder, header, netlist, vdd, environ.get("SIGNOFF_CORNER", "unnamed"),
                  environ.get("SIGNOFF_PROCESS", ""), temp)


def value(word):
    """A SPICE number with its scale suffix, or None."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def transient_stop(deck):
    """Stop time of the deck's first transient, or None."""
    match = TRAN.search(deck)
    return value(match.group(2)) if match else None


def progress(name, stop, lines, stream=None):
    """Pass the lines on, and write one line to stream each time the simulated time passes another
    PROGRESS_STEP of stop."""
    stream = stream or sys.stderr
    shown = 0
    for line in lines:
        match = PROGRESS.match(line) if stop else None
        if match:
            step = int(float(match.group(1)) / stop / PROGRESS_STEP)
            if step > shown:
                shown = step
                print(f"{name}: {min(100, round(step * PROGRESS_STEP * 100))} % of {stop * 1e6:.4g} us simulated",
                      file=stream, flush=True)
        yield line


def run(folder, name, deck, outputs=()):
    """Run one deck in batch mode in folder and return its log text."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace") as process:
        log = "".join(progress(f"{folder.name}/{name}", transient_stop(deck), process.stdout))
    log_path.write_text(log)
    problems = [line.strip() for line in log.splitlines() if PROBLEM.search(line)]
    if process.returncode != 0 or problems:
        raise SimulationError(f"{name}: ngspice failed (status {process.returncode}), see {log_path}: "
                              + "; ".join(problems[:3]))
    for output in outputs:
        if not (folder / output).exists():
            raise SimulationError(f"{name}: {output} was not written, see {log_path}")
    return log


def measures(log, names):
    """Values printed as "name = number" in a log; the last one printed under each name counts."""
    wanted = [name.lower() for name in names]
    values = {}
    for line in log.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})", line)
        if match and match.group(1).lower() in wanted:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SimulationError("measure missing from log: " + " ".join(missing))
    return values


def read_table(path, names=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: no data")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    header[0] = "time" if header[0] in ("time", "t") else header[0]
    return {name: data[:, index] for index, name in enumerate(header)}
