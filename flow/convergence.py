"""Solver settings of the whole channel against a finer reference"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delays  # noqa: E402
import kit  # noqa: E402
from longrun import LEAVES  # noqa: E402

ROOT = kit.ROOT
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)", re.M)


def variant(deck, max_step, options):
    """The deck with its own maximum step and extra solver options."""
    text, count = TRAN.subn(rf"\g<1>{max_step}", deck)
    if count == 0:
        raise SystemExit("the deck has no tran line with a maximum step")
    lines = text.split("\n")
    extra = [f".option {option}" for option in options]
    return "\n".join(lines[:1] + extra + lines[1:])


def simulate(bench, corner, label, max_step, options, out):
    entry = kit.corner(corner)
    folder = out / label / corner
    deck = variant(kit.compose(ROOT / "benches" / f"{bench}.sp", entry, LEAVES, kit_cells=kit.EXTRACTED), max_step, options)
    print(f"convergence: {label} at {corner} started", flush=True)
    started = time.time()
    log = kit.run(deck, folder)
    cpu = float(re.search(r"^cpu_seconds = ([\d.]+)", log, re.M)[1])
    print(f"convergence: {label} at {corner} done in {time.time() - started:.0f} s", flush=True)
    return delays.periods(delays.load(folder / "edges.txt")), cpu


def compare(rows, reference):
    """Worst period-by-period delay difference against the reference, in LSB; None when an edge is missing."""
    if len(rows) != len(reference):
        return None
    worst = 0.0
    for row, ref in zip(rows, reference):
        if row["delay"] is None or ref["delay"] is None or row["out_edges"] != 1:
            return None
        worst = max(worst, abs(row["delay"] - ref["delay"]) / delays.LSB)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="func")
    parser.add_argument("--corners", default="tt,ff_cold")
    parser.add_argument("--reference", default="0.0625n", help="maximum step of the reference run")
    parser.add_argument("--candidate", action="append", default=[],
                        help="label:max_step[:option,option], for example s250:0.25n or t1:0.5n:trtol=1")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/convergence")
    args = parser.parse_args()

    settings = [("reference", args.reference, [])]
    for text in args.candidate or ["s250:0.25n"]:
        parts = text.split(":")
        settings.append((parts[0], parts[1], parts[2].split(",") if len(parts) > 2 else []))
    corners = args.corners.split(",")
    out = ROOT / args.out

    # run every setting at every corner
    jobs = [(label, step, options, corner) for label, step, options in settings for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(args.bench, job[3], job[0], job[1], job[2], out), jobs))
    found = {(job[0], job[3]): result for job, result in zip(jobs, results)}

    # compare each candidate with the reference, period by period
    print(f"\n{'setting':12} {'corner':8} {'max step':>9} {'options':14} {'CPU s':>8} {'bad':>4} {'worst LSB':>10}")
    status = 0
    for label, step, options in settings:
        for corner in corners:
            rows, cpu = found[(label, corner)]
            reference = found[("reference", corner)][0]
            worst = compare(rows, reference)
            text = "missing edge" if worst is None else f"{worst:.3f}"
            if worst is None:
                status = 1
            print(f"{label:12} {corner:8} {step:>9} {','.join(options) or '-':14} {cpu:8.0f} "
                  f"{delays.bad_periods(rows):4d} {text:>10}")
    return status


if __name__ == "__main__":
    sys.exit(main())
