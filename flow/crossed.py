"""Block benches at the crossed corners, outside sign-off"""

import argparse
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import kit  # noqa: E402

ROOT = kit.ROOT

# crossings of process, supply, temperature and passives that the locked corners leave out
CROSSED = [
    {"name": "ss_cold_low", "process": "ss", "vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"},
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.98, "temp": -40.0, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 125.0, "res": "low", "cap": "low"},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.62, "temp": 125.0, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.98, "temp": -40.0, "res": "high", "cap": "high"},
]

# the shortest bench of each block, with the cells that it instantiates
BENCHES = {
    "clkgen": ["nepramp_clkgen"],
    "dac": ["nepramp_dac"],
    "comp": ["nepramp_comp"],
    "loop": ["nepramp_ota", "nepramp_isrc", "nepramp_ramp"],
    "startup": ["nepramp_ota", "nepramp_isrc", "nepramp_ramp"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def limits():
    """Rows of the configuration and its locked include that read a block bench's figure."""
    rows = {}
    for path in (ROOT / "signoff" / "nepramp.limits.toml", ROOT / "signoff" / "nepramp.toml"):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench, _, figure = spec["figure"].partition(".")
                if bench in BENCHES and not spec.get("stretch"):
                    rows[(bench, figure)] = (spec["name"], spec.get("min"), spec.get("max"))
    return rows


def simulate(bench, entry, out):
    leaves = [f"circuits/{cell}.spice" for cell in BENCHES[bench]]
    folder = out / entry["name"] / bench
    started = time.time()
    try:
        log = kit.run(kit.compose(ROOT / "benches" / f"{bench}.sp", entry, leaves), folder)
    except RuntimeError as error:
        print(f"crossed: {bench} at {entry['name']} failed: {error}", flush=True)
        return None
    print(f"crossed: {bench} at {entry['name']} in {time.time() - started:.0f} s", flush=True)
    return {name: float(value) for name, value in FIGURE.findall(log)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossed")
    args = parser.parse_args()
    out = ROOT / args.out

    # run every bench at every crossed corner
    jobs = [(bench, entry) for entry in CROSSED for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(job[0], job[1], out), jobs))

    # hold each figure to its row
    rows = limits()
    status = 0
    print(f"\n{'corner':18} {'bench':8} {'row':22} {'figure':>12} {'limit':>16} verdict")
    for (bench, entry), figures in zip(jobs, results):
        if figures is None:
            print(f"{entry['name']:18} {bench:8} {'(run failed)':22}")
            status = 1
            continue
        for (row_bench, figure), (row, low, high) in sorted(rows.items()):
            if row_bench != bench:
                continue
            value = figures.get(figure)
            limit = f"{'' if low is None else low}..{'' if high is None else high}"
            if value is None:
                verdict = "missing"
            elif (low is not None and value < low) or (high is not None and value > high):
                verdict = "missed"
            else:
                verdict = "met"
            if verdict != "met":
                status = 1
            shown = "-" if value is None else f"{value:.4g}"
            print(f"{entry['name']:18} {bench:8} {row:22} {shown:>12} {limit:>16} {verdict}")
    return status


if __name__ == "__main__":
    sys.exit(main())
