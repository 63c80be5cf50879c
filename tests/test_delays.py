"""Known-answer tests of the channel delay measurement"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import delays  # noqa: E402
import records  # noqa: E402

LSB = records.LSB
# the func bench's codes and the periods that each runs
FUNC_SEQUENCE = [(0, 2), (16, 2), (48, 2), (80, 2), (111, 2), (0, 2), (127, 1), (16, 1)]


def func_codes(count):
    """Pin codes at each edge: the channel's func sequence from edge 2, its last code held."""
    sequence = [code for code, periods in FUNC_SEQUENCE for _ in range(periods)]
    return [0] + [sequence[min(index, len(sequence) - 1)] for index in range(count - 1)]


def linear(offset, gain=1.0, bow=None):
    def delay(index, code):
        value = offset + code * LSB * gain
        if bow:
            value += bow.get(code, 0.0) * LSB
        return value
    return delay


def test_function_error_of_a_gain_slip(tmp_path):
    print("func: 1% slow ramp gives 1.11 LSB at code 111")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9, 1.01), func_codes(16))
    figures = delays.figures_for("func", tmp_path)
    assert figures["worst_error_lsb"] == pytest.approx(1.11, abs=0.01)
    assert figures["bad_periods"] == 0
    assert figures["delay_code0_ns"] == pytest.approx(3.0, abs=0.005)


def test_function_error_sign_and_order(tmp_path):
    print("func: the worst error is picked whatever its sign")
    for gain, expected in ((0.98, 2.22), (1.02, 2.22)):
        records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9, gain), func_codes(16))
        assert delays.figures_for("func", tmp_path)["worst_error_lsb"] == pytest.approx(expected, abs=0.01)


def test_missing_and_double_out_edges_are_bad_periods(tmp_path):
    print("func: a missing edge and a double edge are two bad periods")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), func_codes(16), extra_out={5}, drop_out={8})
    assert delays.figures_for("func", tmp_path)["bad_periods"] == 2


def test_falling_edges_are_not_delays(tmp_path):
    print("func: only rising out edges count")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), func_codes(16))
    rows = delays.periods(delays.load(tmp_path / "edges.txt"))
    # out falls 0.5 ns after each edge; a falling-edge measure would give 0.5 ns
    assert all(row["delay"] > 2.5e-9 for row in rows)


def test_gain_error_both_signs(tmp_path):
    print("gain: +2% and -3% slopes")
    codes = [16] * 4 + [96] * 10
    for gain, expected in ((1.02, 2.0), (0.97, -3.0)):
        records.write(tmp_path / "edges.txt", 0.97e-6, linear(3e-9, gain), codes)
        assert delays.figures_for("gain", tmp_path)["error_pct"] == pytest.approx(expected, abs=0.02)


def dnl_codes(count):
    return [max(0, min(index - 1, 127)) for index in range(count)]


def test_dnl_picks_the_worst_step_in_either_order(tmp_path):
    print("dnl: steps of +0.3 and -0.2 LSB, then swapped")
    for bow, expected in (({10: 0.3, 50: -0.2}, 0.3), ({10: -0.2, 50: 0.3}, 0.3)):
        records.write(tmp_path / "edges.txt", 11.47e-6, linear(3e-9, 1.0, bow), dnl_codes(116))
        figures = delays.figures_for("dnl", tmp_path)
        # a lone code moved by b gives steps of +b and -b around it
        assert figures["max_dnl_lsb"] == pytest.approx(expected, abs=0.01)
        assert figures["inl_lsb"] == pytest.approx(0.3, abs=0.01)


def test_drift_and_supply_in_both_orders(tmp_path):
    print("drift and supply: 165 ps apart, either end slower")
    codes = [64] * 40
    for low, high in ((10e-9, 10.165e-9), (10.165e-9, 10e-9)):
        records.write(tmp_path / "edges_low.txt", 0.47e-6, linear(low - 64 * LSB), codes)
        records.write(tmp_path / "edges_high.txt", 0.47e-6, linear(high - 64 * LSB), codes)
        assert delays.figures_for("drift", tmp_path)["code64_ps_per_c"] == pytest.approx(1.0, abs=0.01)
    for low, high in ((2.5e-9, 2.665e-9), (2.665e-9, 2.5e-9)):
        records.write_timed(tmp_path / "edges_low.txt", 0.47e-6, **dict(LOW, comp=low))
        records.write_timed(tmp_path / "edges_high.txt", 0.47e-6, **dict(LOW, comp=high))
        assert delays.figures_for("supply", tmp_path)["code64_shift_ns"] == pytest.approx(0.165, abs=0.001)


