import re
import shutil
import subprocess
from pathlib import Path

from tools import spice

ROOT = Path(__file__).resolve().parents[1]

# the bias block as three 100 kohm loads, with the supply that decks take from signoff
BIAS = """
.param vdd=1.8
.subckt bias vdda vss ib_cpi ib_cpp ib_lpf
r1 ib_cpi vss 100k
r2 ib_cpp vss 100k
r3 ib_lpf vss 100k
.ends
"""


def on_stand_ins(folder, deck, stand_ins, names):
    """Figures that a bench deck prints when run in plain ngspice on stand-in cells."""
    deck = Path(deck)
    text = deck.read_text()
    body = text[text.index("\n") + 1:]
    log = spice.run(folder, "case", f"* {deck.stem} on stand-ins\n" + stand_ins + body)
    return spice.measures(log, names)


def edited(folder, deck, old, new):
    """A copy of deck in folder with one line's text changed."""
    text = Path(deck).read_text()
    if text.count(old) != 1:
        raise ValueError(f"{deck} holds {old!r} {text.count(old)} times")
    copy = Path(folder) / Path(deck).name
    copy.write_text(text.replace(old, new))
    return copy


def planted(case, folder):
    """Copies of the files that the planted-bug patch tests/cases/CASE.patch changes, under
    folder, with the patch applied."""
    patch = ROOT / "tests" / "cases" / f"{case}.patch"
    names = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)
    if not names:
        raise ValueError(f"{patch} changes no file")
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    return [folder / name for name in names]
