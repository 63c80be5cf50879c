#!/usr/bin/env python3
"""Channel function on the routed control logic"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import kit  # noqa: E402
import make_ic  # noqa: E402
import netlist2spice  # noqa: E402
from longrun import LEAVES  # noqa: E402

ROOT = kit.ROOT
RESULTS = ROOT / "build/flow/results/sky130hd/nepramp_ctrl/base"
YOSYS = "build/ctrl/nepramp_ctrl.spice"
IC = ROOT / "build/ic/nepramp_ic.spice"
DECK = ROOT / "benches/func.sp"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRAWN = ("nepramp_ramp", "nepramp_comp")

# every storage cell of the kit, whether logic_state knows it or not
STORAGE_CELL = re.compile(r"sky130_fd_sc_hd__(s?e?df\w+|dl[xr]\w+|s?dlclkp_\d+)$")

# the flow keeps Yosys' register names in the instance (xsel0__DFF_NN0_)
REGISTER = re.compile(r"x(\w+?)__DFFE?_\w+$")

FAILURES = re.compile(r"transient op|aborted|no such vector|not converge|singular matrix|^\s*error", re.I | re.M)


def fail(message):
    raise SystemExit(f"func_routed: {message}")


def subckt_ports(text):
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    fail("no .subckt line")


def wire_caps(spef, nets):
    """Total capacitance of each routed net, coupling included, in F, keyed by its SPICE name."""
    text = spef.read_text()
    if not re.search(r"^\*C_UNIT 1 PF$", text, re.M):
        fail(f"{spef.name} does not give capacitance in pF")
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS")[0], re.M))
    caps = {}
    for key, total in re.findall(r"^\*D_NET (\S+) (\S+)$", text, re.M):
        name = names.get(key[1:]) if key.startswith("*") else key
        if name is None:
            fail(f"{spef.name} has no name for net {key}")
        net = netlist2spice.spice_net(name.replace("\\", ""))
        if net not in nets:
            fail(f"{spef.name} net {name} is not in the routed netlist")
        caps[net] = float(total) * 1e-12
    if not caps:
        fail(f"no nets in {spef.name}")
    return caps


def routed_spice(folder, spef):
    verilog = RESULTS / "6_final.v"
    text, count = netlist2spice.convert(verilog.read_text(), str(LIBRARY), str(verilog.relative_to(ROOT)))
    lines = text.splitlines()

    # take the Yosys netlist's port order, which the channel instantiates
    reference = subckt_ports((ROOT / YOSYS).read_text())
    index = next(number for number, line in enumerate(lines) if line.startswith(".subckt"))
    name, *ports = lines[index].split()[1:]
    if sorted(ports) != sorted(reference):
        fail(f"the routed ports {ports} differ from {YOSYS}'s {reference}")
    lines[index] = f".subckt {name} {' '.join(reference)}"

    # lump each net's wire to ground
    if spef:
        nets = {node for line in lines if line.startswith("x") for node in line.split()[1:-1]} | set(reference)
        caps = wire_caps(spef, nets)
        lines[-1:-1] = [f"cw_{net} {net} vss {value:.4g}" for net, value in sorted(caps.items()) if value > 0]
        print(f"func_routed: {len(caps)} nets, {sum(caps.values()) * 1e15:.1f} fF of wire from {spef.name}", flush=True)

    path = folder / "nepramp_ctrl.spice"
    path.write_text("\n".join(lines) + "\n")
    print(f"func_routed: {count} kit cells from {verilog.name} into {path}", flush=True)
    return path


def armed(lines):
    """Q level of each flip-flop instance that .ic lines of logic_state set."""
    node, follows = next(iter(make_ic.STORAGE.items()))
    levels = {}
    for line in lines:
        match = re.match(rf"\.ic v\(xchan\.xctrl\.(\w+)\.{re.escape(node)}\)=(\S+)$", line)
        if match:
            levels[match[1]] = (match[2] == "{vdd}") == follows
    return levels


def initial_conditions(spice, folder):
    # name each flip-flop by its register, since the flow moves some Q nets onto buffered nets (arm on net11)
    flops = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or not STORAGE_CELL.match(words[-1]):
            continue
        match = REGISTER.match(words[0])
        if not match:
            fail(f"flip-flop {words[0]} carries no register name")
        flops[words[0]] = (match[1], words[-1])
    logic = make_ic.logic_state(spice, register_of=lambda words: REGISTER.match(words[0])[1])

    # require every flip-flop to get its state
    levels = armed(logic)
    for instance, (_, cell) in flops.items():
        if sum(f"xctrl.{instance}." in line for line in logic) != len(make_ic.STORAGE):
            fail(f"logic_state gives {instance} ({cell}) no state")

    # require the Yosys netlist's state, register by register
    settled = IC.read_text().splitlines()
    yosys = {}
    for line in (ROOT / YOSYS).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and STORAGE_CELL.match(words[-1]):
            yosys[words[0]] = words[-2]
    expected = {yosys[instance]: level for instance, level in armed(settled).items()}
    found = {flops[instance][0]: level for instance, level in levels.items()}
    if found != expected:
        fail(f"routed flip-flop states {found} differ from {IC.name}'s {expected}")
    print(f"func_routed: {len(flops)} flip-flops set as in {IC.name}", flush=True)

    # swap the logic lines and keep the rest
    kept = [line for line in settled if not line.startswith(".ic v(xchan.xctrl.")]
    at = next(number for number, line in enumerate(settled) if line.startswith(".ic v(xchan.xctrl."))
    lines = [f"* {IC.name} with the flip-flops of {spice.name} (flow/func_routed.py)",
             *kept[:at], *logic, *kept[at:]]
    path = folder / "nepramp_ic.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def compose(spice, ic, extracted):
    leaves = []
    for leaf in LEAVES:
        if leaf == YOSYS:
            leaves.append(str(spice))
        elif Path(leaf).stem in DRAWN:
            leaves.append(str(extracted / Path(leaf).name))
        else:
            leaves.append(leaf)
    deck = kit.compose(DECK, kit.corner("tt"), leaves, kit_cells=extracted)
    deck, count = re.subn(rf"^\.include {re.escape(str(IC))}$", f".include {ic}", deck, flags=re.M)
    if count != 1:
        fail(f"{DECK.name} includes {IC.name} {count} times, not once")
    if str(ROOT / YOSYS) in deck:
        fail(f"the deck still includes {YOSYS}")
    return deck


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/long/func_routed"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"),
                        help="folder of the drawn cells' extracted netlists (CELL.spice)")
    parser.add_argument("--no-wires", action="store_true", help="leave out the SPEF's wire capacitance")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    extracted = Path(args.extracted).resolve()
    for needed in [RESULTS / "6_final.v", RESULTS / "6_final.spef", IC, *(extracted / f"{cell}.spice" for cell in DRAWN)]:
        if not needed.is_file():
            fail(f"{needed} is missing")

    # build the routed netlist, its initial conditions and the deck
    spice = routed_spice(folder, None if args.no_wires else RESULTS / "6_final.spef")
    ic = initial_conditions(spice, folder)
    deck = compose(spice, ic, extracted)

    # run func at tt
    print(f"func_routed: {DECK.relative_to(ROOT)} at tt in {folder}", flush=True)
    try:
        log = kit.run(deck, folder)
    except RuntimeError as error:
        fail(str(error))
    failure = FAILURES.search(log)
    if failure:
        fail(f"{folder}/run.log: {failure[0].strip()}")
    cpu = re.search(r"^cpu_seconds = (\S+)", log, re.M)[1]
    print(f"func_routed: simulated in {cpu} CPU s", flush=True)

    # measure
    result = subprocess.run([sys.executable, "benches/delays.py", "func", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        return 1
    (folder / "figures.txt").write_text(result.stdout)
    print(result.stdout, end="", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