def test_settling_error_from_x(tmp_path):
    print("settle: x mean 0.3% off at the first measured period")
    codes = [96] * 40
    records.write(tmp_path / "edges.txt", 0.47e-6, linear(3e-9), codes,
                  x_means=lambda index: 0.6 * (1.003 if index < 3 else 1.0))
    figures = delays.figures_for("mismatch", tmp_path)
    assert figures["settle_error_pct"] == pytest.approx(0.3, abs=0.02)
    assert figures["delay_96_ns"] == pytest.approx(3 + 96 * LSB * 1e9, abs=0.005)


def test_missing_record_fails(tmp_path):
    print("a missing record fails")
    assert delays.main(["func", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    print("a garbled record fails")
    records.write(tmp_path / "edges.txt", 0.47e-6, linear(3e-9), [96] * 40)
    text = (tmp_path / "edges.txt").read_text().splitlines()
    text[20] = text[20].replace("e", "x", 1)
    (tmp_path / "edges.txt").write_text("\n".join(text) + "\n")
    assert delays.main(["mismatch", str(tmp_path)]) == 1


def test_record_without_code_pins_fails(tmp_path):
    print("a record without the code pins fails")
    records.write(tmp_path / "edges.txt", 0.47e-6, linear(3e-9), [96] * 40, names=["clk", "out"])
    assert delays.main(["mismatch", str(tmp_path)]) == 1


def test_missing_code_fails(tmp_path):
    print("gain without code 96 fails")
    records.write(tmp_path / "edges.txt", 0.97e-6, linear(3e-9), [16] * 40)
    assert delays.main(["gain", str(tmp_path)]) == 1


def test_restart_counts_false_and_runt_edges(tmp_path):
    print("restart: one early edge, one runt, one edge in the stop")
    codes = [64] * 200

    def delay(index, code):
        return 1.5e-9 if index == 40 else 3e-9 + 64 * LSB

    records.write(tmp_path / "edges.txt", 20.02e-6, delay, codes, extra_out={60})
    figures = delays.figures_for("restart", tmp_path, stop=10.0e-6, restart=12.0e-6)
    # index 40 fires 1.5 ns after its edge; index 60 has a 3 ns runt and a second rise 6 ns late
    assert figures["false_edges"] == 2
    assert figures["runt_pulses"] == 1
    assert figures["settled_delay_ns"] == pytest.approx(3 + 64 * LSB * 1e9, abs=0.005)
    assert figures["edges_in_stop"] == 20
    # the synthetic clock never stops, so the edge of 11.95 us fires just after the restart
    assert figures["recover_us"] == pytest.approx((11.95e-6 + 3e-9 + 64 * LSB - 12e-6) * 1e6, abs=0.001)


def test_restart_needs_its_times(tmp_path):
    print("restart without stop and restart times fails")
    records.write(tmp_path / "edges.txt", 0.47e-6, linear(3e-9), [64] * 40)
    assert delays.main(["restart", str(tmp_path)]) == 1


def test_reset_memory_after_code_111(tmp_path):
    print("func: code 0 right after code 111 fires 0.3 LSB early")

    def delay(index, code):
        value = 3e-9 + code * LSB
        # periods 10 and 11 run code 111, so period 12 is the first code 0 after it
        if index == 12:
            value -= 0.3 * LSB
        return value

    records.write(tmp_path / "edges.txt", 1.47e-6, delay, func_codes(16))
    assert delays.figures_for("func", tmp_path)["reset_memory_lsb"] == pytest.approx(0.3, abs=0.01)


def test_repeat_spread_of_one_code(tmp_path):
    print("func: one period of code 80 late by 0.3 LSB gives a spread of 0.3 LSB")

    def delay(index, code):
        return linear(3e-9)(index, code) + (0.3 * LSB if index == 8 else 0.0)

    records.write(tmp_path / "edges.txt", 1.47e-6, delay, func_codes(16))
    assert delays.figures_for("func", tmp_path)["repeat_spread_lsb"] == pytest.approx(0.3, abs=0.01)


LOW = dict(clk_to_rstg=0.60e-9, slope=5.40e6, start=-1.9e-3, vth=0.2851, comp=2.50e-9, fire_to_out=0.40e-9)
HIGH = dict(clk_to_rstg=0.52e-9, slope=5.49e6, start=-3.3e-3, vth=0.2855, comp=2.34e-9, fire_to_out=0.35e-9)


def test_supply_shift_taken_apart(tmp_path):
    print("supply: known parts of the shift are found with their signs, in both orders")
    for first, second in ((LOW, HIGH), (HIGH, LOW)):
        low_delay = records.write_timed(tmp_path / "edges_low.txt", 0.47e-6, **first)
        high_delay = records.write_timed(tmp_path / "edges_high.txt", 0.47e-6, **second)
        figures = delays.figures_for("supply", tmp_path)
        assert figures["code64_shift_ns"] == pytest.approx(abs(high_delay - low_delay) * 1e9, abs=0.002)
        assert figures["part_clk_to_rstg_ns"] == pytest.approx((second["clk_to_rstg"] - first["clk_to_rstg"]) * 1e9, abs=0.002)
        slope_part = (first["vth"] - first["start"]) * (1 / second["slope"] - 1 / first["slope"]) * 1e9
        assert figures["part_slope_ns"] == pytest.approx(slope_part, abs=0.002)
        assert figures["part_start_ns"] == pytest.approx(-(second["start"] - first["start"]) / second["slope"] * 1e9, abs=0.002)
        assert figures["part_comp_ns"] == pytest.approx((second["comp"] - first["comp"]) * 1e9, abs=0.002)
        assert figures["part_fire_to_out_ns"] == pytest.approx((second["fire_to_out"] - first["fire_to_out"]) * 1e9, abs=0.002)
        assert figures["start_low_mv"] == pytest.approx(first["start"] * 1e3, abs=0.01)
        assert figures["parts_residual_ns"] < 0.002


def test_supply_parts_need_the_inner_nodes(tmp_path):
    print("supply: a record without the ramp and threshold nodes fails")
    records.write(tmp_path / "edges_low.txt", 0.47e-6, linear(3e-9), [64] * 34)
    records.write(tmp_path / "edges_high.txt", 0.47e-6, linear(3e-9), [64] * 34)
    with pytest.raises(delays.RecordError):
        delays.figures_for("supply", tmp_path)


def test_long_run_change_in_both_directions(tmp_path):
    print("long: the delay moving 0.2 ns later or earlier over the run is found with its sign")
    for late in (0.2e-9, -0.2e-9):
        def delay(index, code):
            return 3e-9 + 96 * LSB + late * min(index, 30) / 30

        records.write(tmp_path / "edges.txt", 3.47e-6, delay, [96] * 40)
        figures = delays.figures_for("long", tmp_path)
        assert figures["change_ns"] == pytest.approx(late * 1e9 * (30 - 2.5) / 30, abs=0.002)
        assert figures["bad_periods"] == 0


def test_long_run_needs_periods(tmp_path):
    print("long: a record with too few measured periods fails")
    records.write(tmp_path / "edges.txt", 0.47e-6, linear(3e-9), [96] * 10)
    assert delays.main(["long", str(tmp_path)]) == 1


STEP = (0.5e-6, 0.6, 0.624)
STEP_BASE = 3e-9 + 111 * LSB


def step_delay(changes):
    """Code 111 delays moved by the given LSB at some period indices, and by 0.3 LSB from index 14 on."""
    def delay(index, code):
        return STEP_BASE + (changes.get(index, 0.3 if index >= 14 else 0.0)) * LSB
    return delay


def step_x(index):
    return 0.6 if index < 4 else 0.624 + 0.0006 * (index - 29)


def test_vref_step_counts_lost_runt_and_late_edges(tmp_path):
    print("vref_step: a lost period, a 2 ns runt, a late and an early edge after the step")
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({10: 1.5, 12: -0.8}), [111] * 40,
                  x_means=step_x, extra_out={8: 2e-9}, drop_out={6}, vref_step=STEP)
    figures = delays.figures_for("vref_step", tmp_path)
    assert figures["step_mv"] == pytest.approx(24.0, abs=0.01)
    assert figures["step_us"] == pytest.approx(0.5, abs=0.0001)
    assert figures["delay_before_ns"] == pytest.approx(STEP_BASE * 1e9, abs=0.005)
    assert figures["settled_shift_lsb"] == pytest.approx(0.3, abs=0.01)
    for prefix in ("run", "step"):
        assert figures[f"{prefix}_lost_periods"] == 1
        assert figures[f"{prefix}_double_periods"] == 1
        assert figures[f"{prefix}_runt_pulses"] == 1
        # the runt's second rise 5.1 ns late, the 1.5 LSB late edge and the 0.8 LSB early edge
        assert figures[f"{prefix}_off_edges"] == 3
        # out changes take 200 ps, so a runt is 0.1 ns wider at half swing than its nominal width
        assert figures[f"{prefix}_least_width_ns"] == pytest.approx(2.1, abs=0.01)
    # edge 12 is the last one off the new delay, so edge 13 at 1.35 us is the first one back
    assert figures["recover_us"] == pytest.approx(1.35 + STEP_BASE * 1e6 - 0.5, abs=0.001)
    assert figures["x_change_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["x_end_drift_pct"] == pytest.approx(0.003 / 0.624 * 100, abs=0.005)
    assert figures["settle_error_pct"] == pytest.approx(0.0, abs=0.001)


def test_vref_step_picks_the_worst_in_either_order(tmp_path):
    print("vref_step: runts of 1 and 2 ns, and edges 1.5 LSB late and 2 LSB early, then swapped")
    cases = (({10: 1.5, 12: -2.0}, {7: 1e-9, 9: 2e-9}), ({10: -2.0, 12: 1.5}, {7: 2e-9, 9: 1e-9}))
    for changes, runts in cases:
        records.write(tmp_path / "edges.txt", 3.07e-6, step_delay(changes), [111] * 40,
                      x_means=step_x, extra_out=runts, vref_step=STEP)
        figures = delays.figures_for("vref_step", tmp_path)
        assert figures["step_least_width_ns"] == pytest.approx(1.1, abs=0.01)
        assert figures["step_runt_pulses"] == 2
        assert figures["step_lost_periods"] == 0
        # the runts' second rises are 4.1 and 5.1 ns late, so the plain edges are judged apart below
        assert figures["step_worst_shift_lsb"] == pytest.approx(5.1e-9 / LSB, abs=0.01)
        assert figures["recover_us"] == pytest.approx(1.35 + STEP_BASE * 1e6 - 0.5, abs=0.001)
    for changes in ({10: 1.5, 12: -2.0}, {10: -2.0, 12: 1.5}):
        records.write(tmp_path / "edges.txt", 3.07e-6, step_delay(changes), [111] * 40,
                      x_means=step_x, vref_step=STEP)
        figures = delays.figures_for("vref_step", tmp_path)
        assert figures["step_worst_shift_lsb"] == pytest.approx(-2.0, abs=0.01)
        assert figures["run_off_edges"] == 2
        assert figures["step_runt_pulses"] == 0


def test_vref_step_recovers_after_a_run_of_bad_periods(tmp_path):
    print("vref_step: a late edge and then two lost periods, recovery from the edge after them")
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({9: 2.0}), [111] * 40,
                  x_means=step_x, drop_out={10, 11}, vref_step=STEP)
    figures = delays.figures_for("vref_step", tmp_path)
    assert figures["step_lost_periods"] == 2
    assert figures["step_off_edges"] == 1
    assert figures["recover_us"] == pytest.approx(1.25 + STEP_BASE * 1e6 - 0.5, abs=0.001)


def test_vref_step_with_no_change_recovers_at_once(tmp_path):
    print("vref_step: a step that moves no edge gives a recovery time of zero")
    records.write(tmp_path / "edges.txt", 3.07e-6, lambda index, code: STEP_BASE, [111] * 40,
                  x_means=step_x, vref_step=STEP)
    figures = delays.figures_for("vref_step", tmp_path)
    assert figures["recover_us"] == 0.0
    assert figures["step_off_edges"] == 0
    assert figures["step_least_width_ns"] == pytest.approx((100e-9 - STEP_BASE + 0.6e-9) * 1e9, abs=0.01)


def test_vref_ramp_counts_from_its_start(tmp_path):
    print("vref_step: a 1 us ramp from 0.5 us starts at 0.501 us, where it has moved 0.1% of the way")
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({}), [111] * 40, x_means=step_x,
                  vref_step=(0.5e-6, 0.6, 0.624, 1e-6))
    figures = delays.figures_for("vref_step", tmp_path)
    assert figures["step_us"] == pytest.approx(0.501, abs=0.0001)
    assert figures["step_mv"] == pytest.approx(24.0, abs=0.01)


