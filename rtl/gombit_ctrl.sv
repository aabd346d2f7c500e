// Gombit access sequencer
`timescale 1ns / 1ps

module gombit_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [1:0] WLW,
    output logic       PCH_B,
    output logic       WLEN,
    output logic       SAE,
    output logic       WE
);

    // Gray phase code, reset parks it in P7
    //   P7 000, P0 001, P1 011, P2 010, P3 110, P4 111, P5 101, P6 100
    logic [2:0] phase;
    logic [2:0] phase_b;
    logic [2:0] phase_next;

    // Step the code
    //   next[0] = phase[2] xnor phase[1]
    //   next[1] = phase[0] ? !phase[2] : phase[1]
    //   next[2] = phase[0] ? phase[2] : phase[1]
    (* keep, dont_touch = "true" *)
    sg13g2_a22oi_1 next_zero_gate (.Y(phase_next[0]), .A1(phase[2]), .A2(phase_b[1]), .B1(phase_b[2]), .B2(phase[1]));
    (* keep, dont_touch = "true" *)
    sg13g2_a22oi_1 next_one_gate (.Y(phase_next[1]), .A1(phase[0]), .A2(phase[2]), .B1(phase_b[0]), .B2(phase_b[1]));
    (* keep, dont_touch = "true" *)
    sg13g2_a22oi_1 next_two_gate (.Y(phase_next[2]), .A1(phase[0]), .A2(phase_b[2]), .B1(phase_b[0]), .B2(phase_b[1]));

    // Hold the code in the only flip-flops on CLK
    // Q_N comes straight off the slave latch, so the complements cost no
    // extra cells and share the fan-out with Q.
    for (genvar index = 0; index < 3; index++) begin : phase_bit
        (* keep, dont_touch = "true" *)
        sg13g2_dfrbp_1 flop (.Q(phase[index]), .Q_N(phase_b[index]), .CLK(CLK),
                             .D(phase_next[index]), .RESET_B(RST_N));
    end

    // Open the request gate in P6, so it loads at the P7 edge
    logic load_request;
    logic request_clock;

    assign load_request = phase[2] & phase_b[1] & phase_b[0];

    (* keep, dont_touch = "true" *)
    sg13g2_lgcp_1 request_gate (.GCLK(request_clock), .CLK(CLK), .GATE(load_request));

    // Register request, write and width (wide: 2 or 3 phases, widest: 3)
    // Kit flip-flops here too, since their reset acts on the level and so
    // holds in co-simulation when RST_N starts low without an edge.
    logic request;
    logic write;
    logic wide;
    logic widest;
    logic write_next;
    logic wide_next;
    logic widest_next;

    assign write_next  = CEN & WEN;
    assign wide_next   = CEN & (WLW != 2'b01);
    assign widest_next = CEN & (WLW == 2'b11);

    (* keep, dont_touch = "true" *)
    sg13g2_dfrbpq_1 request_flop (.Q(request), .CLK(request_clock), .D(CEN), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbpq_1 write_flop (.Q(write), .CLK(request_clock), .D(write_next), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbpq_1 wide_flop (.Q(wide), .CLK(request_clock), .D(wide_next), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbpq_1 widest_flop (.Q(widest), .CLK(request_clock), .D(widest_next), .RESET_B(RST_N));

    // Select one width, each line stable outside the P7 edge
    logic select_one;
    logic select_two;
    logic select_three;

    (* keep, dont_touch = "true" *)
    sg13g2_nor2b_1 select_one_gate (.Y(select_one), .A(wide), .B_N(request));
    (* keep, dont_touch = "true" *)
    sg13g2_nor2b_1 select_two_gate (.Y(select_two), .A(widest), .B_N(wide));
    assign select_three = widest;

    // Decode the wordline window
    // One phase bit moves per edge, so every gate below sees at most one
    // input change and only the selected width's term reaches WLEN. The
    // selects move only at the P7 edge, when every term is held off by
    // phase[0] and phase[1] both low.
    logic upper_low;
    logic window_one_b;
    logic window_two_b;
    logic gate_three;
    logic window_three_b;
    logic wordline;

    (* keep, dont_touch = "true" *)
    sg13g2_nor2_1 upper_low_gate (.Y(upper_low), .A(phase[2]), .B(phase[1]));
    (* keep, dont_touch = "true" *)
    sg13g2_nand3_1 window_one_gate (.Y(window_one_b), .A(select_one), .B(upper_low), .C(phase[0]));
    (* keep, dont_touch = "true" *)
    sg13g2_nand3_1 window_two_gate (.Y(window_two_b), .A(phase_b[2]), .B(select_two), .C(phase[0]));
    (* keep, dont_touch = "true" *)
    sg13g2_nor2b_1 gate_three_gate (.Y(gate_three), .A(phase[2]), .B_N(select_three));
    (* keep, dont_touch = "true" *)
    sg13g2_o21ai_1 window_three_gate (.Y(window_three_b), .A1(phase[0]), .A2(phase[1]), .B1(gate_three));

    // Drive WLEN and WE
    // _1 cells suffice: each output sees one line driver input of about 5 fF.
    (* keep, dont_touch = "true" *)
    sg13g2_nand3_1 wordline_gate (.Y(wordline), .A(window_one_b), .B(window_two_b), .C(window_three_b));
    (* keep, dont_touch = "true" *)
    sg13g2_and2_1 write_gate (.X(WE), .A(wordline), .B(write));
    assign WLEN = wordline;

    // Decode the precharge release
    // PCH_B is high from P7 through P(w): release_early covers P7 to P1
    // (to P2 when wide) and release_late_b adds P2 to P3 when widest, so a
    // steady term holds PCH_B at every edge inside the window. At the P7
    // edge of an idle frame that follows an access, the phase moves before
    // the cleared request arrives and PCH_B pulses high for about one clock
    // gate delay (0.13 ns at tt); that only pauses precharge on full
    // bitlines. After an idle frame PCH_B stays low through the P7 edge.
    logic open_half;
    logic keep_b;
    logic release_early;
    logic release_late_b;

    (* keep, dont_touch = "true" *)
    sg13g2_nand2_1 open_half_gate (.Y(open_half), .A(phase_b[0]), .B(phase[1]));
    (* keep, dont_touch = "true" *)
    sg13g2_a21oi_1 keep_gate (.Y(keep_b), .A1(request), .A2(open_half), .B1(wide));
    (* keep, dont_touch = "true" *)
    sg13g2_nor2_1 release_early_gate (.Y(release_early), .A(phase[2]), .B(keep_b));
    (* keep, dont_touch = "true" *)
    sg13g2_nand3_1 release_late_gate (.Y(release_late_b), .A(phase_b[0]), .B(phase[1]), .C(widest));
    (* keep, dont_touch = "true" *)
    sg13g2_nand2b_1 precharge_gate (.Y(PCH_B), .A_N(release_early), .B(release_late_b));

    // Gate CLK into SAE during the last wordline phase of a read
    // The enable reuses the window terms (P0 for one phase, P1 for two,
    // P2 for three); the latch in the gate holds it through the high half,
    // so SAE is the CLK-high half of P(w) with one cell between CLK and SAE.
    logic read;
    logic sense_next;

    assign read = request & ~write;
    assign sense_next = read & (~window_one_b
                              | (~window_two_b & phase[1])
                              | (~window_three_b & phase_b[0]));

    (* keep, dont_touch = "true" *)
    sg13g2_lgcp_1 sense_gate (.GCLK(SAE), .CLK(CLK), .GATE(sense_next));

endmodule
