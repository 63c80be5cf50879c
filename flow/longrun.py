"""Long channel runs in plain ngspice, outside sign-off"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import kit  # noqa: E402

ROOT = kit.ROOT
LEAVES = ["circuits/nepramp_ota.spice", "circuits/nepramp_isrc.spice", "circuits/nepramp_ramp.spice",
          "circuits/nepramp_dac.spice", "circuits/nepramp_comp.spice", "circuits/nepramp_clkgen.spice",
          "build/ctrl/nepramp_ctrl.spice"]

# cells with a layout, whose extracted netlists --drawn reads
DRAWN = {"nepramp_comp", "nepramp_ramp"}


def drawn(leaf, folder):
    """A leaf's extracted netlist where the cell is drawn, else its schematic."""
    extracted = folder.resolve() / Path(leaf).name
    return str(extracted) if Path(leaf).stem in DRAWN else leaf


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/long")
    parser.add_argument("--seed", type=int, help="draw this mismatch sample")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="give a .param of the deck another value")
    parser.add_argument("--drawn", metavar="FOLDER",
                        help="take the drawn cells' extracted netlists (CELL.spice) from this folder")
    parser.add_argument("--post", nargs=argparse.REMAINDER, default=[],
                        help="command run in the project's root after the deck, with the run folder appended")
    args = parser.parse_args()
    entry = kit.corner(args.corner)
    folder = ROOT / args.out / Path(args.deck).stem / args.corner
    leaves = LEAVES
    if args.drawn:
        leaves = [drawn(leaf, Path(args.drawn)) for leaf in LEAVES]
    print(f"longrun: {args.deck} at {args.corner} in {folder}", flush=True)
    for leaf in leaves:
        if leaf not in LEAVES:
            print(f"longrun: extracted {leaf}", flush=True)
    started = time.time()
    deck = kit.compose(ROOT / args.deck, entry, leaves, args.seed, kit_cells=kit.EXTRACTED)
    for setting in args.set:
        name, _, value = setting.partition("=")
        deck, count = re.subn(rf"^\.param {re.escape(name)} = .*$", f".param {name} = {value}", deck, flags=re.M)
        if count != 1:
            print(f"longrun: {args.deck} has {count} lines '.param {name} = ...', not one")
            return 1
    log = kit.run(deck, folder)
    if re.search(r"^\s*error", log, flags=re.M | re.I):
        print(f"longrun: ngspice reported an error, see {folder}/run.log")
        return 1
    if re.search(r"transient op", log, flags=re.I):
        print(f"longrun: the operating point failed and ngspice started from a transient one, see {folder}/run.log")
        return 1
    print(f"longrun: simulated in {time.time() - started:.0f} s", flush=True)
    if args.post:
        result = subprocess.run(args.post + [str(folder)], cwd=ROOT)
        return result.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
