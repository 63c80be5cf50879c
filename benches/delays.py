"""Channel delays from a transient record"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

PERIOD = 100e-9
LSB = PERIOD / 128
START = 0.2e-6
CODE_BITS = 7


class RecordError(Exception):
    pass


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"record {path} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"record {path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"record {path} has {data.shape} values for {len(names)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"record {path} has time that runs backwards")
    columns = {}
    for index, name in enumerate(names):
        key = re.sub(r"^v\((.*)\)$", r"\1", name)
        columns[key] = data[:, index]
    columns["time"] = data[:, 0]
    for needed in ["clk", "out"] + [f"code{bit}" for bit in range(CODE_BITS)]:
        if needed not in columns:
            raise RecordError(f"record {path} lacks {needed}")
    return columns


def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(columns, start=START):
    """One row per clock period after start: edge time, code in force, out rising edges, x average."""
    time = columns["time"]
    half = 0.5 * np.max(columns["clk"])
    edges = crossings(time, columns["clk"], half)
    outs = crossings(time, columns["out"], half)
    if len(edges) < 3:
        raise RecordError("fewer than three clock edges in the record")
    sampled = []
    for edge in edges:
        code = 0
        for bit in range(CODE_BITS):
            if np.interp(edge, time, columns[f"code{bit}"]) > half:
                code |= 1 << bit
        sampled.append(code)
    rows = []
    for index in range(1, len(edges) - 1):
        edge, following = edges[index], edges[index + 1]
        if edge < start:
            continue
        inside = outs[(outs >= edge) & (outs < following)]
        row = {"edge": edge, "following": following, "code": min(sampled[index - 1], 111),
               "out_edges": len(inside), "delay": inside[0] - edge if len(inside) else None}
        if "xchan.x" in columns:
            window = (time > edge) & (time < following)
            if np.count_nonzero(window) > 2:
                span = np.concatenate(([edge], time[window], [following]))
                level = np.interp(span, time, columns["xchan.x"])
                row["x_mean"] = np.trapezoid(level, span) / (following - edge)
        rows.append(row)
    if not rows:
        raise RecordError(f"no whole clock period after {start * 1e6:.2f} us")
    return rows


def delays_by_code(rows):
    """Every measured delay of each code."""
    found = {}
    for row in rows:
        if row["delay"] is not None:
            found.setdefault(row["code"], []).append(row["delay"])
    return found


def code_delays(rows):
    return {code: float(np.mean(values)) for code, values in delays_by_code(rows).items()}


def require(delays, codes):
    missing = [code for code in codes if code not in delays]
    if missing:
        raise RecordError(f"no measured delay at codes {missing}")


def settle_error_pct(rows):
    means = [row["x_mean"] for row in rows if "x_mean" in row]
    if len(means) < 2:
        raise RecordError("no x record for the settling error")
    return abs(means[0] - means[-1]) / abs(means[-1]) * 100


def bad_periods(rows):
    return sum(1 for row in rows if row["out_edges"] != 1)


def reset_memory_lsb(rows):
    """How far code 0 and code 111 move when the period before ran code 111, in LSB."""
    after = {0: [], 111: []}
    before = {0: [], 111: []}
    for previous, row in zip(rows, rows[1:]):
        if row["delay"] is None or previous["delay"] is None or row["code"] not in after:
            continue
        (after if previous["code"] == 111 else before)[row["code"]].append(row["delay"])
    first_zero = rows[0]["delay"] if rows[0]["code"] == 0 else None
    if first_zero is not None:
        before[0].append(first_zero)
    if not all(after[code] and before[code] for code in (0, 111)):
        raise RecordError("the sequence lacks code 0 or code 111 both after code 111 and after another code")
    return max(abs(np.mean(after[code]) - np.mean(before[code])) / LSB for code in (0, 111))


def repeat_spread_lsb(rows):
    """Widest spread of the delays measured at one code, in LSB."""
    repeated = [values for values in delays_by_code(rows).values() if len(values) > 1]
    if not repeated:
        raise RecordError("no code was measured in more than one period")
    return max(max(values) - min(values) for values in repeated) / LSB


def late_change(rows, count=2):
    """Delay of the first and the last periods of a long run at one code, and how far it moved."""
    found = [row["delay"] for row in rows if row["delay"] is not None]
    if len(found) < 2 * count:
        raise RecordError(f"a long run needs at least {2 * count} periods with an out edge")
    first, last = np.mean(found[:count]), np.mean(found[-count:])
    return {"first_ns": first * 1e9, "last_ns": last * 1e9, "change_ns": (last - first) * 1e9,
            "bad_periods": bad_periods(rows)}


def worst_error_lsb(delays):
    require(delays, [0])
    return max(abs(delay - delays[0] - code * LSB) / LSB for code, delay in delays.items())


def logic_timing(columns, rows):
    """Latest falls of run and busy after their clock edge, and the least time between register B's
    last change in a period (the sel pins) and the next edge."""
    names = ["xchan.run", "xchan.busy"] + [f"xchan.sel{bit}" for bit in range(CODE_BITS)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise RecordError(f"record lacks {', '.join(missing)}")
    time = columns["time"]
    half = 0.5 * np.max(columns["clk"])
    falls = {name: crossings(time, columns[f"xchan.{name}"], half, rising=False) for name in ("run", "busy")}
    changes = np.sort(np.concatenate([crossings(time, columns[f"xchan.sel{bit}"], half, rising)
                                      for bit in range(CODE_BITS) for rising in (True, False)]))
    latest = {"run": [], "busy": []}
    margins = []
    for row in rows:
        edge, following = row["edge"], row["following"]
        for name, found in falls.items():
            inside = found[(found >= edge) & (found < following)]
            if len(inside):
                latest[name].append(inside[-1] - edge)
        inside = changes[(changes >= edge) & (changes < following)]
        if len(inside):
            margins.append(following - inside[-1])
    if not latest["run"] or not latest["busy"] or not margins:
        raise RecordError("no period in which run and busy fall and register B changes")
    return {"run_fall_ns": max(latest["run"]) * 1e9, "busy_fall_ns": max(latest["busy"]) * 1e9,
            "b_margin_ns": min(margins) * 1e9}


def function_figures(rows):
    """The function figures. Where a period without an out edge leaves a figure without the
    periods that it needs, that figure is left out, so that its row reads unmeasured, and the
    edge count is still given."""
    bad = bad_periods(rows)
    delays = code_delays(rows)
    figures = {"bad_periods": bad}
    for name, measure in (("worst_error_lsb", lambda: worst_error_lsb(delays)), ("inl_lsb", lambda: inl_lsb(delays)),
                          ("reset_memory_lsb", lambda: reset_memory_lsb(rows)),
                          ("repeat_spread_lsb", lambda: repeat_spread_lsb(rows))):
        try:
            figures[name] = measure()
        except RecordError as error:
            if not bad:
                raise
            print(f"delays: {name} not measured after {bad} bad periods: {error}", file=sys.stderr)
    figures.update({f"delay_code{code}_ns": delays[code] * 1e9 for code in sorted(delays)})
    return figures


def inl_lsb(delays):
    """Greatest distance from the straight line through the first and last code, in that line's LSB."""
    codes = sorted(delays)
    if len(codes) < 3:
        raise RecordError("INL needs at least three codes")
    first, last = codes[0], codes[-1]
    step = (delays[last] - delays[first]) / (last - first)
    return max(abs(delays[code] - delays[first] - (code - first) * step) / step for code in codes)


