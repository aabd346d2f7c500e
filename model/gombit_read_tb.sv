// Gombit model read access
`timescale 1ns / 1ps

module gombit_read_tb;

    localparam real phase_ns = 1.25;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        CEN = 1'b0;
    logic        WEN = 1'b0;
    logic [1:0]  WLW = 2'd2;
    logic [3:0]  A = 4'd15;
    logic [15:0] D = 16'h0000;
    logic [15:0] Q;

    gombit_model dut (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .WLW(WLW),
        .A(A), .D(D), .Q(Q)
    );

    // 800 MHz clock, 50% duty
    always #(phase_ns / 2.0) CLK = ~CLK;

    // Count edges from reset release; edge n opens phase (n - 1) mod 8
    int edges = 0;
    always @(posedge CLK)
        if (RST_N)
            edges++;

    task automatic wait_edge(input int n);
        wait (edges >= n);
    endtask

    // Time each measured bit's first move after the P0 edge
    real t_p0 = -1.0;
    real t_q14 = -1.0;
    real t_q15 = -1.0;
    bit  measuring = 1'b0;

    always @(Q[14]) if (measuring && t_q14 < 0.0) t_q14 = $realtime;
    always @(Q[15]) if (measuring && t_q15 < 0.0) t_q15 = $realtime;

    int errors = 0;

    task automatic check_q(input logic [15:0] expected);
        for (int b = 0; b < 16; b++)
            if (Q[b] !== expected[b])
                errors++;
    endtask

    // Read of row 15 opened by edge p0_edge: returns the times of bits 15 and 14
    task automatic measure(input int p0_edge, output real t_read0, output real t_read1);
        wait_edge(p0_edge);
        t_p0 = $realtime;
        t_q14 = -1.0;
        t_q15 = -1.0;
        measuring = 1'b1;
        wait_edge(p0_edge + 8);
        measuring = 1'b0;
        if (t_q14 < 0.0 || t_q15 < 0.0)
            $fatal(1, "gombit_read_tb: Q[15:14] did not move after the P0 edge at %0.3f ns", t_p0);
        t_read0 = t_q15 - t_p0;
        t_read1 = t_q14 - t_p0;
    endtask

    real t_read0;
    real t_read1;
    real t_read0_1ph;
    real t_read1_1ph;
    real split_mv;

    initial begin
        // Start state: row 15 holds 0x5555, every other row 0xaaaa, Q 0xaaaa
        for (int row = 0; row < 15; row++)
            dut.core.set_row(row, 16'haaaa);
        dut.core.set_row(15, 16'h5555);
        dut.core.set_q(16'haaaa);

        // Release reset in a CLK-low half
        #(3.0 * phase_ns + 0.9);
        RST_N = 1'b1;

        // Read row 15, two-phase wordline (sampled at edge 8, P0 at edge 9)
        // Each read is timed until the next P0 edge, while the inputs of the
        // next access are set in P4, so a slow Q is still timed.
        wait_edge(5);
        #0.3;
        CEN = 1'b1;
        A = 4'd15;
        WLW = 2'd2;
        fork
            measure(9, t_read0, t_read1);
            begin
                wait_edge(13);
                #0.3;
                A = 4'd0;
            end
        join
        split_mv = dut.core.split_at_sense_mv;
        check_q(16'h5555);

        // Read row 0 to turn Q over (sampled at edge 16), then row 15 with the
        // one-phase wordline (sampled at edge 24, P0 at edge 25)
        wait_edge(21);
        #0.3;
        A = 4'd15;
        WLW = 2'd1;
        fork
            measure(25, t_read0_1ph, t_read1_1ph);
            begin
                wait_edge(24);
                #0.3;
                check_q(16'haaaa);
                wait_edge(29);
                #0.3;
                CEN = 1'b0;
            end
        join
        check_q(16'h5555);

        // Idle frame to end
        #0.3;
        CEN = 1'b0;
        wait_edge(40);

        $display("t_read_ns = %.4f", t_read0 > t_read1 ? t_read0 : t_read1);
        $display("t_read0_ns = %.4f", t_read0);
        $display("t_read1_ns = %.4f", t_read1);
        $display("t_read_1ph_ns = %.4f", t_read0_1ph > t_read1_1ph ? t_read0_1ph : t_read1_1ph);
        $display("split_mv = %.2f", split_mv);
        $display("errors = %0d", errors);
        $finish(0);
    end

endmodule
