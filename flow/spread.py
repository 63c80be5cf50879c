#!/usr/bin/env python3
"""Delay spread across channels, model and block mismatch runs"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

import model  # noqa: E402
import sigma_split  # noqa: E402

# block part of the sigma split, and the model's name for its sigma
BLOCKS = {"mirror": "mirror_pct", "ota": "ota_mv", "comparator": "comp_mv", "string": "string_mv", "caps": "caps_pct"}

# benches/sigma_string.sp reads the string at code 96, tap 98
STRING_TAP = 98
SHOWN = (0, 16, 32, 48, 64, 80, 96, 111)


def fitted(corner, config):
    """Fit the model at the corner through sign-off's netlists (extracted ramp and comparator)."""
    print(f"spread: fitting the model at {corner} (signoff sim of model_fit)", flush=True)
    result = subprocess.run(["signoff", "sim", config, "model_fit", "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True)
    found = re.search(r"runs in (\S+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        print(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"spread: model_fit did not run at {corner}")
    path = ROOT / found[1] / "model_fit" / corner / "model_parameters.json"
    if not path.is_file():
        raise SystemExit(f"spread: model_fit wrote no {path}")
    return model.Parameters.load(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/nepramp.toml")
    parser.add_argument("--extracted", default="build/extracted", help="the drawn cells' extracted netlists")
    parser.add_argument("--out", default=str(ROOT / "build" / "spread"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    p = fitted(args.corner, args.config)
    try:
        rows = {row["name"]: row for row in sigma_split.split(args.corner, out, args.jobs, extracted=args.extracted)}
    except RuntimeError as failure:
        print(f"spread: error: {failure}", flush=True)
        return 1
    blocks = {key: rows[name]["sigma"] for name, key in BLOCKS.items()} | {"string_tap": STRING_TAP}
    spread = model.channel_spread_ns(p, blocks)

    # table
    (out / "spread.txt").write_text("code sigma_ns\n" + "".join(f"{code} {value:.6f}\n"
                                                                for code, value in enumerate(spread)))
    print()
    print(f"delay sigma across channels, model at {args.corner} with the block sigmas "
          f"(mirror {blocks['mirror_pct']:.4g}%, OTA {blocks['ota_mv']:.4g} mV, comparator {blocks['comp_mv']:.4g} mV, "
          f"string {blocks['string_mv']:.4g} mV at tap {STRING_TAP}, 2 Csc against Cr {blocks['caps_pct']:.4g}%)")
    for code in SHOWN:
        print(f"  code {code:>3}: {spread[code]:.4f} ns  {spread[code] / model.LSB_NS:.3f} LSB")
    split_96 = sum(row["delay"] ** 2 for row in rows.values()) ** 0.5
    print()
    print(f"spread_96_ns = {spread[96]:.4f}")
    print(f"spread_max_ns = {spread.max():.4f}")
    print(f"spread_max_code = {int(spread.argmax())}")
    print(f"split_rss_96_ns = {split_96:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