def gain_error_pct(delays):
    require(delays, [16, 96])
    slope = (delays[96] - delays[16]) / 80
    return (slope / LSB - 1) * 100


def dnl_figures(rows):
    delays = code_delays(rows)
    require(delays, list(range(0, 112)))
    step = (delays[111] - delays[0]) / 111
    dnl = [abs((delays[code] - delays[code - 1]) / step - 1) for code in range(1, 112)]
    return {"max_dnl_lsb": max(dnl), "inl_lsb": inl_lsb(delays), "bad_periods": bad_periods(rows)}


def code_delay(rows, code):
    delays = code_delays(rows)
    require(delays, [code])
    return delays[code]


RAMP_LOW = 0.05
RAMP_HIGH = 0.25
PART_NODES = ("xchan.rst_g", "xchan.ramp", "xchan.vth", "xchan.fire")


def first_after(times, start, end):
    inside = times[(times > start) & (times <= end)]
    if not len(inside):
        raise RecordError(f"no crossing between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return inside[0]


def edge_parts(columns, rows):
    """Mean parts of the delay over the measured periods: clk to rst_g, the ramp's slope and its start
    extrapolated to the fall of rst_g, vth at the crossing, the ramp's time to the crossing, crossing to
    fire, and fire to out."""
    missing = [node for node in PART_NODES if node not in columns]
    if missing:
        raise RecordError(f"the record lacks {', '.join(missing)}")
    time = columns["time"]
    half = 0.5 * np.max(columns["clk"])
    ramp, vth = columns["xchan.ramp"], columns["xchan.vth"]
    rst_falls = crossings(time, columns["xchan.rst_g"], half, rising=False)
    fires = crossings(time, columns["xchan.fire"], half)
    lows = crossings(time, ramp, RAMP_LOW)
    highs = crossings(time, ramp, RAMP_HIGH)
    meets = crossings(time, ramp - vth, 0.0)
    parts = []
    for row in rows:
        if row["delay"] is None:
            continue
        edge = row["edge"]
        out = edge + row["delay"]
        rst = first_after(rst_falls, edge, out)
        low, high = first_after(lows, rst, out), first_after(highs, rst, out)
        meet = first_after(meets, rst, out)
        level = float(np.interp(meet, time, vth))
        if level < RAMP_HIGH + 0.01:
            raise RecordError(f"vth {level:.3f} V lies inside the slope window")
        fire = first_after(fires, meet - 1e-9, out)
        slope = (RAMP_HIGH - RAMP_LOW) / (high - low)
        parts.append({"clk_to_rstg": rst - edge, "slope": slope, "start": RAMP_LOW - slope * (low - rst),
                      "vth": level, "ramp_time": meet - rst, "comp": fire - meet, "fire_to_out": out - fire,
                      "delay": row["delay"]})
    if not parts:
        raise RecordError("no period with an out edge to take apart")
    return {name: float(np.mean([part[name] for part in parts])) for name in parts[0]}


def shift_parts(low, high):
    """How each part moves the delay from the low run to the high run, in ns; the residual is the
    ramp's curvature and whatever else the named parts miss."""
    parts = {
        "part_clk_to_rstg_ns": high["clk_to_rstg"] - low["clk_to_rstg"],
        "part_slope_ns": (low["vth"] - low["start"]) * (1 / high["slope"] - 1 / low["slope"]),
        "part_start_ns": -(high["start"] - low["start"]) / high["slope"],
        "part_vth_ns": (high["vth"] - low["vth"]) / high["slope"],
        "part_comp_ns": high["comp"] - low["comp"],
        "part_fire_to_out_ns": high["fire_to_out"] - low["fire_to_out"],
    }
    parts = {name: value * 1e9 for name, value in parts.items()}
    shift = (high["delay"] - low["delay"]) * 1e9
    parts["parts_residual_ns"] = abs(shift - sum(parts.values()))
    parts["slope_change_pct"] = (high["slope"] / low["slope"] - 1) * 100
    parts["start_low_mv"] = low["start"] * 1e3
    parts["start_high_mv"] = high["start"] * 1e3
    return parts


def cpu_per_us(log_text, simulated_us):
    match = re.findall(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log_text)
    if not match:
        return None
    return sum(float(value) for value in match) / simulated_us


def emit(figures, out=sys.stdout):
    for name, value in figures.items():
        out.write(f"{name} = {value:.6g}\n")


def restart_figures(columns, stop, restart, tolerance=2e-9, runt=5e-9):
    """Out edges from zero bias and across a clock stop, judged against the settled delay."""
    time = columns["time"]
    half = 0.5 * np.max(columns["clk"])
    edges = crossings(time, columns["clk"], half)
    rises = crossings(time, columns["out"], half)
    falls = crossings(time, columns["out"], half, rising=False)
    if len(edges) < 20 or len(rises) < 10:
        raise RecordError("too few clock or out edges for a restart record")
    delays_ = []
    for rise in rises:
        before = edges[edges <= rise]
        delays_.append(rise - before[-1] if len(before) and rise - before[-1] < PERIOD else None)
    settled = [delay for delay in delays_[-10:] if delay is not None]
    if len(settled) < 10:
        raise RecordError("the last ten out edges do not follow clock edges")
    reference = float(np.median(settled))
    good = [delay is not None and abs(delay - reference) <= tolerance for delay in delays_]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            widths.append(after[0] - rise)
    good_times = rises[np.array(good)]
    after_restart = good_times[good_times > restart]
    if not len(after_restart):
        raise RecordError("no good out edge after the clock restarts")
    return {
        "false_edges": sum(1 for flag in good if not flag),
        "runt_pulses": sum(1 for width in widths if width < runt),
        "edges_in_stop": int(np.count_nonzero((rises > stop) & (rises < restart))),
        "first_good_us": good_times[0] * 1e6,
        "recover_us": (after_restart[0] - restart) * 1e6,
        "settled_delay_ns": reference * 1e9,
    }


def find_step(columns):
    """Start of a step or ramp on the reference source, with its levels before and after."""
    if "vref_src" not in columns:
        raise RecordError("the record lacks vref_src")
    level = columns["vref_src"]
    before, after = float(level[0]), float(level[-1])
    if abs(after - before) < 1e-4:
        raise RecordError(f"vref_src does not step ({before:.4f} V to {after:.4f} V)")

    # start where the source has moved 0.1% of the way, so that a slow ramp counts from its beginning
    found = crossings(columns["time"], level, before + 0.001 * (after - before), rising=after > before)
    if len(found) != 1:
        raise RecordError(f"vref_src leaves its first level {len(found)} times, not once")
    return float(found[0]), before, after


def edge_figures(rows, rises, falls, reference, tolerance, runt):
    """Edge counts over some periods, with every out edge judged against one reference delay."""
    widths, shifts = [], []
    for row in rows:
        inside = rises[(rises >= row["edge"]) & (rises < row["following"])]
        for rise in inside:
            shifts.append(rise - row["edge"] - reference)
            after = falls[falls > rise]
            if len(after):
                widths.append(after[0] - rise)
    if not widths:
        raise RecordError("no whole out pulse in the periods")
    return {
        "lost_periods": sum(1 for row in rows if row["out_edges"] == 0),
        "double_periods": sum(1 for row in rows if row["out_edges"] > 1),
        "runt_pulses": sum(1 for width in widths if width < runt),
        "off_edges": sum(1 for shift in shifts if abs(shift) > tolerance),
        "least_width_ns": min(widths) * 1e9,
        "worst_shift_lsb": max(shifts, key=abs) / LSB,
    }


def vref_step_figures(columns, tolerance=0.5 * LSB, runt=5e-9, tail=5):
    """Out edges at one code across a step on the reference, judged against the settled delay before it."""
    step, level_before, level_after = find_step(columns)
    rows = periods(columns)
    time = columns["time"]
    half = 0.5 * np.max(columns["clk"])
    rises = crossings(time, columns["out"], half)
    falls = crossings(time, columns["out"], half, rising=False)
    if len({row["code"] for row in rows}) != 1:
        raise RecordError("the code changes during the run")

    # take the settled delays from the last two periods before the step and the last two of the run
    before = [row for row in rows if row["following"] <= step]
    after = [row for row in rows if row["following"] > step]
    if len(before) < 2 or len(after) < tail + 2:
        raise RecordError(f"{len(before)} periods before the step and {len(after)} after it are too few")
    ends = before[-2:] + after[-2:]
    if any(row["out_edges"] != 1 for row in ends):
        raise RecordError("a period that sets a settled delay does not have exactly one out edge")
    delay_before = float(np.mean([row["delay"] for row in before[-2:]]))
    delay_after = float(np.mean([row["delay"] for row in after[-2:]]))

    # find the last period off the new settled delay, whose next edge ends the recovery
    last_bad = None
    for index, row in enumerate(after):
        inside = rises[(rises >= row["edge"]) & (rises < row["following"])]
        if row["out_edges"] != 1 or np.any(np.abs(inside - row["edge"] - delay_after) > tolerance):
            last_bad = index
    if last_bad is not None and last_bad >= len(after) - 2:
        raise RecordError("the periods that set the new settled delay are still off it")
    recover = 0.0 if last_bad is None else after[last_bad + 1]["edge"] + after[last_bad + 1]["delay"] - step

    figures = {"step_mv": (level_after - level_before) * 1e3, "step_pct": (level_after / level_before - 1) * 100,
               "step_us": step * 1e6, "code": rows[0]["code"], "delay_before_ns": delay_before * 1e9,
               "delay_after_ns": delay_after * 1e9, "settled_shift_lsb": (delay_after - delay_before) / LSB}
    for prefix, chosen in (("run", rows), ("step", after)):
        found = edge_figures(chosen, rises, falls, delay_before, tolerance, runt)
        figures.update({f"{prefix}_{name}": value for name, value in found.items()})
    figures["recover_us"] = recover * 1e6

    # check how far the loop and the delay still move over the last periods
    means = [row.get("x_mean") for row in (before[0], before[-1], after[-1 - tail], after[-1])]
    if any(mean is None for mean in means):
        raise RecordError("no x record for the loop's settling")
    if after[-1 - tail]["out_edges"] != 1:
        raise RecordError(f"the period {tail} before the last does not have exactly one out edge")
    figures["x_change_pct"] = (means[3] / means[1] - 1) * 100
    figures["x_end_drift_pct"] = abs(means[3] - means[2]) / abs(means[3]) * 100
    figures["delay_end_drift_lsb"] = (after[-1]["delay"] - after[-1 - tail]["delay"]) / LSB
    figures["settle_error_pct"] = abs(means[0] - means[1]) / abs(means[1]) * 100
    return figures


SINGLE_RECORD = {
    "func": function_figures,
    "gain": lambda rows: {"error_pct": gain_error_pct(code_delays(rows)), "bad_periods": bad_periods(rows)},
    "dnl": dnl_figures,
    "mismatch": lambda rows: {"delay_96_ns": code_delay(rows, 96) * 1e9, "bad_periods": bad_periods(rows)},
    "power": lambda rows: {"bad_periods": bad_periods(rows)},
    "long": lambda rows: late_change(rows),
}


def figures_for(mode, folder, stop=None, restart=None):
    folder = Path(folder)
    if mode in SINGLE_RECORD:
        columns = load(folder / "edges.txt")
        rows = periods(columns)
        figures = SINGLE_RECORD[mode](rows)
        figures["settle_error_pct"] = settle_error_pct(rows)
        if mode == "func":
            figures.update(logic_timing(columns, rows))
    elif mode in ("drift", "supply"):
        low_columns, high_columns = load(folder / "edges_low.txt"), load(folder / "edges_high.txt")
        low_rows, high_rows = periods(low_columns), periods(high_columns)
        low, high = code_delay(low_rows, 64), code_delay(high_rows, 64)
        settle = max(settle_error_pct(low_rows), settle_error_pct(high_rows))
        if mode == "drift":
            figures = {"code64_ps_per_c": abs(high - low) / 165 * 1e12, "delay_cold_ns": low * 1e9,
                       "delay_hot_ns": high * 1e9}
        else:
            figures = {"code64_shift_ns": abs(high - low) * 1e9, "delay_low_ns": low * 1e9,
                       "delay_high_ns": high * 1e9}
            figures.update(shift_parts(edge_parts(low_columns, low_rows), edge_parts(high_columns, high_rows)))
        figures["bad_periods"] = bad_periods(low_rows) + bad_periods(high_rows)
        figures["settle_error_pct"] = settle
    elif mode == "restart":
        if stop is None or restart is None:
            raise RecordError("restart needs the clock stop and restart times")
        figures = restart_figures(load(folder / "edges.txt"), stop, restart)
    elif mode == "vref_step":
        figures = vref_step_figures(load(folder / "edges.txt"))
    else:
        raise RecordError(f"unknown mode {mode}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=[*SINGLE_RECORD, "drift", "supply", "restart", "vref_step"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stop", type=float, help="clock stop time in seconds (restart)")
    parser.add_argument("--restart", type=float, help="clock restart time in seconds (restart)")
    args = parser.parse_intermixed_args(argv)
    print(f"delays: {args.mode} from {args.folder}", file=sys.stderr)
    try:
        figures = figures_for(args.mode, args.folder, args.stop, args.restart)
    except RecordError as error:
        print(f"delays: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
