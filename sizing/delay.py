"""Kit gate delays against load and supply"""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

# cell, input pin, other inputs held at their non-controlling level
GATES = {
    "inv_1": ("A", {}),
    "inv_4": ("A", {}),
    "nand2_1": ("A", {"B": "vdd"}),
    "nor2_1": ("A", {"B": "0"}),
    "buf_2": ("A", {}),
}
LOADS_FF = [5, 20, 50]
SUPPLIES = [1.62, 1.8, 1.98]
PINS = {
    "inv_1": "A VGND VNB VPB VPWR Y",
    "inv_4": "A VGND VNB VPB VPWR Y",
    "nand2_1": "A B VGND VNB VPB VPWR Y",
    "nor2_1": "A B VGND VNB VPB VPWR Y",
    "buf_2": "A VGND VNB VPB VPWR X",
}


def deck(entry, supply):
    lines = [f"gate delays at {supply} V", kit.header(entry)]
    lines.append(f".include {kit.pdk_root().parent.parent}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines.append(f"vsup vdd 0 {supply}")
    lines.append(f"vin in 0 pulse(0 {supply} 1n 100p 100p 5n 10n)")
    measures = []
    for cell, (pin, held) in GATES.items():
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            # drive each gate through an inv_1 so the input edge is a real gate's edge
            lines.append(f"xdrv_{tag} in 0 0 vdd vdd a_{tag} sky130_fd_sc_hd__inv_1")
            nodes = []
            for name in PINS[cell].split():
                if name == pin:
                    nodes.append(f"a_{tag}")
                elif name in held:
                    nodes.append(held[name])
                elif name in ("VGND", "VNB"):
                    nodes.append("0")
                elif name in ("VPB", "VPWR"):
                    nodes.append("vdd")
                else:
                    nodes.append(f"y_{tag}")
            lines.append(f"xdut_{tag} {' '.join(nodes)} sky130_fd_sc_hd__{cell}")
            lines.append(f"cl_{tag} y_{tag} 0 {load}f")
            inverting = cell != "buf_2"
            out_rise = "fall" if inverting else "rise"
            out_fall = "rise" if inverting else "fall"
            half = supply / 2
            measures.append(f"meas tran r_{tag} trig v(a_{tag}) val={half} {out_rise}=1 targ v(y_{tag}) val={half} rise=1")
            measures.append(f"meas tran f_{tag} trig v(a_{tag}) val={half} {out_fall}=1 targ v(y_{tag}) val={half} fall=1")
    lines += [".control", "set num_threads=1", "tran 2p 12n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(entry, supply, out):
    folder = out / "runs" / f"delay_{entry['name']}_{supply}"
    log = kit.run(deck(entry, supply), folder)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", log, flags=re.M)}
    rows = []
    for cell in GATES:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            for edge, key in (("rise", f"r_{tag}"), ("fall", f"f_{tag}")):
                if key not in values:
                    raise RuntimeError(f"measure {key} missing in {folder}")
                rows.append({"corner": entry["name"], "vdd_v": supply, "cell": cell, "load_ff": load,
                             "edge": edge, "delay_ps": round(values[key] * 1e12, 1)})
    return rows


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(entry, supply) for entry in kit.corners() for supply in SUPPLIES]
    print(f"gate delays: {len(jobs)} runs into {out}", flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: measure(job[0], job[1], out), jobs))
    rows = [row for part in results for row in part]
    path = out / "delay_sky130_fd_sc_hd.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"  wrote {path}")

    # report supply sensitivity of an inv_1 at 20 fF
    print("\ninv_1 at 20 fF, mean of rise and fall (ps)")
    for entry in kit.corners():
        cells = [row for row in rows if row["corner"] == entry["name"] and row["cell"] == "inv_1" and row["load_ff"] == 20]
        means = {supply: sum(r["delay_ps"] for r in cells if r["vdd_v"] == supply) / 2 for supply in SUPPLIES}
        shift = means[1.62] - means[1.98]
        print(f"  {entry['name']:8} " + " ".join(f"{supply} V {means[supply]:6.1f}" for supply in SUPPLIES)
              + f"   shift 1.62 to 1.98 V {shift:5.1f}")


if __name__ == "__main__":
    main()
