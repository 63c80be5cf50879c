"""Known-answer tests of the delay model and its fits"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import delay, fit  # noqa: E402

LSB = delay.LSB_NS
VDD = 1.8


def ideal_taps(vref=0.5):
    return vref * (np.arange(112) + 2) / 128


def plain(**changes):
    """A channel whose ramp reaches vref in exactly one period and whose other terms are round numbers."""
    vref = 0.5
    fields = dict(clk_to_rstg_ns=0.2, fire_to_out_ns=0.3, csc_pf=1.0, cf_pf=9.0, vref_pin_v=vref, ota_offset_mv=0.0,
                  loop_residual_pct=0.0, mirror_ratio=1.0, mirror_ratio_per_v=0.0, ramp_cap_pf=2.0, ramp_start_mv=0.0,
                  ramp_current_step_pct=0.0, comp_input_charge_fc=0.0, comp_input_scale_mv=50.0,
                  vth_code_v=ideal_taps(vref), string_kohm=8.0, switch_kohm=0.5, comp_delay_ns=3.0)
    p = model.Parameters(**fields)
    # Cr at 2 Csc/(1 - a/2) makes the slope f*vref
    p = p.replace(ramp_cap_pf=2 * p.csc_pf / (1 - delay.share_a(p) / 2))
    return p.replace(**changes)


# equations

def test_loop_current_is_two_csc_f_v_over_one_less_half_a():
    print("model: 1 pF, a = 0.1, 0.5 V at 10 MHz gives 10.526 uA")
    assert model.loop_current_ua(plain()) == pytest.approx(2 * 1.0 * 10 * 0.5 / 0.95, rel=1e-9)


def test_ideal_channel_delays_each_code_by_its_tap():
    print("model: the ideal ramp reaches tap n + 2 at (n + 2) T/128")
    p = plain()
    delays = model.delays_ns(p)
    expected = 0.2 + (np.arange(112) + 2) * LSB + 3.0 + 0.3 + np.array([delay.bow_ns(p, n) for n in range(112)])
    assert np.allclose(delays, expected, atol=1e-9)
    assert model.gain_error_pct(delays) == pytest.approx(0.0, abs=1e-9)


def test_a_slow_ramp_is_a_positive_gain_error_of_its_size():
    print("model: 2% less loop current gives +2.04% gain error, not its double or its negative")
    p = plain(loop_residual_pct=-2.0)
    assert model.gain_error_pct(model.delays_ns(p)) == pytest.approx(100 / 98 * 100 - 100, abs=1e-6)


def test_ota_offset_raises_the_current_and_shortens_the_delay():
    print("model: +5 mV of OTA offset on 0.5 V shortens the ramp by 1%")
    base, moved = plain(), plain(ota_offset_mv=5.0)
    ramp = model.ramp_time_ns(base, 0.4)
    assert model.ramp_time_ns(moved, 0.4) == pytest.approx(ramp / 1.01, rel=1e-9)


def test_comparator_pull_on_vth_delays_by_c_times_r():
    print("model: 100 fF on a 2 kOhm source adds 0.2 ns")
    p = plain(vth_input_ff=100.0, string_kohm=8.0, source_kohm=0.0, switch_kohm=0.0)
    # tap 64 of 8 kOhm: 4 kOhm below and above, 2 kOhm
    assert delay.bow_ns(p, 62) == pytest.approx(0.2, rel=1e-9)
    assert delay.thevenin_kohm(p, 62) == pytest.approx(2.0, rel=1e-9)


def test_current_step_at_the_falling_edge():
    print("model: a current 1% high before the falling edge and 1% low after it")
    p = plain(ramp_current_step_pct=1.0)
    half = 50 - 0.2
    slope = model.loop_current_ua(p) / p.ramp_cap_pf
    assert model.ramp_time_ns(p, 0.1) == pytest.approx(100 / (slope * 1.01), rel=1e-9)
    level = slope * 1.01 * half + slope * 0.99 * 20
    assert model.ramp_time_ns(p, level / 1e3) == pytest.approx(half + 20, rel=1e-9)


# linearity

def test_inl_and_dnl_of_a_known_bow():
    print("model: a half-sine bow of 0.4 LSB reads 0.4 LSB INL, with its sign")
    codes = np.arange(112)
    for sign in (1, -1):
        delays = 3.0 + codes * LSB * 1.01 + sign * 0.4 * LSB * np.sin(np.pi * codes / 111)
        assert model.worst_inl_lsb(delays) == pytest.approx(0.4, abs=1e-3)
        assert np.sign(model.inl_lsb(delays)[55]) == sign


def test_dnl_of_one_wide_step_in_both_orders():
    print("model: one step 0.6 LSB wide reads about 0.6 LSB DNL at either end of the codes")
    for code in (5, 100):
        delays = np.arange(112) * LSB
        delays[code:] += 0.6 * LSB
        dnl = model.dnl_lsb(delays)
        assert model.max_dnl_lsb(delays) == pytest.approx(0.6 - 0.6 / 111, abs=1e-9)
        assert np.argmax(np.abs(dnl)) == code - 1


def test_linearity_needs_every_code():
    print("model: INL of 111 codes, or with a nan, fails")
    with pytest.raises(ValueError):
        model.worst_inl_lsb(np.arange(111) * LSB)
    delays = np.arange(112) * LSB
    delays[40] = np.nan
    with pytest.raises(ValueError):
        model.worst_inl_lsb(delays)


# spread

def test_delay_sigma_from_block_sigmas():
    print("model: 0.3% mirror sigma and 1.5 mV comparator sigma at code 96")
    p = plain()
    ramp = model.ramp_time_ns(p, p.vth_code_v[96])
    slope = p.vref_pin_v * 1e3 / 100
    terms = model.spread_terms_ns(p, {"mirror_ratio": 0.003, "comp_offset_mv": 1.5})
    assert abs(terms["mirror_ratio"]) == pytest.approx(ramp * 0.003, rel=1e-3)
    assert terms["mirror_ratio"] < 0
    assert terms["comp_offset_mv"] == pytest.approx(1.5 / slope, rel=1e-3)
    assert model.delay_sigma_ns(p, {"mirror_ratio": 0.003, "comp_offset_mv": 1.5}) == pytest.approx(
        np.hypot(ramp * 0.003, 1.5 / slope), rel=1e-3)
    with pytest.raises(KeyError):
        model.delay_sigma_ns(p, {"mirror": 0.003})



BLOCKS = {"mirror_pct": 0.0, "ota_mv": 0.0, "comp_mv": 0.0, "string_mv": 0.0, "string_tap": 98, "caps_pct": 0.0}


def test_string_sigma_grows_as_root_k_times_n_less_k():
    print("model: a string sigma of 0.2 mV at tap 98 scales to taps 2, 64 and 113")
    assert delay.string_sigma_mv(0.2, 98, 96) == pytest.approx(0.2, rel=1e-12)
    assert delay.string_sigma_mv(0.2, 98, 62) == pytest.approx(0.2 * np.sqrt(64 * 64 / (98 * 30)), rel=1e-12)
    assert delay.string_sigma_mv(0.2, 98, 0) == pytest.approx(0.2 * np.sqrt(2 * 126 / (98 * 30)), rel=1e-12)
    assert delay.string_sigma_mv(0.2, 98, 111) == pytest.approx(0.2 * np.sqrt(113 * 15 / (98 * 30)), rel=1e-12)


def test_channel_spread_from_block_runs():
    print("model: 1 mV of comparator offset is 0.2 ns at every code, 1% of mirror ratio 1% of the ramp")
    p = plain()
    comparator = model.channel_spread_ns(p, BLOCKS | {"comp_mv": 1.0})
    assert np.allclose(comparator, 1.0 / 5.0, rtol=1e-3)
    mirror = model.channel_spread_ns(p, BLOCKS | {"mirror_pct": 1.0}, codes=[16, 96])
    ramps = [model.ramp_time_ns(p, p.vth_code_v[code]) for code in (16, 96)]
    assert mirror == pytest.approx([0.01 * ramp for ramp in ramps], rel=2e-3)
    both = model.channel_spread_ns(p, BLOCKS | {"comp_mv": 1.0, "mirror_pct": 1.0}, codes=[96])[0]
    assert both == pytest.approx(np.hypot(0.2, 0.01 * ramps[1]), rel=2e-3)

    # 2 Csc against Cr also moves the share a, so 1% moves the current by a little more than 1%
    caps = model.channel_spread_ns(p, BLOCKS | {"caps_pct": 1.0}, codes=[96])[0]
    assert 0.01 * ramps[1] < caps < 0.011 * ramps[1]
    with pytest.raises(KeyError):
        model.channel_spread_ns(p, {"comp_mv": 1.0})


def test_parameters_round_trip_and_fail_on_a_missing_field(tmp_path):
    print("model: parameters saved and read back, and a file missing a field or a code fails")
    p = plain(ota_offset_mv=1.25)
    p.save(tmp_path / "p.json")
    again = model.Parameters.load(tmp_path / "p.json")
    assert again.ota_offset_mv == 1.25
    assert np.array_equal(again.vth_code_v, p.vth_code_v)
    text = (tmp_path / "p.json").read_text()
    (tmp_path / "short.json").write_text(text.replace('"csc_pf"', '"csc"'))
    with pytest.raises(ValueError):
        model.Parameters.load(tmp_path / "short.json")
    fields = json.loads(text)
    fields["vth_code_v"] = fields["vth_code_v"][:100]
    (tmp_path / "codes.json").write_text(json.dumps(fields))
    with pytest.raises(ValueError):
        model.Parameters.load(tmp_path / "codes.json")
    (tmp_path / "garbled.json").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        model.Parameters.load(tmp_path / "garbled.json")


# fits from synthetic records

def write_record(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def dac_log(vref=0.537, quiet=0.27, thevenin_kohm=3.0):
    string_ua = (0.6 - vref) * 1e3
    return (f"vth_quiet = {quiet:e}\nvref_pin = {vref:e}\nstring_ua = {string_ua:e}\n"
            f"vth_loaded = {quiet - 2e-6 * thevenin_kohm * 1e3:e}\n")


def test_threshold_fit_recovers_string_and_switch(tmp_path):
    print("fit: 8.52 kOhm string and 0.8 kOhm of switches")
    vref = 0.537
    string = vref / (0.6 - vref)
    below, above = string * 66 / 128, string * 62 / 128 + 1.0
    write_record(tmp_path / "dac.txt", ["v-sweep", "v(vth)", "v(vref)"],
                 [np.arange(112.0), ideal_taps(vref), np.full(112, vref)])
    found = model.fit_threshold(tmp_path / "dac.txt", dac_log(vref, thevenin_kohm=below * above / (below + above) + 0.8))
    assert found["string_kohm"] == pytest.approx(string, rel=1e-6)
    assert found["switch_kohm"] == pytest.approx(0.8, abs=1e-3)
    assert np.allclose(found["vth_code_v"], ideal_taps(vref))


def test_threshold_fit_fails_on_missing_or_garbled_input(tmp_path):
    print("fit: no record, a short sweep, a garbled line and a missing figure all fail")
    with pytest.raises(model.FitError):
        model.fit_threshold(tmp_path / "none.txt", dac_log())
    write_record(tmp_path / "short.txt", ["v-sweep", "v(vth)", "v(vref)"],
                 [np.arange(100.0), ideal_taps()[:100], np.full(100, 0.5)])
    with pytest.raises(model.FitError):
        model.fit_threshold(tmp_path / "short.txt", dac_log())
    write_record(tmp_path / "dac.txt", ["v-sweep", "v(vth)", "v(vref)"],
                 [np.arange(112.0), ideal_taps(), np.full(112, 0.5)])
    garbled = (tmp_path / "dac.txt").read_text().replace("1.000000000e+00", "1.0e+00x", 1)
    (tmp_path / "garbled.txt").write_text(garbled)
    with pytest.raises(model.FitError):
        model.fit_threshold(tmp_path / "garbled.txt", dac_log())
    with pytest.raises(model.FitError):
        model.fit_threshold(tmp_path / "dac.txt", dac_log().replace("vth_loaded", "vth_lost"))


def mirror_log(ratio=1.002, per_v=-0.01, cap_ff=2000.0):
    lines = []
    for index, level in enumerate((0.02, 0.1, 0.2, 0.3, 0.4, 0.46)):
        lines += [f"level_{index} = {level}", f"mirror_ratio_{index} = {ratio * (1 + per_v * (level - 0.3)):.9f}",
                  f"ramp_cap_ff_{index} = {cap_ff + 50 * level:.6f}"]
    return "\n".join(lines) + "\n"


def test_mirror_fit_and_its_failures():
    print("fit: mirror ratio 1.002 falling 1% a volt; a missing point fails")
    found = model.fit_mirror(mirror_log())
    assert found["mirror_ratio"] == pytest.approx(1.002, rel=1e-6)
    assert found["mirror_ratio_per_v"] == pytest.approx(-0.01, rel=1e-4)
    assert found["ramp_cap_ac_pf"] == pytest.approx(2.001, rel=1e-6)
    with pytest.raises(model.FitError):
        model.fit_mirror(mirror_log().replace("mirror_ratio_3", "mirror_ratio_x"))
    with pytest.raises(model.FitError):
        model.fit_mirror(mirror_log(ratio=2.002))


def ramp_record(path, known):
    """Seven periods of the ramp run, piecewise linear, with known edge paths, start, slope and comparator."""
    period, lead, step = 100e-9, 13.7e-9, 0.05e-9
    first = period / 2 - lead
    time = np.arange(0, first + 7 * period - 1e-9, step)
    edges = first + period * np.arange(7)
    levels = [0.41, 0.0084, 0.142, 0.277, 0.277, 0.41, 0.474]
    slope = known["slope"]
    clk = np.zeros_like(time)
    rst_g = np.full_like(time, VDD)
    ramp = np.zeros_like(time)
    vth = np.zeros_like(time)
    fire = np.zeros_like(time)
    out = np.zeros_like(time)
    for index, edge in enumerate(edges):
        inside = (time >= edge) & (time < edge + period)
        clk[inside & (time < edge + period / 2)] = VDD
        vth[(time >= edge - 2e-9) & (time < edge + period - 2e-9)] = levels[index]
        if index == 0:
            vth[time < edge] = levels[0]
        start = edge + known["clk_to_rstg"]
        meet = start + (levels[index] - known["start"]) / slope
        comp = known["comp"](levels[index]) + (known["slow_extra"] if index == 4 else 0.0)
        fired = meet + comp
        running = (time >= start) & (time < fired + 0.3e-9)
        rst_g[running] = 0.0
        ramp[running] = known["start"] + slope * (time[running] - start)
        fire[(time >= fired) & (time < fired + 5e-9)] = VDD
        out[(time >= fired + known["fire_to_out"]) & (time < edge + period)] = VDD
    current = np.full_like(time, -known["current"])
    write_record(path, ["time", "v(clk)", "v(rst_g)", "v(ramp)", "v(vth)", "v(vth_src)", "v(fire)", "v(out)", "v(x)",
                        "v(vgp)", "v(vgc)", "i(vix)"],
                 [time, clk, rst_g, ramp, vth, vth, fire, out, np.full_like(time, 0.538), np.full_like(time, 0.48),
                  np.full_like(time, 0.08), current])


KNOWN = {"clk_to_rstg": 0.2e-9, "fire_to_out": 0.18e-9, "start": 0.5e-3, "slope": 5.4e6, "current": 11e-6,
         "comp": lambda level: 3.0e-9 - 1e-9 * (level - 0.3) + 4e-9 * (level - 0.3) ** 2, "slow_extra": 0.5e-9}
RAMP_LOG = "csc_pf = 0.937\ncf_pf = 4.52\ncr_pf = 2.0\nrtest_kohm = 10\n"


def test_ramp_run_fit_recovers_known_terms(tmp_path):
    print("fit: edge paths 0.2 and 0.18 ns, start 0.5 mV, comparator 3 ns at 0.3 V, 50 fF on vth")
    ramp_record(tmp_path / "ramp.txt", KNOWN)
    found = model.fit_ramp_run(tmp_path / "ramp.txt", RAMP_LOG, 0.537)
    # the record is sampled every 50 ps, and each edge is a single step
    assert found["clk_to_rstg_ns"] == pytest.approx(0.2, abs=0.03)
    assert found["fire_to_out_ns"] == pytest.approx(0.18, abs=0.03)
    assert found["ramp_start_mv"] == pytest.approx(0.5, abs=0.2)
    assert found["loop_current_ua"] == pytest.approx(11.0, rel=1e-6)
    assert found["ota_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert found["comp_delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["comp_delay_ns_per_v"] == pytest.approx(-1.0, abs=0.1)
    assert found["vth_input_ff"] == pytest.approx(50.0, abs=1.0)
    assert np.allclose(found["ramp_times_ns"], (np.array([0.0084, 0.142, 0.277, 0.41, 0.474]) - 0.5e-3) / 5.4e6 * 1e9,
                       atol=0.05)


def test_ramp_run_fit_fails_on_a_lost_fire_or_a_missing_column(tmp_path):
    print("fit: a period without fire, and a record without vth_src, fail")
    lost = dict(KNOWN, comp=lambda level: 200e-9)
    ramp_record(tmp_path / "lost.txt", lost)
    with pytest.raises(model.FitError):
        model.fit_ramp_run(tmp_path / "lost.txt", RAMP_LOG, 0.537)
    ramp_record(tmp_path / "ramp.txt", KNOWN)
    text = (tmp_path / "ramp.txt").read_text().replace("v(vth_src)", "v(vth_elsewhere)", 1)
    (tmp_path / "renamed.txt").write_text(text)
    with pytest.raises(model.FitError):
        model.fit_ramp_run(tmp_path / "renamed.txt", RAMP_LOG, 0.537)


def test_ramp_charge_fit_recovers_a_known_step_and_charge():
    print("fit: 0.4% current step, 16 fC over 130 mV of comparator input")
    truth = plain(ramp_current_step_pct=0.4, comp_input_charge_fc=16.0, comp_input_scale_mv=130.0, ramp_start_mv=0.4)
    levels = np.array([0.0084, 0.142, 0.277, 0.41, 0.474])
    run = {"ramp_start_mv": 0.4, "ramp_levels_v": levels, "loop_current_ua": model.loop_current_ua(truth),
           "ramp_times_ns": np.array([model.ramp_time_ns(truth, level) for level in levels])}
    found = fit.fit_ramp_charge(run, {"mirror_ratio": 1.0, "mirror_ratio_per_v": 0.0, "ramp_cap_ac_pf": truth.ramp_cap_pf},
                                truth.clk_to_rstg_ns)
    assert found["ramp_current_step_pct"] == pytest.approx(0.4, abs=0.01)
    assert found["comp_input_charge_fc"] == pytest.approx(16.0, rel=0.02)
    assert found["comp_input_scale_mv"] == pytest.approx(130.0, rel=0.02)
    assert found["ramp_fit_residual_ns"] < 1e-3


# bench

def test_bench_outside_signoff_fails_loudly(tmp_path):
    print("bench: with no corner from signoff it exits non-zero and prints no figure")
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "model_bench.py"), "--fit-only"], cwd=tmp_path,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "signoff" in done.stderr
