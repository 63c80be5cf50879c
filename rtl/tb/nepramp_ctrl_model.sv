// Channel control reference model

// Each alternative holds one possible state of the logic. A fall of busy or of run at a rising edge
// may be taken before it or after it, so the testbench follows both until a check picks one.
module nepramp_ctrl_model;

    localparam int ALTERNATIVES = 2;
    localparam int CODE_LIMIT = 111;
    localparam int QUALIFYING_PERIODS = 16;
    localparam int SYNC_STAGES = 2;
    localparam int HISTORY = QUALIFYING_PERIODS + SYNC_STAGES;

    // Expected outputs
    int  sel[ALTERNATIVES];
    bit  arm[ALTERNATIVES];
    bit  force_reset[ALTERNATIVES];

    // State between edges
    bit  alive[ALTERNATIVES];
    int  code_sampled[ALTERNATIVES];
    bit  in_reset[ALTERNATIVES];
    int  edges_released[ALTERNATIVES];
    bit  [HISTORY-1:0] bias_history[ALTERNATIVES];
    bit  qualified[ALTERNATIVES];

    // Start with one alternative, in reset
    function automatic void start();
        alive[0] = 1;
        for (int m = 1; m < ALTERNATIVES; m++) alive[m] = 0;
        assert_reset(0);
    endfunction

    function automatic void copy(input int from, input int to);
        alive[to] = 1;
        sel[to] = sel[from];
        arm[to] = arm[from];
        force_reset[to] = force_reset[from];
        code_sampled[to] = code_sampled[from];
        in_reset[to] = in_reset[from];
        edges_released[to] = edges_released[from];
        bias_history[to] = bias_history[from];
        qualified[to] = qualified[from];
    endfunction

    // Clear everything while rst_n is low
    function automatic void assert_reset(input int index);
        sel[index] = 0;
        arm[index] = 0;
        force_reset[index] = 0;
        code_sampled[index] = 0;
        in_reset[index] = 1;
        edges_released[index] = 0;
        bias_history[index] = '0;
        qualified[index] = 0;
    endfunction

    function automatic void release_reset(input int index);
        in_reset[index] = 0;
    endfunction

    // Rising clk edge
    // The logic is qualified once the 16 edges before the last two found bias_ok high, and those
    // 18 edges all came after reset was released.
    function automatic void rise(input int index, input int code, input bit bias_ok, input bit run);
        if (in_reset[index]) return;
        code_sampled[index] = code;
        force_reset[index] = run;
        if (edges_released[index] < HISTORY) edges_released[index]++;
        bias_history[index] = {bias_history[index][HISTORY-2:0], bias_ok};
        qualified[index] = edges_released[index] == HISTORY && &bias_history[index][HISTORY-1:SYNC_STAGES];
    endfunction

    // Falling clk edge
    function automatic void fall(input int index, input bit busy);
        if (in_reset[index]) return;
        force_reset[index] = 0;
        arm[index] = qualified[index];
        if (!busy) load(index);
    endfunction

    // Falling busy
    function automatic void busy_falls(input int index, input bit clk);
        if (in_reset[index]) return;
        if (!clk) load(index);
    endfunction

    // Register B takes the sampled code, clamped
    function automatic void load(input int index);
        sel[index] = code_sampled[index] > CODE_LIMIT ? CODE_LIMIT : code_sampled[index];
    endfunction

    function automatic bit agrees(input int index, input logic [6:0] dut_sel, input logic [6:0] dut_selb,
                                  input logic dut_arm, input logic dut_force);
        logic [6:0] expected_sel;
        expected_sel = sel[index];
        return dut_sel === expected_sel && dut_selb === ~expected_sel && dut_arm === arm[index]
               && dut_force === force_reset[index];
    endfunction

    function automatic string describe(input int index);
        return $sformatf("sel %0d selb %0d arm %0d force %0d", sel[index], 127 - sel[index], arm[index],
                         force_reset[index]);
    endfunction

endmodule
