#!/usr/bin/env python3
"""Channel control testbench in Icarus, on the RTL and on the gate netlist"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/nepramp_ctrl.sv"]
NETLIST = "build/ctrl/nepramp_ctrl.v"
MODEL = "rtl/tb/nepramp_ctrl_model.sv"


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def fail(tag, message):
    print(f"{tag}: error: {message}", flush=True)
    sys.exit(1)


def simulate(tag, top, sources, out, view):
    """Compile and run one view, return the simulator's output."""
    gates = view == "gates"
    if gates:
        for source in [NETLIST] + kit_models():
            if not Path(source).exists():
                fail(tag, f"{source} is missing (make ctrl builds the netlist)")
        design = [NETLIST] + kit_models()
        # The kit's models are used without their timing checks; each flip-flop switches 1 ns after its clock.
        defines = ["-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    else:
        design = RTL
        defines = []
    image = out / f"{top}_{view}.vvp"
    compile_log = out / f"{top}_{view}_compile.log"
    command = ["iverilog", "-g2012", "-I", "rtl/tb", *defines, "-s", top, "-o", str(image), *sources, *design]
    print(f"{tag}: compiling the {view} view", flush=True)
    with open(compile_log, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(compile_log.read_text(errors="replace")[-3000:])
        fail(tag, f"iverilog exited with {result.returncode} on the {view} view")

    print(f"{tag}: simulating the {view} view", flush=True)
    run_log = out / f"{top}_{view}.log"
    with open(run_log, "w") as log:
        result = subprocess.run(["vvp", "-n", str(image)], stdout=log, stderr=subprocess.STDOUT)
    text = run_log.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(f"{tag}:"):
            print(f"{line} [{view}]", flush=True)
    if result.returncode != 0:
        fail(tag, f"vvp exited with {result.returncode} on the {view} view")
    if not text.strip():
        fail(tag, f"vvp printed nothing on the {view} view")
    return text


def output_folder(name):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR or build/work/logic/NAME)")
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or f"build/work/logic/{name}")
    out.mkdir(parents=True, exist_ok=True)
    return out


def main():
    out = output_folder("ctrl_bench")
    sources = [MODEL, "rtl/tb/nepramp_ctrl_tb.sv"]
    failures = 0
    cases = set()
    for view in ("rtl", "gates"):
        text = simulate("ctrl_bench", "nepramp_ctrl_tb", sources, out, view)
        found = re.search(r"^ctrl_bench result: failures (\d+) cases (\d+)$", text, re.M)
        if not found:
            fail("ctrl_bench", f"no result from the {view} view")
        failures += int(found.group(1))
        cases.add(int(found.group(2)))
    if len(cases) != 1:
        fail("ctrl_bench", "the views ran different numbers of cases")
    print(f"failures = {failures}")
    print(f"cases = {cases.pop()}")


if __name__ == "__main__":
    main()
