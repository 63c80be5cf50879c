"""Initial conditions of the current-source loop for whole-channel benches"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit

ROOT = kit.ROOT
DECK = ROOT / "benches" / "settle.sp"
DAC_LOAD = ROOT / "benches" / "dac_load.sp"
LOGIC = ROOT / "build" / "ctrl" / "nepramp_ctrl.spice"

# logic state once reset has been released and bias_ok qualified for 16 periods
# Registers not named here start at zero: code A and B hold code 0, and no fire was lost.
ARMED = {"reset_sync": 0b11, "bias_sync": 0b11, "settle_count": 16, "arm": 1}

# the kit flip-flop's master and slave storage nodes as its extracted netlist names them, each with
# the level it takes for Q high
STORAGE = {"a_761_289": True, "a_543_47": False, "a_1108_47": True, "a_1283_21": False}

# the drawn cells, extracted as the channel's benches simulate them
DRAWN = [kit.EXTRACTED / "nepramp_ramp.spice", kit.EXTRACTED / "nepramp_comp.spice"]

# settle deck's figure, and the node it stands for in a channel named xchan
NODES = {
    "x": "xchan.x",
    "c2": "xchan.xisrc.c2",
    "vgp": "xchan.vgp",
    "vgc": "xchan.vgc",
    "vbn": "xchan.vbn",
    "o1": "xchan.xota.o1",
    "d2": "xchan.xota.d2",
    "tail": "xchan.xota.tail",
    "n3": "xchan.xota.n3",
    "n4": "xchan.xota.n4",
    "nc": "xchan.xota.nc",
    "ks": "xchan.xota.ks",
}

# each process at the supply and temperature ends that the benches visit
# The supply bench runs a corner's process at both supply ends, and the drift bench at both
# temperature ends, so each of those needs a settled start of its own.
PROCESS_CODE = {"ff": 0, "tt": 1, "ss": 2}
PROCESS_EXPRESSION = "(sw_tox_lv_corner < 4.1e-9 ? 0 : (sw_tox_lv_corner > 4.2e-9 ? 2 : 1))"
EXTRA = {
    "tt": [(1.62, 27.0), (1.98, 27.0), (1.8, -40.0), (1.8, 125.0)],
    "ss": [(1.98, 125.0), (1.98, -40.0)],
    "ff": [(1.62, 125.0), (1.62, -40.0)],
}


def rows():
    found = kit.corners()
    for process, points in EXTRA.items():
        base = next(entry for entry in found if entry["process"] == process)
        for vdd, temp in points:
            entry = dict(base)
            name = f"{process}_{vdd:g}v_{temp:g}c".replace("-", "m").replace(".", "p")
            entry.update(name=name, vdd=vdd, temp=temp)
            found.append(entry)
    return found


def figure(log, name, run):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SystemExit(f"{run} printed no {name}")
    return float(match[1])


def settle(entry, out):
    print(f"  {entry['name']}: {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C", flush=True)
    folder = out / "runs" / entry["name"]

    # solve the DAC's load on the reference first
    log = kit.run(kit.compose(DAC_LOAD, entry, kit_cells=kit.EXTRACTED), folder, "dac_load")
    levels = {name: figure(log, name, f"DAC load run {entry['name']}") for name in ("vref_pin", "vth_pin")}

    # settle the loop at those levels
    deck = kit.compose(DECK, entry, DRAWN, kit_cells=kit.EXTRACTED)
    given = " ".join(f"{name}={value:.7g}" for name, value in levels.items())
    deck = deck.replace("\n.control", f"\n.param {given}\n.control", 1)
    log = kit.run(deck, folder, "settle")
    run = f"settle run {entry['name']}"
    values = {name: figure(log, f"ic_{name}", run) for name in [*NODES, "lead"]}
    for name in NODES:
        values[f"gap_{name}"] = values[name] - figure(log, f"op_{name}", run)
    drift = figure(log, "x_drift_pct", run)
    if abs(drift) > 0.05:
        raise SystemExit(f"{run} is not settled (x drift {drift:g} %)")
    print(f"  {entry['name']}: x {values['x']:.4f} V, vgp {values['vgp']:.4f} V", flush=True)
    return values


def choose(table, name):
    """Nested ternary on the process, vdd and tnow that picks the nearest row of the same process."""

    def by_temp(process, vdd):
        temps = sorted(temp for level, temp in table[process] if level == vdd)
        text = f"{table[process][(vdd, temps[-1])][name]:.6g}"
        for low, high in reversed(list(zip(temps, temps[1:]))):
            text = f"(tnow < {(low + high) / 2:g} ? {table[process][(vdd, low)][name]:.6g} : {text})"
        return text

    def by_vdd(process):
        levels = sorted({vdd for vdd, _ in table[process]})
        text = by_temp(process, levels[-1])
        for low, high in reversed(list(zip(levels, levels[1:]))):
            text = f"(vdd < {(low + high) / 2:g} ? {by_temp(process, low)} : {text})"
        return text

    processes = sorted(table, key=PROCESS_CODE.get)
    text = by_vdd(processes[-1])
    for process in reversed(processes[:-1]):
        text = f"(ic_process < {PROCESS_CODE[process] + 0.5:g} ? {by_vdd(process)} : {text})"
    return text


def logic_state(netlist, register_of=lambda words: words[-2]):
    """.ic lines that put every flip-flop of the logic in its armed state, each named by its Q net
    unless register_of names it from the instance line's words."""
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"sky130_fd_sc_hd__dfrt[pn]_1$", words[-1]):
            continue
        instance, output = words[0], register_of(words)
        match = re.match(r"^(.*?)(\d*)$", output)
        register, bit = match[1], int(match[2] or 0)
        high = bool(ARMED.get(register, 0) >> bit & 1)
        for node, follows in STORAGE.items():
            level = "{vdd}" if high == follows else "0"
            lines.append(f".ic v(xchan.xctrl.{instance}.{node})={level}")
    if not lines:
        raise SystemExit(f"no flip-flops in {netlist}")
    return lines


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "ic" / "nepramp_ic.spice")
    out = target.parent
    out.mkdir(parents=True, exist_ok=True)
    entries = rows()
    # every run at once: the runs take about the same time, so 13 on 8 cores end sooner than two waves
    workers = len(entries)
    print(f"make_ic: {len(entries)} settled runs of {DECK.relative_to(ROOT)}, {workers} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda entry: settle(entry, out), entries))
    table = {}
    for entry, values in zip(entries, results):
        table.setdefault(entry["process"], {})[(entry["vdd"], entry["temp"])] = values

    lines = [
        "* Generated by sizing/make_ic.py from settled runs of benches/settle.sp (each after a run of",
        "* benches/dac_load.sp) with the extracted kit cells, ramp and comparator, and from the flip-flops of",
        "* build/ctrl/nepramp_ctrl.spice; do not edit.",
        "* The bench declares .param tnow and sets it to the run's temperature before its transient.",
        "* The process is read from the kit's oxide thickness parameter, which differs between ff, tt and ss.",
        "",
        f".param ic_process = {{{PROCESS_EXPRESSION}}}",
    ]
    for name in NODES:
        lines.append(f".param ic_{name} = {{{choose(table, name)}}}")
    lines.append(f".param ic_lead = {{{choose(table, 'lead')}}}")
    lines.append("")
    lines += [f".ic v({node})={{ic_{name}}}" for name, node in NODES.items()]

    # each node's settled value less its value at the averaged loop's operating point, for a bench
    # that starts a mismatch sample from its own operating point (read in its control block)
    lines.append("")
    for name in NODES:
        lines.append(f".param gap_{name} = {{{choose(table, f'gap_{name}')}}}")
        lines.append(f".csparam gap_{name} = {{gap_{name}}}")

    # bring the first clock edge forward by the settle run's time from its falling edge to ph2
    lines += ["", ".param clock_lead = {ic_lead}"]

    # start the bias_ok timer expired, as it is in any settled loop
    lines += ["", ".ic v(xchan.xisrc.tmr)={vdd}"]

    # start the logic armed, so that a run needs no reset and no 16 qualifying periods
    lines += [""] + logic_state(LOGIC)
    target.write_text("\n".join(lines) + "\n")
    print(f"make_ic: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
