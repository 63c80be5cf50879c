"""gm/ID tables from kit sweeps"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit

DEVICES = {
    "nfet_01v8": {"lengths": [0.15, 0.5, 1.0, 2.0, 4.0], "sign": 1},
    "pfet_01v8": {"lengths": [0.15, 0.5, 1.0, 2.0, 4.0], "sign": -1},
    "pfet_01v8_lvt": {"lengths": [0.35, 0.5, 1.0, 2.0, 4.0], "sign": -1},
}
WIDTH = 10.0
VDS = 0.6

# input pairs: highest input common mode, pair length, gm/ID, tail Vsd the tail needs
PAIRS = {
    "ota": {"cm_max": 0.65, "length": 1.0, "gm_id": 14.0, "tail_vsd_min": 0.15},
    "comp": {"cm_max": 0.60, "length": 0.5, "gm_id": 12.0, "tail_vsd_min": 0.15},
}


def deck(device, entry):
    info = DEVICES[device]
    sign = info["sign"]
    body = "pfet" in device
    lines = [f"gm/ID sweep of {device}", kit.header(entry)]
    lines.append(f"vd d 0 {sign * VDS}")
    lines.append("vg g 0 0")
    for index, length in enumerate(info["lengths"]):
        area = WIDTH * 0.29
        perimeter = 2 * (WIDTH + 0.29)
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f} nf=1"
        )
    if body:
        lines = [line.replace(" 0 0 sky130", " 0 0 sky130") for line in lines]
    saves = []
    for index, _ in enumerate(info["lengths"]):
        model = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{model}[id]", f"{model}[gm]", f"{model}[gds]", f"{model}[vdsat]", f"{model}[cgg]", f"{model}[vth]"]
    lines += [
        ".control",
        "set num_threads=1",
        f"save v(g) {' '.join(saves)}",
        f"dc vg 0 {sign * 1.8} {sign * 0.01}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt v(g) {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(device, entry, out):
    folder = out / "runs" / f"{device}_{entry['name']}"
    kit.run(deck(device, entry), folder)
    data = np.loadtxt(folder / "sweep.txt", skiprows=1)
    lengths = DEVICES[device]["lengths"]
    rows = []
    for index, length in enumerate(lengths):
        column = 2 + 6 * index
        ids = np.abs(data[:, column])
        gm = np.abs(data[:, column + 1])
        gds = np.abs(data[:, column + 2])
        vdsat = np.abs(data[:, column + 3])
        cgg = np.abs(data[:, column + 4])
        vth = np.abs(data[:, column + 5])
        vgs = np.abs(data[:, 1])
        for k in range(len(vgs)):
            if ids[k] < 1e-10 * WIDTH:
                continue
            rows.append({
                "length_um": length,
                "vgs_v": round(vgs[k], 3),
                "id_per_um_ua": ids[k] / WIDTH * 1e6,
                "gm_id": gm[k] / ids[k],
                "gm_gds": gm[k] / max(gds[k], 1e-15),
                "vdsat_v": vdsat[k],
                "vth_v": vth[k],
                "ft_ghz": gm[k] / (2 * np.pi * max(cgg[k], 1e-18)) / 1e9,
            })
    return rows


def lookup(rows, length, gm_id):
    """Table row at one length nearest a gm/ID, on the strong-inversion side of the curve."""
    candidates = [row for row in rows if row["length_um"] == length]
    best = min(candidates, key=lambda row: abs(row["gm_id"] - gm_id) + (0 if row["vgs_v"] > row["vth_v"] - 0.1 else 1))
    return best


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, entry) for device in DEVICES for entry in kit.corners()]
    print(f"gm/ID: {len(jobs)} sweeps into {out}", flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: sweep(job[0], job[1], out), jobs))
    tables = {}
    for (device, entry), rows in zip(jobs, results):
        path = out / f"gmid_{device}_{entry['name']}.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
        tables[(device, entry["name"])] = rows
        print(f"  wrote {path}", flush=True)

    # report input pair headroom
    print("\nInput pair headroom (pfet_01v8_lvt, tail Vsd left at the highest input common mode)")
    print(f"{'pair':6} {'corner':8} {'vdd':>5} {'cm_max':>6} {'L':>4} {'gm/ID':>5} {'Vsg':>6} {'tail Vsd':>8}")
    short = []
    for name, pair in PAIRS.items():
        for entry in kit.corners():
            row = lookup(tables[("pfet_01v8_lvt", entry["name"])], pair["length"], pair["gm_id"])
            left = entry["vdd"] - pair["cm_max"] - row["vgs_v"]
            flag = "" if left >= pair["tail_vsd_min"] else "  SHORT"
            if flag:
                short.append((name, entry["name"]))
            print(f"{name:6} {entry['name']:8} {entry['vdd']:5.2f} {pair['cm_max']:6.2f} {pair['length']:4.1f} "
                  f"{row['gm_id']:5.1f} {row['vgs_v']:6.3f} {left:8.3f}{flag}")
    with open(out / "headroom.txt", "w") as handle:
        handle.write("short: " + (", ".join(f"{a}@{b}" for a, b in short) if short else "none") + "\n")
    print(f"\nheadroom short at: {short if short else 'none'}")


if __name__ == "__main__":
    main()