def test_vref_step_needs_its_reference_and_its_last_periods(tmp_path):
    print("vref_step: no vref_src, a flat vref_src, a lost last period and a garbled line fail")
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({}), [111] * 40, x_means=step_x)
    assert delays.main(["vref_step", str(tmp_path)]) == 1
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({}), [111] * 40, x_means=step_x,
                  vref_step=(0.5e-6, 0.6, 0.6))
    assert delays.main(["vref_step", str(tmp_path)]) == 1
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({}), [111] * 40, x_means=step_x,
                  drop_out={29}, vref_step=STEP)
    assert delays.main(["vref_step", str(tmp_path)]) == 1
    records.write(tmp_path / "edges.txt", 3.07e-6, step_delay({}), [111] * 40, x_means=step_x, vref_step=STEP)
    assert delays.main(["vref_step", str(tmp_path)]) == 0
    text = (tmp_path / "edges.txt").read_text().splitlines()
    text[200] = text[200].replace("e", "x", 1)
    (tmp_path / "edges.txt").write_text("\n".join(text) + "\n")
    assert delays.main(["vref_step", str(tmp_path)]) == 1


def test_lost_period_keeps_the_edge_count(tmp_path):
    print("func: code 0 right after code 111 lost, so reset_memory is left out and the edge count kept")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), func_codes(16), drop_out={12})
    figures = delays.figures_for("func", tmp_path)
    assert figures["bad_periods"] == 1
    assert "reset_memory_lsb" not in figures
    assert figures["worst_error_lsb"] == pytest.approx(0.0, abs=0.01)


