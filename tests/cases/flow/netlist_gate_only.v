module wake_seq (clk,
    en,
    ready);
 input clk;
 input en;
 output ready;

 wire gated_clk;

 sky130_fd_sc_hd__or2b_1 clock_gate (.A(clk),
    .B_N(en),
    .X(gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(en),
    .Q(ready),
    .RESET_B(en),
    .CLK(gated_clk));
endmodule
