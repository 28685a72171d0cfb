module blk (clk,
    en,
    q,
    y);
 input clk;
 input en;
 output [1:0] q;
 output y;

 wire n1;
 wire \s[0] ;
 wire net;

 sky130_fd_sc_hd__inv_1 i1 (.A(en),
    .Y(n1));
 sky130_fd_sc_hd__dfrtp_1 \s[0]$_DFF_PN0_  (.D(n1),
    .Q(\s[0] ),
    .RESET_B(en),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \s[1]$_DFF_PN0_  (.D(\s[0] ),
    .Q(q[1]),
    .RESET_B(en),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 i2 (.A(\s[0] ),
    .Y(q[0]));
 sky130_fd_sc_hd__conb_1 t1 (.HI(net));
 sky130_fd_sc_hd__inv_1 i3 (.A(net),
    .Y(y));
endmodule
