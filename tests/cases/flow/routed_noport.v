module gombit_ctrl (CEN,
    CLK,
    PCH_B,
    RST_N,
    SAE,
    WE,
    WEN,
    WLEN,
    WLW);
 input CEN;
 input CLK;
 output PCH_B;
 input RST_N;
 output SAE;
 output WE;
 input WEN;
 output WLEN;
 input WLW;

 wire _00_;
 wire clknet_0_CLK;
 wire x;
 wire x_b;

 sg13g2_buf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_dfrbp_1 x_flop (.CLK(clknet_0_CLK),
    .D(WLW[1]),
    .Q(x),
    .Q_N(x_b),
    .RESET_B(RST_N));
 sg13g2_nand2_1 open_early_gate (.A(x),
    .B(WLW[0]),
    .Y(WLEN));
 sg13g2_fill_1 FILLER_0_1 ();
 sg13g2_lgcp_1 sense_gate (.CLK(CLK),
    .GATE(CEN),
    .GCLK(SAE));
 sg13g2_nor2_1 _07_ (.A(WEN),
    .B(x_b),
    .Y(_00_));
 sg13g2_and2_1 write_gate (.A(_00_),
    .B(x),
    .X(WE));
 sg13g2_inv_1 pch (.A(x_b),
    .Y(PCH_B));
endmodule
