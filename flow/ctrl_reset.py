#!/usr/bin/env python3
"""Channel control reset test in Icarus, on the RTL and on the gate netlist"""

import re

from ctrl_bench import fail, output_folder, simulate


def main():
    out = output_folder("ctrl_reset")
    unknown = 0
    for view in ("rtl", "gates"):
        text = simulate("ctrl_reset", "nepramp_ctrl_reset_tb", ["rtl/tb/nepramp_ctrl_reset_tb.sv"], out, view)
        found = re.search(r"^ctrl_reset result: unknown (\d+) checks (\d+)$", text, re.M)
        if not found or int(found.group(2)) == 0:
            fail("ctrl_reset", f"no result from the {view} view")
        unknown += int(found.group(1))
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
