// Nepramp channel control

module nepramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       busy,
    input  logic       bias_ok,
    input  logic [6:0] code,
    output logic [6:0] sel,
    output logic [6:0] selb,
    output logic       arm,
    output logic       force_reset
);

    localparam logic [6:0] CODE_MAX = 7'd111;
    localparam int SETTLE_PERIODS = 16;

    logic [1:0] reset_sync;
    logic [1:0] bias_sync;
    logic [4:0] settle_count;
    logic       ready;
    logic [6:0] code_a;
    logic [6:0] code_b;
    logic       lost_rise;
    logic       lost_fall;
    logic       load_clk;
    logic [6:0] code_next;
    logic       stale;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    // Synchronise bias_ok
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bias_sync <= 2'b00;
        else        bias_sync <= {bias_sync[0], bias_ok};

    // Count periods with bias present
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                            settle_count <= '0;
        else if (!bias_sync[1] || !reset_sync[1]) settle_count <= '0;
        else if (settle_count != SETTLE_PERIODS)  settle_count <= settle_count + 5'd1;

    assign ready = (settle_count == SETTLE_PERIODS);

    // Change arm away from the rising edge that samples it
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) arm <= 1'b0;
        else        arm <= ready;

    // Sample the code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code_a <= '0;
        else        code_a <= code;

    // Load B once clk and busy are both low: after fire, after a forced reset, or with no ramp.
    // busy is the ramp latch with a prompt fall, so B loads within a gate delay of fire, while
    // the lost-fire decision below waits for run, whose fall is delayed for its hold margin.
    assign load_clk  = ~(clk | busy);
    assign code_next = code_a > CODE_MAX ? CODE_MAX : code_a;

    always_ff @(posedge load_clk or negedge rst_n)
        if (!rst_n) code_b <= '0;
        else        code_b <= code_next;

    // B is stale at an edge when the ramp still runs or B does not hold what it would load.
    // The second term covers a run fall so close to the edge that B's load pulse is a runt, so
    // that decision rests on B's own bits and not on the pulse's width.
    assign stale = run | (code_b != code_next);

    // Lost fire: a stale B raises force until the falling edge, where B loads.
    // lost_rise and lost_fall differ only between those edges, so the XOR cannot glitch.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) lost_rise <= 1'b0;
        else        lost_rise <= lost_fall ^ stale;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) lost_fall <= 1'b0;
        else        lost_fall <= lost_rise;

    assign force_reset = lost_rise ^ lost_fall;

    assign sel  = code_b;
    assign selb = ~code_b;

endmodule
