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

    // Phase code: a two-bit Gray count on CLK and a half-frame bit
    //   phase  P7  P0  P1  P2  P3  P4  P5  P6
    //   x y    00  01  11  10  00  01  11  10
    //   half    0   0   0   0   1   1   1   1
    // Reset parks the code in P7, so the first edge after release opens P0.
    logic x;
    logic x_b;
    logic y;
    logic y_b;
    logic half;
    logic half_b;

    // Count on CLK: next x = y, next y = !x, no gates
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbp_1 x_flop (.Q(x), .Q_N(x_b), .CLK(CLK), .D(y), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbp_1 y_flop (.Q(y), .Q_N(y_b), .CLK(CLK), .D(x_b), .RESET_B(RST_N));

    // Toggle the half bit when x falls (the P3 and P7 edges)
    // Only two flip-flops load on the free clock. The half bit follows x by one
    // clock-to-Q, so at the P3 and P7 edges the decode briefly sees P7 and P3;
    // the decodes below are arranged so that this only pauses precharge.
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbp_1 half_flop (.Q(half), .Q_N(half_b), .CLK(x_b), .D(half_b), .RESET_B(RST_N));

    // Register request, write and width at the P7 edge, when half falls
    // Kit flip-flops here too, since their reset acts on the level and so
    // holds in co-simulation when RST_N starts low without an edge.
    logic request;
    logic request_b;
    logic write;
    logic wide;
    logic wide_b;
    logic widest;
    logic write_next;
    logic wide_next;
    logic widest_next;

    assign write_next  = CEN & WEN;
    assign wide_next   = CEN & (WLW != 2'b01);
    assign widest_next = CEN & (WLW == 2'b11);

    (* keep, dont_touch = "true" *)
    sg13g2_dfrbp_1 request_flop (.Q(request), .Q_N(request_b), .CLK(half_b), .D(CEN), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbpq_1 write_flop (.Q(write), .CLK(half_b), .D(write_next), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbp_1 wide_flop (.Q(wide), .Q_N(wide_b), .CLK(half_b), .D(wide_next), .RESET_B(RST_N));
    (* keep, dont_touch = "true" *)
    sg13g2_dfrbpq_1 widest_flop (.Q(widest), .CLK(half_b), .D(widest_next), .RESET_B(RST_N));

    // Decode the wordline window
    //   one phase: P0 = y & !x; two: P0 to P1 = y; three: P0 to P2 = y | x
    //   WLEN = !half & request & (y & (!x | wide) | x & widest)
    // One bit moves at each edge and the request registers move only in P7,
    // when every term is off, so WLEN cannot glitch.
    logic open_early;
    logic window_b;
    logic wordline;

    (* keep, dont_touch = "true" *)
    sg13g2_nand2_1 open_early_gate (.Y(open_early), .A(x), .B(wide_b));
    (* keep, dont_touch = "true" *)
    sg13g2_a22oi_1 window_gate (.Y(window_b), .A1(y), .A2(open_early), .B1(x), .B2(widest));
    (* keep, dont_touch = "true" *)
    sg13g2_nor3_1 wordline_gate (.Y(wordline), .A(half), .B(request_b), .C(window_b));

    // Drive WLEN and WE
    // _1 cells suffice: each output sees one line driver input of about 5 fF.
    (* keep, dont_touch = "true" *)
    sg13g2_and2_1 write_gate (.X(WE), .A(wordline), .B(write));
    assign WLEN = wordline;

    // Decode the precharge release, P7 to P(w) with a request registered
    //   one phase: P7 to P1; two: P7 to P2; three: P7 to P3
    //   PCH_B = request & (!half & !(x & !y & !wide) | widest & !x & !y)
    // At the P3 edge of a one-phase access the code passes P7 on its way to
    // P3 and PCH_B pulses high for one clock-to-Q; at a P7 edge the request
    // registers load after the code moves, and after an access PCH_B stays
    // high for that delay even when no access follows. Both only pause
    // precharge on bitlines that are already full. The release starts in P7,
    // so CLK may stop only after a P7 edge that sampled CEN low.
    logic late_b;
    logic quiet;
    logic release_b;

    (* keep, dont_touch = "true" *)
    sg13g2_nand3_1 late_gate (.Y(late_b), .A(x), .B(y_b), .C(wide_b));
    (* keep, dont_touch = "true" *)
    sg13g2_nor2_1 quiet_gate (.Y(quiet), .A(x), .B(y));
    (* keep, dont_touch = "true" *)
    sg13g2_a22oi_1 release_gate (.Y(release_b), .A1(half_b), .A2(late_b), .B1(widest), .B2(quiet));
    (* keep, dont_touch = "true" *)
    sg13g2_nor2b_1 precharge_gate (.Y(PCH_B), .A(release_b), .B_N(request));

    // Gate CLK into SAE during the last wordline phase of a read
    // The enable marks P(w-1); the latch in the gate takes it while CLK is low,
    // so SAE is the CLK-high half of P(w) with one cell between CLK and SAE,
    // and the decode's moves in the CLK-high half never reach SAE.
    // The enable taps y_b, not y: y already drives the wordline decode, and a
    // tap there cost a repair buffer on the path to WLEN and WE.
    logic sense_next;

    assign sense_next = request & ~write & half_b
                      & (~y_b & (x ? wide & ~widest : ~wide) | x & y_b & widest);

    // The kit marks sg13g2_lgcp_1 dont_use, so no tool picks it on its own; it
    // is placed here by hand as the kit's clock gate without a scan input: its
    // latch and and-gate sit in one cell, so the enable cannot reach SAE while
    // CLK is high whatever the placement, and CLK sees one pin of 4.6 fF where
    // a permitted latch (dllrq) and an and2 would put two clock pins on it.
    // Its Liberty arcs that the design relies on, CLK to GCLK and the setup of
    // GATE, agree with a transistor run of the cell at the slow and the fast
    // corner (make cell-timing, doc/cell_timing.md).
    (* keep, dont_touch = "true" *)
    sg13g2_lgcp_1 sense_gate (.GCLK(SAE), .CLK(CLK), .GATE(sense_next));

endmodule