def test_sequence_without_code_0_after_111_fails(tmp_path):
    print("func: a sequence that never steps from code 111 to code 0 fails when every period fired")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), [0] + [16] * 8 + [111] * 7)
    with pytest.raises(delays.RecordError):
        delays.figures_for("func", tmp_path)


def test_logic_timing_of_code_111(tmp_path):
    print("func: run and busy fall 3 and 1 ns after code 111's out edge, B changes 1.4 ns after busy")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), func_codes(16))
    figures = delays.figures_for("func", tmp_path)
    last = 3.0 + 111 * LSB * 1e9
    assert figures["run_fall_ns"] == pytest.approx(last + 3.0, abs=0.01)
    assert figures["busy_fall_ns"] == pytest.approx(last + 1.0, abs=0.01)
    assert figures["b_margin_ns"] == pytest.approx(100.0 - last - 2.4, abs=0.01)

    print("func: the same with busy 0.5 ns, run 2 ns and B 1 ns behind")
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), func_codes(16), logic=(0.5e-9, 2e-9, 1e-9))
    figures = delays.figures_for("func", tmp_path)
    assert figures["run_fall_ns"] == pytest.approx(last + 2.0, abs=0.01)
    assert figures["b_margin_ns"] == pytest.approx(100.0 - last - 1.5, abs=0.01)


def test_logic_timing_picks_the_latest_in_both_orders(tmp_path):
    print("func: one code-111 period 1 ns late sets run's latest fall, first or second")
    last = 3.0 + 111 * LSB * 1e9
    for late in (10, 11):
        def delay(index, code):
            return 3e-9 + code * LSB + (1e-9 if index == late else 0.0)

        records.write(tmp_path / "edges.txt", 1.47e-6, delay, func_codes(16))
        assert delays.figures_for("func", tmp_path)["run_fall_ns"] == pytest.approx(last + 4.0, abs=0.01)


def test_record_without_run_fails(tmp_path):
    print("func: a record without run, busy and sel fails")
    names = ["clk", "out", "xchan.x"] + [f"code{bit}" for bit in range(7)]
    records.write(tmp_path / "edges.txt", 1.47e-6, linear(3e-9), func_codes(16), names=names)
    with pytest.raises(delays.RecordError):
        delays.figures_for("func", tmp_path)
