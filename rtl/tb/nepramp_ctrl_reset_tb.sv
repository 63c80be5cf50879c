// Channel control reset test

`timescale 1ns / 1ps

module nepramp_ctrl_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       run = 1'bx;
    logic       busy = 1'bx;
    logic       bias_ok = 1'bx;
    logic [6:0] code = 7'bx;
    wire  [6:0] sel;
    wire  [6:0] selb;
    wire        arm;
    wire        force_reset;

`include "nepramp_ctrl_dut.svh"

    wire [15:0] outputs = {sel, selb, arm, force_reset};
    logic [15:0] unknown = '0;
    int checks = 0;

    // Mark every output bit that is X or Z
    task automatic check(input string step);
        logic [15:0] now_unknown;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            now_unknown[bit_index] = $isunknown(outputs[bit_index]);
        checks++;
        if (now_unknown != 0)
            $display("ctrl_reset: %s at %0.1f ns: outputs %b, unknown bits %b", step, $realtime, outputs, now_unknown);
        unknown |= now_unknown;
    endtask

    initial begin
        $display("ctrl_reset: %s", VIEW);

        // Assert reset from an unknown state with every other input unknown
        #10 rst_n = 0;
        #5 check("reset asserted, clock unknown");

        // Clock with the other inputs still unknown
        clk = 0;
        repeat (4) begin
            #25 clk = 1;
            #5 check("rising edge in reset");
            #20 clk = 0;
            #5 check("falling edge in reset");
            #20;
        end

        // Move run, busy, bias_ok and code through every level while reset is held
        run = 1;
        busy = 1;
        bias_ok = 1;
        code = 7'h7f;
        #5 clk = 1;
        #5 check("inputs high in reset");
        run = 0;
        busy = 0;
        bias_ok = 0;
        code = 7'h00;
        #5 clk = 0;
        #5 check("inputs low in reset");
        run = 1'bz;
        busy = 1'bz;
        code = 7'bz;
        #5 clk = 1;
        #5 check("inputs floating in reset");

        $display("ctrl_reset result: unknown %0d checks %0d", $countones(unknown), checks);
        $finish;
    end

endmodule
