"""Kit corners for plain ngspice runs"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# extracted kit cells and drawn cells (make extracted), which whole-channel runs simulate
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "nepramp.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"no sky130A combined models under {root}")
    return combined


def corners():
    """Corners of the specification, in the order of the limits file."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    result = []
    for corner in table["corner"]:
        result.append({
            "name": corner["name"],
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "nom"),
            "cap": corner.get("cap", "nom"),
        })
    return result


def corner(name):
    for entry in corners():
        if entry["name"] == name:
            return dict(entry)
    raise KeyError(f"unknown corner {name}")


def header(entry, mismatch=False):
    """Model lines for one corner: process, resistor and capacitor skew, temperature and supply."""
    combined = pdk_root()
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    lines = [
        f"* corner {entry.get('name', process)}: {process}, {entry['vdd']} V, {entry['temp']} C",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def compose(deck_path, entry, leaves=(), seed=None, kit_cells=None):
    """A bench deck for plain ngspice: corner models, kit cells and leaf cells ahead of its body,
    every relative include made absolute; a seed turns the kit's mismatch on and draws that sample.
    kit_cells names a folder of extracted kit cells (CELL.spice) that stand in for the kit's plain ones."""
    lines = Path(deck_path).read_text().split("\n")
    cells = pdk_root().parent.parent / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    head = [lines[0], header(entry, mismatch=seed is not None)]

    # ngspice keeps the first definition of a subcircuit, so the extracted cells go ahead of the library
    if kit_cells is not None:
        extracted = sorted(Path(kit_cells).glob("sky130_fd_sc_hd__*.spice"))
        if not extracted:
            raise SystemExit(f"no extracted kit cells in {kit_cells}")
        head += [f".include {path.resolve()}" for path in extracted]
    head.append(f".include {cells}")
    if seed is not None:
        head.append(f".option seed={seed}")
    for leaf in leaves:
        if not (ROOT / leaf).is_file():
            raise SystemExit(f"{leaf} is missing")
        head.append(f".include {ROOT / leaf}")
    body = []
    for line in lines[1:]:
        try:
            body.append(absolute_include(line))
        except FileNotFoundError as missing:
            raise SystemExit(str(missing)) from None
    return "\n".join(head + body)


def absolute_include(line):
    """A deck line with a relative .include made absolute from the project's root."""
    match = re.match(r"^\.include\s+(?![/$\"])(\S+)", line)
    if not match:
        return line
    if not (ROOT / match[1]).is_file():
        raise FileNotFoundError(f"{match[1]} is missing")
    return f".include {ROOT / match[1]}"


def run(deck_text, folder, name="run"):
    """Run one deck in batch mode in its own folder; return the log text, or fail loudly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(folder / f"{name}.log", "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / f"{name}.log", "a") as handle:
        handle.write(f"\ncpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}\n")
    log = (folder / f"{name}.log").read_text()
    if process.returncode != 0 or "fatal" in log.lower():
        raise RuntimeError(f"ngspice failed in {folder}/{name}.sp, see {name}.log")
    return log
