"""Minutes of each bench run in a signoff run folder, from the times at which its files were written."""

import argparse
import sys
from pathlib import Path

CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89")


def span_minutes(folder):
    """Minutes from the first to the last file written in folder and below it."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"no files in {folder}")
    return (max(times) - min(times)) / 60


def split_run(name):
    """Corner, setting of a row's at (as "temp 125", or "") and sample of a run folder's name."""
    corner, _, sample = name.partition("_sample_")
    for known in CORNERS:
        if corner.startswith(known + "_"):
            return known, corner[len(known) + 1:].replace("_", " "), sample
    return corner, "", sample


def bench_minutes(spec):
    """Minutes of every bench at every corner, samples summed into their corner, and a run at
    a row's own setting on a line of its own."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, setting, sample = split_run(run.name)
            line = f"{bench.name} at {setting}" if setting else bench.name
            entry = table.setdefault(line, {}).setdefault(corner, [0.0, 0])
            entry[0] += span_minutes(run)
            entry[1] += 1 if sample else 0
    return table


def fault_minutes(faults):
    return {run.name: span_minutes(run) for run in sorted(faults.iterdir()) if run.is_dir()}


def rst(configs, title):
    lines = [title, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - configuration", "     - bench", *[f"     - {corner}" for corner in CORNERS],
             "     - total"]
    grand = 0.0
    for name, (table, faults) in configs.items():
        for bench, corners in table.items():
            cells, total = [], 0.0
            for corner in CORNERS:
                minutes, samples = corners.get(corner, (None, 0))
                if minutes is None:
                    cells.append("")
                    continue
                total += minutes
                cells.append(f"{minutes:.1f}" + (f" ({samples} samples)" if samples else ""))
            extra = sorted(set(corners) - set(CORNERS))
            if extra:
                raise SystemExit(f"{name} {bench}: corner not in the table: {', '.join(extra)}")
            grand += total
            lines += [f"   * - {name}", f"     - {bench}", *[f"     - {cell}" for cell in cells],
                      f"     - {total:.1f}"]
        for fault, minutes in faults.items():
            grand += minutes
            lines += [f"   * - {name}", f"     - fault {fault}", "     -", "     -", "     -",
                      f"     - {minutes:.1f}"]
    lines += ["   * - all", "     - benches and faults", "     -", "     -", "     -", f"     - {grand:.1f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders (build/signoff/NAME)")
    parser.add_argument("--title", required=True)
    options = parser.parse_args()

    configs = {}
    for folder in map(Path, options.folders):
        spec, faults = folder / "spec", folder / "faults"
        if not spec.is_dir():
            raise SystemExit(f"no spec folder in {folder}")
        configs[folder.name] = (bench_minutes(spec), fault_minutes(faults) if faults.is_dir() else {})
    sys.stdout.write(rst(configs, options.title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
