// Kept cells for the SPICE writer's tests
module gombit_ctrl (input logic CLK);
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbp_1 x_flop (.Q(x), .Q_N(x_b), .CLK(CLK), .D(y), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_nand2_1 open_early_gate (.Y(open_early), .A(x), .B(wide_b));
    (* keep *)
    sg13g2_lgcp_1 sense_gate (.GCLK(SAE), .CLK(CLK), .GATE(sense_next));
    sg13g2_inv_1 free_inv (.Y(a), .A(b));
endmodule
