// Channel control under test, as RTL or as the gate netlist

`ifdef GATES
    localparam string VIEW = "gate netlist";
    nepramp_ctrl dut (
        .clk(clk), .rst_n(rst_n), .run(run), .busy(busy), .bias_ok(bias_ok),
        .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
        .\code[4] (code[4]), .\code[5] (code[5]), .\code[6] (code[6]),
        .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]), .\sel[3] (sel[3]),
        .\sel[4] (sel[4]), .\sel[5] (sel[5]), .\sel[6] (sel[6]),
        .\selb[0] (selb[0]), .\selb[1] (selb[1]), .\selb[2] (selb[2]), .\selb[3] (selb[3]),
        .\selb[4] (selb[4]), .\selb[5] (selb[5]), .\selb[6] (selb[6]),
        .arm(arm), .force_reset(force_reset)
    );
`else
    localparam string VIEW = "RTL";
    nepramp_ctrl dut (
        .clk(clk), .rst_n(rst_n), .run(run), .busy(busy), .bias_ok(bias_ok), .code(code),
        .sel(sel), .selb(selb), .arm(arm), .force_reset(force_reset)
    );
`endif
