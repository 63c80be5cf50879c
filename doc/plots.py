#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delays  # noqa: E402

LIMITS = ROOT / "signoff" / "nepramp.limits.toml"
RUN = ROOT / "build" / "signoff" / "nepramp"

# ends of the sweeps that the drift and supply benches set themselves
COLD, HOT = -40.0, 125.0
LOW, HIGH = 1.62, 1.98

# the channel benches simulate the drawn cells from their extraction, the rest as schematic
SOURCE = "transistors, ramp and comparator extracted"

SIZE = (6, 4)
DPI = 100
MAX_BYTES = 60_000


class MissingRecord(Exception):
    pass


def row_corners(figure):
    """Corners and sample count of the locked row that judges a figure."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    names = [corner["name"] for corner in table["corner"]]
    for spec in table["spec"]:
        if spec["figure"] == figure:
            return spec.get("corners", names), spec.get("samples", 0)
    raise MissingRecord(f"no row judges {figure} in {LIMITS}")


def printed(path, name):
    if not path.is_file():
        raise MissingRecord(f"no record {path}")
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    if not match:
        raise MissingRecord(f"{path} prints no {name}")
    return float(match[1])


def save(figure, folder, name):
    path = folder / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{path} takes {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)", flush=True)


def linearity(run):
    """Mean delay of each code at tt, and its DNL and INL against the line through codes 0 and 111."""
    record = run / "spec" / "dnl" / "tt" / "edges.txt"
    try:
        found = delays.code_delays(delays.periods(delays.load(record)))
        delays.require(found, list(range(112)))
    except delays.RecordError as error:
        raise MissingRecord(str(error)) from None
    codes = np.arange(112)
    delay = np.array([found[code] for code in codes])
    step = (delay[-1] - delay[0]) / 111
    dnl = np.diff(delay) / step - 1
    inl = (delay - delay[0] - codes * step) / step
    return codes, delay, dnl, inl


def model_delays(run):
    """The model's delay of every code at tt, as the model bench wrote it."""
    path = run / "spec" / "model" / "tt" / "model_delays.txt"
    if not path.is_file():
        raise MissingRecord(f"no model record {path}")
    table = np.loadtxt(path, skiprows=1)
    return table[:, 0], table[:, 1]


def plot_delay(folder, run, codes, delay):
    model_codes, model_ns = model_delays(run)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, delay * 1e9, ".", markersize=3, label="tt, transistors")
    axes.plot(model_codes, model_ns, "-", linewidth=0.8, label="tt, model")
    axes.plot(codes, (delay[0] + codes * delays.LSB) * 1e9, "--", linewidth=0.8, label="n T/128 from code 0")
    axes.set_xlabel("code")
    axes.set_ylabel("delay (ns)")
    axes.set_title(f"Delay against code at tt\n{SOURCE}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, folder, "delay_code.png")


def plot_linearity(folder, codes, dnl, inl):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(codes[1:], dnl, linewidth=0.9)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"DNL and INL at tt\n{SOURCE}", fontsize=10)
    lower.plot(codes, inl, linewidth=0.9)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.grid(alpha=0.3)
    save(figure, folder, "dnl_inl.png")


def plot_ends(folder, run, bench, figure_name, names, ends, label, title, filename):
    corners, _ = row_corners(f"{bench}.{figure_name}")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        log = run / "spec" / bench / corner / "post.log"
        values = [printed(log, name) for name in names]
        axes.plot(ends, values, "o-", label=corner)
    axes.set_xlabel(label)
    axes.set_ylabel("delay at code 64 (ns)")
    axes.set_title(f"{title}\n{SOURCE}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, folder, filename)


def plot_mismatch(folder, run):
    _, samples = row_corners("mismatch.delay_96_ns")
    logs = sorted((run / "spec" / "mismatch").glob("tt_sample_*/post.log"))
    if len(logs) < samples:
        raise MissingRecord(f"{len(logs)} mismatch samples under {run}, {samples} expected")
    values = np.array([printed(log, "delay_96_ns") for log in logs])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=12, edgecolor="white")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("delay at code 96 (ns)")
    axes.set_ylabel("samples")
    axes.set_title(f"Mismatch at tt, {len(values)} samples, sigma {values.std(ddof=1):.3f} ns\n{SOURCE}",
                   fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, folder, "mismatch_96.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", type=Path, default=RUN, help="sign-off run folder")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    print(f"plots: from {args.run}", flush=True)
    try:
        codes, delay, dnl, inl = linearity(args.run)
        plot_delay(args.out, args.run, codes, delay)
        plot_linearity(args.out, codes, dnl, inl)
        plot_ends(args.out, args.run, "drift", "code64_ps_per_c", ("delay_cold_ns", "delay_hot_ns"),
                  (COLD, HOT), "temperature (C)", "Delay at code 64 against temperature", "drift_64.png")
        plot_ends(args.out, args.run, "supply", "code64_shift_ns", ("delay_low_ns", "delay_high_ns"),
                  (LOW, HIGH), "supply (V)", "Delay at code 64 against supply", "supply_64.png")
        plot_mismatch(args.out, args.run)
    except MissingRecord as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
