"""Synthetic channel records with known delays"""

import numpy as np

PERIOD = 100e-9
LSB = PERIOD / 128
VDD = 1.8
EDGE = 0.2e-9


def ramp_points(changes, level_low=0.0, level_high=VDD, start_level=0.0):
    """Breakpoints of a signal that steps at the given (time, level) changes with 200 ps edges."""
    points = [(0.0, start_level)]
    level = start_level
    for time, target in changes:
        points.append((time, level))
        points.append((time + EDGE, target))
        level = target
    return points


def write(path, until, delays, codes, x_means=None, extra_out=None, drop_out=None, names=None, vref_step=None,
          logic=(1e-9, 3e-9, 1.4e-9)):
    """Write a wrdata-style record.

    delays(period_index, code) gives the out delay of the period whose edge has that index;
    codes[index] is the code on the pins at edge index (it sets period index + 1).
    extra_out adds a runt and a second rise to each period it names, 3 ns wide or as wide as its
    value where it is a dict; vref_step (time, before, after[, rise]) adds a vref_src column that steps
    or ramps once. logic gives the falls of busy and run after out and register B's change after busy:
    both rise 3 ns after each edge, and the sel pins take the code sampled at that edge.
    """
    edges = [PERIOD / 2 + index * PERIOD for index in range(int(until / PERIOD) + 1)]
    edges = [edge for edge in edges if edge < until]
    clk_changes = []
    for edge in edges:
        clk_changes += [(edge - EDGE / 2, VDD), (edge + PERIOD / 2 - EDGE / 2, 0.0)]
    out_changes = []
    for index, edge in enumerate(edges[1:], start=1):
        code = min(codes[index - 1], 111)
        if drop_out and index in drop_out:
            continue
        delay = delays(index, code)
        out_changes.append((edge + delay - EDGE / 2, VDD))
        if extra_out and index in extra_out:
            width = extra_out[index] if isinstance(extra_out, dict) else 3e-9
            out_changes.append((edge + delay + width, 0.0))
            out_changes.append((edge + delay + width + 3e-9, VDD))
        following = edge + PERIOD
        out_changes.append((following + 0.5e-9, 0.0))
    bit_changes = [[] for _ in range(7)]
    previous = 0
    for index, edge in enumerate(edges):
        code = codes[index]
        for bit in range(7):
            if (code >> bit & 1) != (previous >> bit & 1):
                bit_changes[bit].append((edge - 25e-9, VDD * (code >> bit & 1)))
        previous = code
    signals = {"clk": ramp_points(clk_changes), "out": ramp_points(out_changes)}
    for bit in range(7):
        signals[f"code{bit}"] = ramp_points(bit_changes[bit])

    # run, busy and register B
    busy_after, run_after, load_after = logic
    run_changes, busy_changes, sel_changes = [], [], [[] for _ in range(7)]
    loaded = 0
    for index, edge in enumerate(edges[1:], start=1):
        fire = edge + delays(index, min(codes[index - 1], 111))
        busy_fall = max(fire + busy_after, edge + 3.5e-9)
        run_changes += [(edge + 3e-9 - EDGE / 2, VDD), (max(fire + run_after, busy_fall) - EDGE / 2, 0.0)]
        busy_changes += [(edge + 3e-9 - EDGE / 2, VDD), (busy_fall - EDGE / 2, 0.0)]
        code = min(codes[index], 111)
        for bit in range(7):
            if (code >> bit & 1) != (loaded >> bit & 1):
                sel_changes[bit].append((busy_fall + load_after - EDGE / 2, VDD * (code >> bit & 1)))
        loaded = code
    signals["xchan.run"] = ramp_points(run_changes)
    signals["xchan.busy"] = ramp_points(busy_changes)
    for bit in range(7):
        signals[f"xchan.sel{bit}"] = ramp_points(sel_changes[bit])
    if vref_step:
        time, before, after, rise = (*vref_step, EDGE)[:4]
        signals["vref_src"] = [(0.0, before), (time, before), (time + rise, after)]
    grid = sorted({time for points in signals.values() for time, _ in points if time <= until} | {until})
    grid = np.array(grid)
    grid = grid[np.concatenate(([True], np.diff(grid) > 1e-15))]
    columns = {name: np.interp(grid, [p[0] for p in points], [p[1] for p in points])
               for name, points in signals.items()}
    if x_means is None:
        x_means = lambda index: 0.6

    # add a sawtooth x around each period's mean value
    fine = np.union1d(grid, np.arange(0, until, PERIOD / 8))
    columns = {name: np.interp(fine, grid, values) for name, values in columns.items()}
    grid = fine
    period_index = np.floor((grid - PERIOD / 2) / PERIOD).astype(int)
    mean = np.array([x_means(max(index, 0)) for index in period_index])
    columns["xchan.x"] = mean + 0.01 * np.sin(2 * np.pi * grid / (PERIOD / 2))
    order = names or (["clk", "out", "xchan.x"] + [f"code{bit}" for bit in range(7)] + ["vref_src"]
                      + ["xchan.run", "xchan.busy"] + [f"xchan.sel{bit}" for bit in range(7)])
    order = [name for name in order if name in columns]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in order]) + "\n")
        for row in range(len(grid)):
            handle.write(" ".join(f"{value:.12e}" for value in [grid[row]] + [columns[name][row] for name in order]) + "\n")
    return edges


