#!/usr/bin/env python3
"""Delay sigma at code 96 by block"""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import kit  # noqa: E402
from longrun import drawn  # noqa: E402

ROOT = kit.ROOT
SEEDS = range(1, 31)

# the ramp reaches tap 98 at 98/128 of the 100 ns period, from vref at the pin in the channel
PERIOD_NS = 100.0
RAMP_NS = PERIOD_NS * 98 / 128
VREF_MV = 553.0
SLOPE_MV_NS = VREF_MV / PERIOD_NS

# part, deck, leaf cells, figure, unit of the printed sigma, and the delay of one unit in ns
PARTS = [
    {
        "name": "mirror",
        "deck": "benches/sigma_mirror.sp",
        "leaves": ["circuits/nepramp_isrc.spice", "circuits/nepramp_ramp.spice"],
        "figure": "ratio",
        "relative": True,
        "unit": "%",
        "ns_per_unit": RAMP_NS / 100,
    },
    {
        "name": "ota",
        "deck": "benches/sigma_ota.sp",
        "leaves": ["circuits/nepramp_ota.spice", "circuits/nepramp_isrc.spice",
                   "circuits/nepramp_ramp.spice"],
        "figure": "offset_mv",
        "relative": False,
        "unit": "mV",
        "ns_per_unit": RAMP_NS / VREF_MV,
    },
    {
        "name": "comparator",
        "deck": "benches/comp_offset.sp",
        "leaves": ["circuits/nepramp_comp.spice"],
        "figure": "offset_mv",
        "relative": False,
        "unit": "mV",
        "ns_per_unit": 1 / SLOPE_MV_NS,
    },
    {
        "name": "string",
        "deck": "benches/sigma_string.sp",
        "leaves": ["circuits/nepramp_dac.spice"],
        "figure": "error_mv",
        "relative": False,
        "unit": "mV",
        "ns_per_unit": 1 / SLOPE_MV_NS,
    },
    {
        "name": "caps",
        "deck": "benches/sigma_caps.sp",
        "leaves": [],
        "figure": "ratio",
        "relative": True,
        "unit": "%",
        "ns_per_unit": RAMP_NS / 100,
    },
]

# capacitors that the caps deck draws at the blocks' sizes
CAPACITORS = {
    "xcsc1": "circuits/nepramp_isrc.spice",
    "xcsc2": "circuits/nepramp_isrc.spice",
    "xcr": "circuits/nepramp_ramp.spice",
}

# signs of a failed or silently replaced operating point
FAILURES = re.compile(r"transient op|aborted|no such vector|not converge|singular matrix|^error:", re.I | re.M)


def size(path, instance):
    text = (ROOT / path).read_text()
    match = re.search(rf"^{instance}\s.*?\bw=(\S+)\s+l=(\S+)", text, re.M)
    if not match:
        raise SystemExit(f"{instance} not found in {path}")
    return float(match[1]), float(match[2])


def check_capacitors(deck):
    for instance, path in CAPACITORS.items():
        if size(deck, instance) != size(path, instance):
            raise SystemExit(f"{deck}: {instance} is {size(deck, instance)}, {path} has {size(path, instance)}")


def deck_text(part, seed, entry):
    text = kit.compose(ROOT / part["deck"], entry, part["leaves"], kit_cells=kit.EXTRACTED)
    nominal = kit.header(entry)
    if nominal not in text:
        raise SystemExit(f"{part['deck']}: model header not found")
    lines = text.replace(nominal, kit.header(entry, mismatch=True)).split("\n")
    lines.insert(1, f".option seed={seed}")
    return "\n".join(lines)


