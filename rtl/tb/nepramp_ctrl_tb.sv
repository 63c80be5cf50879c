// Channel control testbench

`timescale 1ns / 1ps

module nepramp_ctrl_tb;

    localparam realtime PERIOD = 100.0;
    localparam realtime RUN_RISE = 3.0;
    localparam realtime FIRE_TO_RUN = 4.0;
    localparam realtime RUN_LAG = 2.0;
    localparam realtime FORCED_FALL = 3.0;
    localparam realtime SETTLE = 2.0;
    // A fall of busy or run this close before an edge may be taken either side of it, because the
    // flip-flops that it reaches act one flip-flop delay after it (1 ns in the gate view).
    localparam realtime LOAD_WINDOW = 1.0;
    localparam real NONE = -1.0;

    logic       clk = 0;
    logic       rst_n;
    logic       run = 0;
    logic       busy = 0;
    logic       bias_ok = 0;
    logic [6:0] code = 0;
    wire  [6:0] sel;
    wire  [6:0] selb;
    wire        arm;
    wire        force_reset;

`include "nepramp_ctrl_dut.svh"

    // Reference model
    nepramp_ctrl_model model ();

    // Bookkeeping
    localparam int MAX_CASES = 16;
    string   case_name;
    int      case_count = 0;
    string   case_names[MAX_CASES];
    int      case_checks[MAX_CASES];
    int      case_misses[MAX_CASES];
    int      total_misses = 0;
    realtime last_input_change = 0;

    // Period plan, carried across the edge
    real     run_fall_after_edge = NONE;
    real     busy_fall_after_edge = NONE;
    bit      run_fall_at_edge = 0;
    bit      busy_fall_at_edge = 0;
    realtime edge_time = 0;

    // Event queue of one period
    real     event_times[$];
    int      event_kinds[$];

    typedef enum int {
        RUN_FALL_FORCED, BUSY_FALL_FORCED, DECIDE_RAMP, RAMP_START, CHECK, RESET_ASSERT, CODE_CHANGE,
        BIAS_CHANGE, CLK_FALL, RUN_FALL_FIRE, BUSY_FALL_FIRE, RESET_RELEASE
    } event_kind_t;

    function automatic void add_event(real at, int kind);
        int index = event_times.size();
        for (int i = 0; i < event_times.size(); i++)
            if (event_times[i] > at) begin
                index = i;
                break;
            end
        event_times.insert(index, at);
        event_kinds.insert(index, kind);
    endfunction

    // Compare the outputs with every live alternative
    task automatic check();
        int kept = -1;
        if ($realtime - last_input_change < SETTLE) return;
        case_checks[case_count - 1]++;
        for (int m = model.ALTERNATIVES - 1; m >= 0; m--)
            if (model.alive[m] && model.agrees(m, sel, selb, arm, force_reset)) kept = m;
        if (kept >= 0) begin
            // Keep the first alternative that agrees
            if (kept != 0) model.copy(kept, 0);
            for (int m = 1; m < model.ALTERNATIVES; m++) model.alive[m] = 0;
        end else begin
            case_misses[case_count - 1]++;
            total_misses++;
            if (case_misses[case_count - 1] <= 5)
                $display("ctrl_bench: mismatch in %s at %0.3f ns: got sel %0d selb %0d arm %b force %b, expected %s",
                         case_name, $realtime, sel, selb, arm, force_reset, model.describe(0));
        end
    endtask

    function void note_input();
        last_input_change = $realtime;
    endfunction

    // Start a named case
    task automatic start_case(input string name);
        case_name = name;
        case_names[case_count] = name;
        case_checks[case_count] = 0;
        case_misses[case_count] = 0;
        case_count++;
        $display("ctrl_bench: case %s from %0.1f ns", name, $realtime);
    endtask

    // One clock period from its rising edge
    // fire is when run falls after this edge (NONE for code*T/128 plus the comparator and clock generator),
    // and busy falls RUN_LAG before it; PERIOD or more means the fire is lost and run falls that much
    // after this edge, past the next one.
    task automatic period(input int code_next, input bit bias_next, input real fire = NONE,
                input real reset_at = NONE, input real release_at = NONE);
        real fire_at;
        edge_time = $realtime;

        // Rising edge, with busy or run falling on it or not
        // Alternative 0 takes the fall before the edge and 1 after it, where busy's fall loads
        // register B only at the falling edge.
        if (busy_fall_at_edge || run_fall_at_edge) begin
            model.copy(0, 1);
            if (busy_fall_at_edge) model.busy_falls(0, 0);
            model.rise(0, code, bias_ok, run_fall_at_edge ? 1'b0 : run);
            model.rise(1, code, bias_ok, run_fall_at_edge ? 1'b1 : run);
            if (busy_fall_at_edge) busy = 0;
            if (run_fall_at_edge) run = 0;
            clk = 1;
        end else begin
            for (int m = 0; m < model.ALTERNATIVES; m++) if (model.alive[m]) model.rise(m, code, bias_ok, run);
            clk = 1;
        end
        note_input();
        run_fall_at_edge = 0;
        busy_fall_at_edge = 0;

        // Plan the period
        event_times.delete();
        event_kinds.delete();
        if (run_fall_after_edge != NONE) add_event(run_fall_after_edge, RUN_FALL_FORCED);
        if (busy_fall_after_edge != NONE) add_event(busy_fall_after_edge, BUSY_FALL_FORCED);
        run_fall_after_edge = NONE;
        busy_fall_after_edge = NONE;
        add_event(RUN_RISE - 0.5, DECIDE_RAMP);
        add_event(8.0, CHECK);
        add_event(28.0, CHECK);
        add_event(48.0, CHECK);
        add_event(58.0, CHECK);
        add_event(78.0, CHECK);
        add_event(98.0, CHECK);
        add_event(20.0, CODE_CHANGE);
        add_event(30.0, BIAS_CHANGE);
        add_event(PERIOD / 2, CLK_FALL);
        if (reset_at != NONE) add_event(reset_at, RESET_ASSERT);
        if (release_at != NONE) add_event(release_at, RESET_RELEASE);
        fire_at = fire != NONE ? fire : model.sel[0] * PERIOD / 128.0 + FIRE_TO_RUN;

        // Walk through the period
        while (event_times.size() > 0) begin
            real at = event_times.pop_front();
            int  kind = event_kinds.pop_front();
            #(edge_time + at - $realtime);
            case (kind)
                RUN_FALL_FORCED, RUN_FALL_FIRE: begin
                    run = 0;
                    note_input();
                    if (kind == RUN_FALL_FIRE && PERIOD - at <= LOAD_WINDOW) run_fall_at_edge = 1;
                end
                BUSY_FALL_FORCED, BUSY_FALL_FIRE: begin
                    busy = 0;
                    note_input();
                    if (kind == BUSY_FALL_FIRE && PERIOD - at <= LOAD_WINDOW) busy_fall_at_edge = 1;
                    else for (int m = 0; m < model.ALTERNATIVES; m++) if (model.alive[m]) model.busy_falls(m, clk);
                end
                DECIDE_RAMP: begin
                    // The clock generator starts the ramp when arm was high at the edge and force stays low
                    if (model.arm[0] && force_reset === 1'b0 && run === 1'b0) add_event(RUN_RISE, RAMP_START);
                end
                RAMP_START: begin
                    run = 1;
                    busy = 1;
                    note_input();
                    // busy cannot fall before it has risen
                    plan_fall(fire_at - RUN_LAG > RUN_RISE ? fire_at - RUN_LAG : RUN_RISE, 1);
                    plan_fall(fire_at, 0);
                end
                CHECK: check();
                RESET_ASSERT: begin
                    rst_n = 0;
                    note_input();
                    for (int m = 0; m < model.ALTERNATIVES; m++) model.assert_reset(m);
                end
                RESET_RELEASE: begin
                    rst_n = 1;
                    note_input();
                    for (int m = 0; m < model.ALTERNATIVES; m++) model.release_reset(m);
                end
                CODE_CHANGE: begin
                    code = code_next;
                    note_input();
                end
                BIAS_CHANGE: begin
                    if (bias_ok !== bias_next) note_input();
                    bias_ok = bias_next;
                end
                CLK_FALL: begin
                    clk = 0;
                    note_input();
                    for (int m = 0; m < model.ALTERNATIVES; m++) if (model.alive[m]) model.fall(m, busy);
                end
            endcase
        end
        #(edge_time + PERIOD - $realtime);
    endtask

    // Plan a fall in this period, at the next edge or past it
    function automatic void plan_fall(input real at, input bit of_busy);
        if (at < PERIOD) add_event(at, of_busy ? BUSY_FALL_FIRE : RUN_FALL_FIRE);
        else if (at == PERIOD && of_busy) busy_fall_at_edge = 1;
        else if (at == PERIOD) run_fall_at_edge = 1;
        else if (of_busy) busy_fall_after_edge = at - PERIOD;
        else run_fall_after_edge = at - PERIOD;
    endfunction

    // Reset in the middle of a period, release it in the next, and wait for arm
    task automatic reset_and_arm(input int code_value, input int extra_periods = 0);
        int waited = 0;
        period(code_value, 1, NONE, 37.0);
        period(code_value, 1, NONE, NONE, 70.0);
        while (!model.arm[0] && waited < 30) begin
            period(code_value, 1);
            waited++;
        end
        repeat (extra_periods) period(code_value, 1);
    endtask

    // Cases
    initial begin
        int codes[$];
        real offsets[15];
        model.start();
        $display("ctrl_bench: %s", VIEW);

        // Assert reset once the registers wait for it
        #1 rst_n = 0;
        #(PERIOD - 1);

        // Reset release and the first armed period
        start_case("first_period_after_reset");
        reset_and_arm(37);
        period(37, 1);
        period(52, 1);
        period(52, 1);

        // Normal periods across the code range
        start_case("code_sequence");
        reset_and_arm(0, 1);
        codes = {0, 1, 2, 63, 64, 65, 100, 111, 5, 96, 17, 110, 33, 77, 48, 0};
        foreach (codes[i]) period(codes[i], 1);
        period(0, 1);

        // Run falling through the rising edge
        start_case("run_fall_sweep");
        reset_and_arm(20, 1);
        offsets = '{-2.0, -1.0, -0.5, -0.25, -0.1, -0.01, -0.001, 0.0, 0.001, 0.01, 0.1, 0.25, 0.5, 1.0, 2.0};
        foreach (offsets[i]) begin
            $display("ctrl_bench: run falls %0.3f ns from the edge at %0.1f ns", offsets[i], $realtime + PERIOD);
            period(30 + 5 * i, 1, PERIOD + offsets[i]);
            period(90 - 5 * i, 1);
            period(10 + i, 1);
        end

        // busy falling through the rising edge, run RUN_LAG after it
        start_case("busy_fall_sweep");
        reset_and_arm(20, 1);
        foreach (offsets[i]) begin
            $display("ctrl_bench: busy falls %0.3f ns from the edge at %0.1f ns", offsets[i], $realtime + PERIOD);
            period(30 + 5 * i, 1, PERIOD + RUN_LAG + offsets[i]);
            period(90 - 5 * i, 1);
            period(10 + i, 1);
        end

        // Lost fire at code 111
        start_case("lost_fire_111");
        reset_and_arm(111, 1);
        period(111, 1, PERIOD + FORCED_FALL);
        period(111, 1);
        period(111, 1, PERIOD + FORCED_FALL);
        period(127, 1);
        period(40, 1, PERIOD + FORCED_FALL);
        period(40, 1);
        period(40, 1);

        // Codes above 111 at the pins
        start_case("codes_112_to_127");
        reset_and_arm(112, 1);
        for (int value = 112; value < 128; value++) period(value, 1);
        period(3, 1);
        period(127, 1);
        period(127, 1);
        period(0, 1);

        // bias_ok lost and regained while the ramp runs
        start_case("bias_lost_mid_run");
        reset_and_arm(70, 2);
        repeat (3) period(70, 0);
        repeat (22) period(71, 1);
        period(72, 0);
        repeat (22) period(73, 1);

        // rst_n asserted in the middle of a period
        start_case("reset_mid_period");
        reset_and_arm(90, 2);
        period(90, 1, NONE, 37.0);
        period(91, 1, NONE, NONE, 70.0);
        repeat (20) period(92, 1);
        period(93, 1, NONE, 75.0, 77.0);
        repeat (20) period(94, 1);

        // Report
        for (int i = 0; i < case_count; i++) begin
            if (case_misses[i] > 0)
                $display("ctrl_bench: miss %s: %0d of %0d checks disagree", case_names[i], case_misses[i],
                         case_checks[i]);
            else
                $display("ctrl_bench: pass %s: %0d checks", case_names[i], case_checks[i]);
        end
        $display("ctrl_bench result: failures %0d cases %0d", total_misses, case_count);
        $finish;
    end

endmodule