def write_timed(path, until, clk_to_rstg, slope, start, vth, comp, fire_to_out, code=64):
    """Write a record whose delay is made of known parts: clk to the fall of rst_g, a straight ramp from
    start at that slope up to vth, the comparator's delay to fire, and fire to out."""
    edges = [PERIOD / 2 + index * PERIOD for index in range(int(until / PERIOD) + 1)]
    edges = [edge for edge in edges if edge < until]
    clk, rst_g, fire, out, ramp = [], [(0.0, VDD)], [], [], [(0.0, 0.0)]
    for edge in edges:
        clk += [(edge - EDGE / 2, VDD), (edge + PERIOD / 2 - EDGE / 2, 0.0)]
        rst = edge + clk_to_rstg
        meet = rst + (vth - start) / slope
        fired = meet + comp
        empty = fired + 1e-9
        rst_g += [(rst - EDGE / 2, VDD), (rst + EDGE / 2, 0.0), (empty, 0.0), (empty + EDGE, VDD)]
        ramp += [(rst - 1e-12, 0.0), (rst, start), (empty, start + slope * (empty - rst)), (empty + EDGE, 0.0)]
        fire += [(fired - EDGE / 2, VDD), (empty + 2e-9, 0.0)]
        out += [(fired + fire_to_out - EDGE / 2, VDD), (edge + PERIOD + 0.5e-9, 0.0)]
    signals = {"clk": ramp_points(clk), "out": ramp_points(out), "xchan.fire": ramp_points(fire)}
    signals["xchan.rst_g"] = rst_g
    signals["xchan.ramp"] = ramp
    grid = np.array(sorted({time for points in signals.values() for time, _ in points if time <= until} | {until}))
    grid = grid[np.concatenate(([True], np.diff(grid) > 1e-15))]
    columns = {name: np.interp(grid, [p[0] for p in points], [p[1] for p in points])
               for name, points in signals.items()}
    columns["xchan.vth"] = np.full(len(grid), vth)
    columns["xchan.x"] = np.full(len(grid), 0.6)
    for bit in range(7):
        columns[f"code{bit}"] = np.full(len(grid), VDD * (code >> bit & 1))
    order = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in order]) + "\n")
        for row in range(len(grid)):
            handle.write(" ".join(f"{value:.12e}" for value in [grid[row]] + [columns[name][row] for name in order]) + "\n")
    return clk_to_rstg + (vth - start) / slope + comp + fire_to_out
