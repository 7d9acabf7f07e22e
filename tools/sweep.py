"""Long runs outside CI: each bench at each corner through signoff sim, with the figures written to a table."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)


def long_config(config, bench, arguments, minutes, target):
    """A copy of config whose bench takes arguments and a longer time limit."""
    blocks = re.split(r"(?m)^(?=\[\[)", Path(config).read_text())
    found = 0
    for index, block in enumerate(blocks):
        if block.startswith("[[bench]]") and re.search(rf'(?m)^name = "{bench}"$', block):
            block, commands = re.subn(r'(?m)^(command = ".*)"$', rf'\1 {arguments}"', block)
            block = re.sub(r"(?m)^minutes = .*\n", "", block)
            blocks[index] = block.rstrip("\n") + f"\nminutes = {minutes}\n\n"
            found += commands
    if found != 1:
        raise SystemExit(f"{config} has no command bench {bench}")
    target.write_text("".join(blocks))


def printed(text):
    """Figures that a bench printed, by name, as its own output in the run folder holds them."""
    return dict(FIGURE.findall(text))


def run(config, bench, corner, folder):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    with open(folder.with_suffix(".log"), "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    values = folder / "spec" / "values.csv"
    rows = []
    if values.is_file():
        with open(values) as handle:
            rows = [row for row in csv.DictReader(handle) if row["where"].startswith(corner)]
    output = folder / "spec" / bench / corner / "command.log"
    return status, rows, printed(output.read_text()) if output.is_file() else {}


def table(results, command):
    lines = ["Long runs", "=========", "",
             f"Written by tools/sweep.py (make sweep), which ran {command}. Do not edit.", "",
             ".. list-table:: Rows", "   :header-rows: 1", "",
             "   * - bench", "     - corner", "     - row", "     - figure", "     - unit", "     - run"]
    for bench, corner, status, rows, _ in results:
        if not rows:
            lines += [f"   * - {bench}", f"     - {corner}", "     - none", "     - no figure",
                      "     -", f"     - failed, exit status {status}"]
        for row in rows:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {row['row']}", f"     - {row['value']}",
                      f"     - {row['unit']}", f"     - exit status {status}, {row['netlist']}"]
    lines += ["", ".. list-table:: Every figure printed", "   :header-rows: 1", "",
              "   * - bench", "     - corner", "     - figure", "     - value"]
    for bench, corner, _, _, figures in results:
        if not figures:
            lines += [f"   * - {bench}", f"     - {corner}", "     - none", "     - no figure"]
        for name, value in figures.items():
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {value}"]
    return "\n".join(lines) + "\n"


def parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--arguments", default="", help="added to the bench's command")
    parser.add_argument("--minutes", type=int, default=900)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, each on one thread")
    return parser


def main():
    options = parser().parse_args()

    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    config = out / Path(options.config).name
    long_config(ROOT / options.config, options.bench, options.arguments, options.minutes, config)
    results = []
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = [pool.submit(run, config.relative_to(ROOT), options.bench, corner, out / f"{options.bench}-{corner}")
                for corner in options.corners]
        for corner, future in zip(options.corners, runs):
            status, rows, figures = future.result()
            results.append((options.bench, corner, status, rows, figures))
            print(f"{options.bench} at {corner}: exit status {status}, {len(rows)} rows, {len(figures)} figures",
                  file=sys.stderr)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    command = (f"signoff sim on {options.bench} with '{options.arguments}' at {', '.join(options.corners)}"
               f" on commit {commit}")
    (ROOT / options.doc).write_text(table(results, command))
    return 0 if all(status == 0 and rows for _, _, status, rows, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
