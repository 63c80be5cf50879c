"""Model parameters from block runs"""

import re
from pathlib import Path

import numpy as np
from scipy import optimize

from .delay import CODES, MID_V, UNITS, Parameters, ideal_loop_current_ua, ramp_time_ns


class FitError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log_text):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", log_text):
        found[name.lower()] = float(value)
    return found


def need(found, *names):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise FitError(f"the run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def record(path, columns):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no record {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"record {path} is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"record {path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FitError(f"record {path} has {data.shape} values for {len(names)} names")
    table = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index]
    missing = [name for name in columns if name not in table]
    if missing:
        raise FitError(f"record {path} lacks {', '.join(missing)}")
    return table


def crossings(time, value, level, rising=True):
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, end, what):
    inside = times[(times > start) & (times < end)]
    if not len(inside):
        raise FitError(f"no {what} between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return inside[0]


def period_mean(time, value, start, end):
    window = (time > start) & (time < end)
    span = np.concatenate(([start], time[window], [end]))
    return np.trapezoid(np.interp(span, time, value), span) / (end - start)


# threshold: benches/model_dac.sp

def fit_threshold(dac_record, log_text, source_kohm=1.0):
    table = record(dac_record, ["v-sweep", "vth", "vref"])
    codes = np.rint(table["v-sweep"]).astype(int)
    if not np.array_equal(codes, CODES):
        raise FitError(f"the threshold run swept codes {codes[:3]}... not 0 to {CODES[-1]}")
    found = figures(log_text)
    vref_pin, string_ua, quiet, loaded = need(found, "vref_pin", "string_ua", "vth_quiet", "vth_loaded")
    if not 0.3 < vref_pin < 0.6 or string_ua <= 0:
        raise FitError(f"vref at the pin {vref_pin} V with {string_ua} uA in the string is not a working DAC")
    string_kohm = vref_pin / string_ua * 1e3
    tap = 64 + 2
    below = string_kohm * tap / UNITS
    above = string_kohm * (UNITS - tap) / UNITS + source_kohm
    thevenin = (quiet - loaded) / 2e-6 / 1e3
    return {
        "vth_code_v": table["vth"].copy(),
        "vref_pin_v": vref_pin,
        "string_kohm": string_kohm,
        "switch_kohm": thevenin - below * above / (below + above),
        "source_kohm": source_kohm,
    }


# loop, ramp, comparator and edge paths: benches/model_ramp.sp

RAMP_COLUMNS = ["clk", "rst_g", "ramp", "vth", "vth_src", "fire", "out", "x", "vgp", "vgc"]
STIFF_PERIODS = (1, 2, 3, 5, 6)
SLOW_PERIOD, ITS_TWIN = 4, 3
START_WINDOW_V = (0.02, 0.08)


def probe_current(table):
    for name in ("i(vix)", "vix#branch"):
        if name in table:
            return table[name]
    raise FitError("the ramp record lacks the current of vix")


def ramp_periods(table, periods=7):
    """Edge times, start levels and crossings of each period of the ramp run."""
    time = table["scale"]
    half = 0.5 * np.max(table["clk"])
    edges = crossings(time, table["clk"], half)
    if len(edges) < periods:
        raise FitError(f"the ramp run has {len(edges)} clock edges, not {periods}")
    rst_falls = crossings(time, table["rst_g"], half, rising=False)
    fires = crossings(time, table["fire"], half)
    outs = crossings(time, table["out"], half)
    meets = crossings(time, table["ramp"] - table["vth_src"], 0.0)
    rows = []
    for index in range(1, periods):
        edge = edges[index]
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        rst = first_after(rst_falls, edge, end, f"fall of rst_g in period {index}")
        fire = first_after(fires, rst, end, f"fire edge in period {index}")
        out = first_after(outs, fire, end, f"out edge in period {index}")
        meet = first_after(meets, rst + 0.5e-9, fire + 1e-9, f"ramp crossing vth in period {index}")
        row = {"edge": edge, "end": end, "rst": rst, "fire": fire, "out": out, "meet": meet,
               "level": float(np.interp(meet, time, table["vth_src"]))}
        if row["level"] > START_WINDOW_V[1] + 0.01:
            low, high = (first_after(crossings(time, table["ramp"], level), rst, fire, f"ramp at {level} V")
                         for level in START_WINDOW_V)
            slope = (START_WINDOW_V[1] - START_WINDOW_V[0]) / (high - low)
            row["start"] = START_WINDOW_V[0] - slope * (low - rst)
        rows.append(row)
    return rows


def fit_ramp_run(ramp_record, log_text, vref_pin_v):
    table = record(ramp_record, RAMP_COLUMNS)
    found = figures(log_text)
    csc_pf, cf_pf, cr_pf, rtest_kohm = need(found, "csc_pf", "cf_pf", "cr_pf", "rtest_kohm")
    time = table["scale"]
    rows = ramp_periods(table)
    by_period = {index + 1: row for index, row in enumerate(rows)}

    # edge paths and ramp start
    clk_to_rstg = np.mean([row["rst"] - row["edge"] for row in rows]) * 1e9
    fire_to_out = np.mean([row["out"] - row["fire"] for row in rows]) * 1e9
    starts = [row["start"] for row in rows if "start" in row]
    if len(starts) < 3:
        raise FitError("too few periods reach the ramp's start window")

    # loop current and its mean levels, over whole periods
    begin, end = rows[0]["edge"], rows[-1]["edge"]
    current = -probe_current(table)
    loop_current_ua = period_mean(time, current, begin, end) * 1e6
    if loop_current_ua <= 0:
        raise FitError(f"the loop current reads {loop_current_ua} uA")
    means = {name: period_mean(time, table[name], begin, end) for name in ("x", "vgp", "vgc")}

    # comparator delay against the level, stiff threshold
    levels = np.array([by_period[index]["level"] for index in STIFF_PERIODS])
    comp = np.array([by_period[index]["fire"] - by_period[index]["meet"] for index in STIFF_PERIODS]) * 1e9
    if np.any(comp <= 0):
        raise FitError(f"the comparator fired before its crossing: {comp} ns")
    second, first, zero = np.polyfit(levels - MID_V, comp, 2)

    # vth-side input from the period behind rtest
    slow, twin = by_period[SLOW_PERIOD], by_period[ITS_TWIN]
    vth_input_ff = ((slow["fire"] - slow["rst"]) - (twin["fire"] - twin["rst"])) / (rtest_kohm * 1e3) * 1e15

    return {
        "clk_to_rstg_ns": clk_to_rstg,
        "fire_to_out_ns": fire_to_out,
        "ramp_start_mv": float(np.mean(starts)) * 1e3,
        "csc_pf": csc_pf,
        "cf_pf": cf_pf,
        "cr_pf": cr_pf,
        "loop_current_ua": loop_current_ua,
        "ota_offset_mv": (means["x"] - vref_pin_v) * 1e3,
        "vgp_mean_v": means["vgp"],
        "vgc_mean_v": means["vgc"],
        "x_mean_v": means["x"],
        "comp_delay_ns": zero,
        "comp_delay_ns_per_v": first,
        "comp_delay_ns_per_v2": second,
        "comp_fit_residual_ns": float(np.max(np.abs(np.polyval([second, first, zero], levels - MID_V) - comp))),
        "vth_input_ff": vth_input_ff,
        "ramp_levels_v": levels,
        "ramp_times_ns": np.array([by_period[index]["meet"] - by_period[index]["rst"] for index in STIFF_PERIODS]) * 1e9,
        "first_edge_ns": rows[0]["edge"] * 1e9,
    }


# mirror ratio and ramp node capacitance: benches/model_mirror.sp

def fit_mirror(log_text, points=6):
    found = figures(log_text)
    levels = np.array(need(found, *(f"level_{index}" for index in range(points))))
    ratios = np.array(need(found, *(f"mirror_ratio_{index}" for index in range(points))))
    caps = np.array(need(found, *(f"ramp_cap_ff_{index}" for index in range(points))))
    if np.any(ratios <= 0.5) or np.any(ratios >= 2) or np.any(caps <= 0):
        raise FitError(f"mirror ratios {ratios} and capacitances {caps} fF are not a working ramp")
    slope, centre = np.polyfit(levels - MID_V, ratios, 1)
    return {
        "mirror_ratio": centre,
        "mirror_ratio_per_v": slope / centre,
        "ramp_cap_ac_pf": float(caps[0]) * 1e-3,
    }


# comparator's input charge and the current's step at the falling clock edge, from the ramp run's
# times to each stiff threshold

def fit_ramp_charge(ramp_run, mirror_fit, clk_to_rstg_ns):
    def trial(values):
        step, charge, scale = values
        return Parameters(**base, ramp_current_step_pct=step, comp_input_charge_fc=charge, comp_input_scale_mv=scale)

    base = dict(clk_to_rstg_ns=clk_to_rstg_ns, fire_to_out_ns=0.0, csc_pf=1.0, cf_pf=1.0, vref_pin_v=0.5,
                ota_offset_mv=0.0, loop_residual_pct=0.0, mirror_ratio=mirror_fit["mirror_ratio"],
                mirror_ratio_per_v=mirror_fit["mirror_ratio_per_v"], ramp_cap_pf=mirror_fit["ramp_cap_ac_pf"],
                ramp_start_mv=ramp_run["ramp_start_mv"], vth_code_v=np.zeros(1), string_kohm=1.0, switch_kohm=0.0)
    # the trial's loop current is its ideal one scaled to the measured current
    base["loop_residual_pct"] = (ramp_run["loop_current_ua"] / ideal_loop_current_ua(trial((0, 0, 1))) - 1) * 100
    levels, times = ramp_run["ramp_levels_v"], ramp_run["ramp_times_ns"]

    def misfit(values):
        model_run = trial(values)
        return [ramp_time_ns(model_run, level) - time for level, time in zip(levels, times)]

    found = optimize.least_squares(misfit, [0.0, 10.0, 100.0], bounds=([-10, 0, 5], [10, 200, 1000]))
    if not found.success:
        raise FitError(f"the ramp's charge fit failed: {found.message}")
    step, charge, scale = found.x
    return {"ramp_current_step_pct": step, "comp_input_charge_fc": charge, "comp_input_scale_mv": scale,
            "ramp_cap_pf": mirror_fit["ramp_cap_ac_pf"], "ramp_fit_residual_ns": float(np.max(np.abs(found.fun)))}


# parameters of the model from the three fits

def parameters(threshold, ramp_run, mirror_fit):
    fields = dict(threshold)
    fields.update({name: mirror_fit[name] for name in ("mirror_ratio", "mirror_ratio_per_v")})
    charge_fit = fit_ramp_charge(ramp_run, mirror_fit, ramp_run["clk_to_rstg_ns"])
    ramp_run["ramp_fit_residual_ns"] = charge_fit.pop("ramp_fit_residual_ns")
    fields.update(charge_fit)
    for name in ("clk_to_rstg_ns", "fire_to_out_ns", "ramp_start_mv", "csc_pf", "cf_pf", "ota_offset_mv",
                 "comp_delay_ns", "comp_delay_ns_per_v", "comp_delay_ns_per_v2", "vth_input_ff"):
        fields[name] = ramp_run[name]
    fields["loop_residual_pct"] = 0.0
    ideal = ideal_loop_current_ua(Parameters(**fields))
    fields["loop_residual_pct"] = (ramp_run["loop_current_ua"] / ideal - 1) * 100
    return Parameters(**fields)