def simulate(part, seed, entry, out):
    """One seed of one part: the figure and the run's CPU seconds."""
    folder = out / part["name"]
    log = kit.run(deck_text(part, seed, entry), folder, f"seed{seed}")
    failure = FAILURES.search(log)
    if failure:
        raise RuntimeError(f"{folder}/seed{seed}.log: {failure[0]}")
    match = re.search(rf"^{part['figure']}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise RuntimeError(f"{folder}/seed{seed}.log printed no {part['figure']}")
    cpu = float(re.search(r"^cpu_seconds = ([0-9.]+)", log, re.M)[1])
    return float(match[1]), cpu


def run_part(part, entry, out, jobs):
    print(f"{part['name']}: {part['deck']}, seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)

    def one(seed):
        value, cpu = simulate(part, seed, entry, out)
        print(f"  {part['name']} seed {seed}: {part['figure']} = {value:.9g}", flush=True)
        return value, cpu

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, SEEDS))
    values = [value for value, _ in results]
    cpu = sum(seconds for _, seconds in results)

    # require a fresh draw per seed
    if len(set(values)) < len(values):
        raise RuntimeError(f"{part['name']}: two seeds gave the same {part['figure']}")

    sigma = statistics.stdev(values)
    if part["relative"]:
        sigma = 100 * sigma / statistics.mean(values)
    delay = sigma * part["ns_per_unit"]
    print(f"{part['name']}: sigma {sigma:.4g} {part['unit']}, {delay:.4f} ns, {cpu:.0f} CPU s", flush=True)
    return {"name": part["name"], "sigma": sigma, "unit": part["unit"], "delay": delay, "cpu": cpu}


def check_repeat(part, entry, out):
    """Rerun the first seed, which must give the same draw."""
    first = float(re.search(rf"^{part['figure']}\s*=\s*(\S+)",
                            (out / part["name"] / f"seed{SEEDS[0]}.log").read_text(), re.M)[1])
    again, _ = simulate(part, SEEDS[0], entry, out / "repeat")
    if again != first:
        raise RuntimeError(f"{part['name']}: seed {SEEDS[0]} gave {first} and then {again}")
    print(f"{part['name']}: seed {SEEDS[0]} repeats", flush=True)


def split(corner, out, jobs, names=None, extracted=None):
    """Each part's sigma over the seeds, the drawn cells extracted where a folder is given."""
    entry = kit.corner(corner)
    parts = [part for part in PARTS if not names or part["name"] in names]
    if extracted:
        parts = [dict(part, leaves=[drawn(leaf, Path(extracted)) for leaf in part["leaves"]]) for part in parts]
    unknown = set(names or []) - {part["name"] for part in PARTS}
    if unknown or not parts:
        raise SystemExit(f"unknown parts: {' '.join(sorted(unknown))}")
    check_capacitors("benches/sigma_caps.sp")
    rows = [run_part(part, entry, out, jobs) for part in parts]
    check_repeat(parts[-1], entry, out)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "sigma"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--parts", nargs="*", help="names of the parts to run, all by default")
    parser.add_argument("--drawn", metavar="FOLDER",
                        help="take the drawn cells' extracted netlists (CELL.spice) from this folder")
    args = parser.parse_args()
    try:
        rows = split(args.corner, Path(args.out).resolve(), args.jobs, args.parts, args.drawn)
    except RuntimeError as failure:
        print(f"error: {failure}", flush=True)
        return 1

    # table
    total = math.sqrt(sum(row["delay"] ** 2 for row in rows))
    print()
    print(f"delay sigma at code 96, {args.corner}, {len(SEEDS)} seeds, kit mismatch")
    print(f"{'part':<12}{'block sigma':>14}  {'unit':<5}{'delay ns':>10}{'variance %':>12}")
    for row in rows:
        share = 100 * row["delay"] ** 2 / total ** 2
        print(f"{row['name']:<12}{row['sigma']:>14.4g}  {row['unit']:<5}{row['delay']:>10.4f}{share:>12.1f}")
    print(f"{'rss':<12}{'':>14}  {'':<5}{total:>10.4f}{100:>12.1f}")
    print()
    for row in rows:
        print(f"sigma_{row['name']}_ns = {row['delay']:.4f}")
    print(f"sigma_rss_ns = {total:.4f}")
    print(f"cpu_seconds = {sum(row['cpu'] for row in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
