"""Pending list and bench times after a sign-off run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def bench_times(run_folder):
    """Wall seconds of each bench run, from the file times of its deck (or command line) and its log."""
    times = defaultdict(list)
    for log_name, start_name in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        for log in sorted(Path(run_folder).glob(f"spec/*/**/{log_name}")):
            start = log.with_name(start_name)
            if not start.is_file():
                continue
            bench = log.relative_to(run_folder).parts[1]
            times[bench].append(max(0.0, log.stat().st_mtime - start.stat().st_mtime))
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--runs", default="build/signoff/nepramp")
    args = parser.parse_args(argv)

    pending = Path(args.pending)
    print("\n== signoff/pending ==")
    if not pending.is_file():
        print(f"ci_report: {pending} is missing")
        return 1
    print(pending.read_text().rstrip())

    print("\n== bench times (wall seconds, from each run's deck or command line and its log) ==")
    times = bench_times(args.runs)
    if not times:
        print(f"ci_report: no bench runs under {args.runs}")
        return 1
    print(f"{'bench':12} {'runs':>4} {'total s':>9} {'longest s':>9}")
    for bench, values in sorted(times.items()):
        print(f"{bench:12} {len(values):4d} {sum(values):9.1f} {max(values):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
