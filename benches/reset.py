import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/reset_sync.sv", "rtl/regs.sv", "rtl/seq.sv", "rtl/gray_counter.sv", "rtl/monitor.sv", "rtl/mash.sv",
           "rtl/lockdet.sv", "rtl/gonlane_logic.sv", "rtl/tb/tb_reset.sv"]
OUTPUT_BITS = 29


def unknown_bits(log):
    """Return the count of unknown output bits, checked against the per-moment masks."""
    masks = re.findall(r"^unknown at [^:]+: ([01]+)$", log, re.M)
    totals = re.findall(r"^unknown output bits: (\d+)$", log, re.M)
    if not masks or len(totals) != 1:
        raise ValueError("reset testbench output not understood")
    if any(len(mask) != OUTPUT_BITS for mask in masks):
        raise ValueError("mask of the wrong width")
    union = 0
    for mask in masks:
        union |= int(mask, 2)
    total = int(totals[0])
    if bin(union).count("1") != total:
        raise ValueError("total disagrees with the masks")
    return total


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_reset.vvp"
    log_path = work / "reset.log"

    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl" / "tb"), "-o", str(image),
                            *[str(ROOT / name) for name in SOURCES]],
                           capture_output=True, text=True)
    run = None
    if build.returncode == 0:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = build.stdout + build.stderr + (run.stdout + run.stderr if run else "")
    log_path.write_text(log)
    if build.returncode != 0 or run.returncode != 0:
        print(f"reset simulation failed, see {log_path}", file=sys.stderr)
        return 1

    try:
        count = unknown_bits(run.stdout)
    except ValueError as error:
        print(f"{error}, see {log_path}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
