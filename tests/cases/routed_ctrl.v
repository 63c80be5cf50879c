module routed_ctrl (done,
    clk,
    rst_n,
    count);
 output done;
 input clk;
 input rst_n;
 output [1:0] count;

 wire net1;
 wire net2;
 wire \count_q[0] ;
 wire \count_q[1] ;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_3 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_7 ();
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(net2));
 sky130_fd_sc_hd__dfrtp_1 \count_q[0]$_DFF_PN0_  (.D(net1),
    .Q(\count_q[0] ),
    .RESET_B(rst_n),
    .CLK(net2));
 sky130_fd_sc_hd__dfrtp_1 \count_q[1]$_DFF_PN0_  (.D(\count_q[0] ),
    .Q(\count_q[1] ),
    .RESET_B(rst_n),
    .CLK(net2));
 sky130_fd_sc_hd__inv_1 _3_ (.A(\count_q[0] ),
    .Y(net1));
 sky130_fd_sc_hd__buf_1 output1 (.A(\count_q[0] ),
    .X(count[0]));
 sky130_fd_sc_hd__buf_1 output2 (.A(\count_q[1] ),
    .X(count[1]));
 sky130_fd_sc_hd__and2_1 output3 (.A(\count_q[0] ),
    .B(\count_q[1] ),
    .X(done));
endmodule
