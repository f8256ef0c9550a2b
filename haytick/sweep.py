"""Conversions stepped over capacitance, supply or temperature, one ngspice run a step.

d_cosim loses its Icarus ports after an ngspice reset, so a sweep cannot run inside one
deck. Each step is the convert deck with the sign-off header and cells, and one override.
Run as `python3 -m haytick.sweep BENCH` from the project root; signoff sets SIGNOFF_*.
"""

import os
import subprocess
import sys
from pathlib import Path

from haytick import bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "convert.sp"

STEPS = {
    "sensitivity": [("sens_1p", ".param csense=1p"), ("sens_2p", ".param csense=2p")],
    "supply": [("supply_1p08", ".param vdd=1.08"), ("supply_1p20", ".param vdd=1.20"), ("supply_1p32", ".param vdd=1.32")],
    "temperature": [("temp_m20", ".temp -20"), ("temp_27", ".temp 27"), ("temp_85", ".temp 85")],
}


def deck_for(stem, override, header, netlist, folder):
    """The convert deck with absolute includes, the sign-off header and one override line."""
    top = (ROOT / "spice" / "haytick.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "haytick_top.spice").write_text(top)

    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include ../spice/haytick.spice"):
            line = f".include {folder / 'haytick_top.spice'}"
        elif line.startswith(".include fixture.spice"):
            line = f".include {ROOT / 'benches' / 'fixture.spice'}"
        elif line.strip() == "write convert.raw":
            line = f"write {stem}.raw"
        elif line.strip() == ".end":
            continue
        body.append(line)
    if f"write {stem}.raw" not in body:
        raise bench.BenchError(f"{DECK} has no 'write convert.raw' line")
    return "\n".join([f"{lines[0]}, step {stem}", f".include {header}", f".include {netlist}", *body, override, ".end", ""])


def main(argv):
    if len(argv) != 2 or argv[1] not in STEPS:
        print(f"usage: python3 -m haytick.sweep {{{','.join(STEPS)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2

    # The steps run one after another. Side by side they put three ngspice processes in
    # each sign-off job, and the CI run finished about 17% fewer conversions a minute.
    # Every deck is written before the first run starts, since each one rewrites the shared
    # top-level file that the others read.
    decks = []
    for stem, override in STEPS[argv[1]]:
        path = folder / f"{stem}.sp"
        path.write_text(deck_for(stem, override, header, netlist, folder))
        decks.append((path, stem))

    failed = False
    for path, stem in decks:
        with open(folder / f"{stem}.log", "w") as log:
            returncode = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        if returncode != 0:
            print(f"error: ngspice failed on {path}, see {stem}.log", file=sys.stderr)
            failed = True
    if failed:
        return 1
    return bench.main(["bench", argv[1], str(folder)])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
