#!/usr/bin/env python3
"""Delay model at one corner against the extracted channel"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import delays as channel_delays  # noqa: E402
import kit  # noqa: E402
import model  # noqa: E402
from model import delay as equations  # noqa: E402

DECKS = ROOT / "benches"
IC_TABLE = ROOT / "build" / "ic" / "nepramp_ic.spice"
LOOP_NODES = re.compile(r"^\.ic v\(xchan\.((?:xota\.|xisrc\.)?\w+)\)=(.*)$")
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|"
                    r".*no such vector|.*undefined parameter|.*unable to open)")

# codes of the ramp run's periods, 0 to 6: warm-up, four stiff taps, tap 66 through rtest, tap 113
RAMP_CODES = (96, 0, 32, 64, 64, 96, 111)


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench from signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in needed} | {"SIGNOFF_CORNER": os.environ.get("SIGNOFF_CORNER", "?")}


def kit_cells():
    """The kit's standard cells, for the loads that the decks add; ngspice keeps the netlist's own copies."""
    cells = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise BenchError(f"no kit cells at {cells}")
    return cells


def compose(deck, env, params=None, extra=()):
    """The deck behind the corner's header and the bench's netlist, its relative includes made whole.
    Parameters go last before the control block, where they override the deck's defaults."""
    lines = Path(deck).read_text().split("\n")
    text = [lines[0], f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', f".include {kit_cells()}",
            *extra]
    for line in lines[1:]:
        try:
            line = kit.absolute_include(line)
        except FileNotFoundError as missing:
            raise BenchError(f"{deck}: {missing}") from None
        if line.strip().lower() == ".control" and params:
            text += [f".param {name}={value:.9g}" for name, value in params.items()]
        text.append(line)
    return "\n".join(text)


def simulate(text, folder, name):
    """Run one deck in batch mode; return its log, or raise on any error in it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    say(f"{name} took {cpu:.1f} CPU s")
    text = log.read_text()
    found = ERRORS.search(text)
    if os.waitstatus_to_exitcode(status) != 0 or found:
        reason = found[0].strip() if found else f"exit code {os.waitstatus_to_exitcode(status)}"
        raise BenchError(f"ngspice failed in {deck}: {reason}")
    if "Transient op" in text:
        raise BenchError(f"the operating point of {deck} converged only by the transient fallback")
    return text, cpu


def loop_start(env):
    """Settled loop nodes and clock lead from the table that the whole-channel benches start from."""
    if not IC_TABLE.is_file():
        raise BenchError(f"{IC_TABLE.relative_to(ROOT)} is missing: run make ic")
    lines = [f".param tnow={float(env['SIGNOFF_TEMP']):g}"]
    for line in IC_TABLE.read_text().splitlines():
        if line.startswith(".param ic_") or line.startswith(".param clock_lead"):
            lines.append(line)
        elif match := LOOP_NODES.match(line):
            lines.append(f".ic v({match[1]})={match[2]}")
    if not any(line.startswith(".ic v(x)") for line in lines):
        raise BenchError(f"{IC_TABLE.relative_to(ROOT)} holds no settled loop")
    return lines


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def block_fits(env, folder, cpu):
    # thresholds
    say("DAC: threshold at codes 0 to 111")
    log, cpu["dac"] = simulate(compose(DECKS / "model_dac.sp", env), folder / "dac", "model_dac")
    threshold = model.fit_threshold(folder / "dac" / "model_dac.txt", log)

    # settled loop, ramp, comparator and edge paths
    say("ramp: seven periods of the settled loop")
    levels = {f"vth_p{index}": threshold["vth_code_v"][code] for index, code in enumerate(RAMP_CODES)}
    params = {"vref_pin": threshold["vref_pin_v"], **levels}
    log, cpu["ramp"] = simulate(compose(DECKS / "model_ramp.sp", env, params, loop_start(env)),
                                folder / "ramp", "model_ramp")
    ramp_run = model.fit_ramp_run(folder / "ramp" / "model_ramp.txt", log, threshold["vref_pin_v"])

    # mirror and ramp node at the loop's levels
    say("mirror: ratio and capacitance against the ramp level")
    params = {"vgp_level": ramp_run["vgp_mean_v"], "vgc_level": ramp_run["vgc_mean_v"],
              "x_level": ramp_run["x_mean_v"], "vth_level": threshold["vth_code_v"][111]}
    log, cpu["mirror"] = simulate(compose(DECKS / "model_mirror.sp", env, params), folder / "mirror", "model_mirror")
    mirror_fit = model.fit_mirror(log)

    return model.parameters(threshold, ramp_run, mirror_fit), ramp_run


def print_parameters(p, ramp_run):
    for name in equations.SCALARS:
        emit(name, getattr(p, name))
    emit("share_a", equations.share_a(p))
    emit("loop_current_ua", model.loop_current_ua(p))
    emit("slope_mv_per_ns", model.slope_mv_per_ns(p, equations.MID_V))
    emit("comp_fit_residual_ns", ramp_run["comp_fit_residual_ns"])
    emit("ramp_fit_residual_ns", ramp_run["ramp_fit_residual_ns"])


def channel_delay_ns(env, folder):
    say("channel: code 96, 0.47 us")
    log, cpu = simulate(compose(DECKS / "model_chan.sp", env), folder, "model_chan")
    try:
        rows = channel_delays.periods(channel_delays.load(folder / "edges.txt"))
        delay = channel_delays.code_delay(rows, 96) * 1e9
    except channel_delays.RecordError as error:
        raise BenchError(f"channel run: {error}") from None
    return delay, channel_delays.bad_periods(rows), channel_delays.settle_error_pct(rows), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="stop after the block fits and print the model's figures")
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        say(f"corner {env['SIGNOFF_CORNER']}, runs in {folder}")
        cpu = {}
        p, ramp_run = block_fits(env, folder, cpu)
        print_parameters(p, ramp_run)

        # the model's own figures, its delay of every code for the datasheet's plot, and its parameters
        p.save(folder / "model_parameters.json")
        delays = model.delays_ns(p)
        (folder / "model_delays.txt").write_text(
            "code delay_ns\n" + "".join(f"{code} {delay:.6f}\n" for code, delay in enumerate(delays)))
        emit("delay_96_ns", delays[96])
        emit("gain_error_pct", model.gain_error_pct(delays))
        emit("worst_inl_lsb", model.worst_inl_lsb(delays))
        emit("max_dnl_lsb", model.max_dnl_lsb(delays))
        emit("blocks_cpu_s", sum(cpu.values()))
        if args.fit_only:
            return 0

        # against the extracted channel
        measured, bad, settle, cpu["channel"] = channel_delay_ns(env, folder / "channel")
        emit("channel_delay_96_ns", measured)
        emit("channel_bad_periods", bad)
        emit("channel_settle_error_pct", settle)
        emit("delay_96_error_ns", delays[96] - measured)
        emit("channel_cpu_s", cpu["channel"])
    except (BenchError, model.FitError, ValueError) as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
