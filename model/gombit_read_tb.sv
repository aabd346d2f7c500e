// Gombit model read access
`timescale 1ns / 1ps

module gombit_read_tb;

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

    // Clock of the model's phase, 50% duty
    real phase_ns;

    initial begin
        if (!$value$plusargs("phase_ns=%f", phase_ns) || phase_ns <= 0.0)
            $fatal(1, "gombit_read_tb: +phase_ns missing or not positive");
        forever #(phase_ns / 2.0) CLK = ~CLK;
    end

    // Count edges from reset release; edge n opens phase (n - 1) mod 8
    int edges = 0;
    always @(posedge CLK)
        if (RST_N)
            edges++;

    task automatic wait_edge(input int n);
        wait (edges >= n);
    endtask

    // Time each measured bit's first move after the P0 edge
    real t_q14 = -1.0;
    real t_q15 = -1.0;
    real t_read0;
    real t_read1;
    bit  measuring = 1'b0;

    always @(Q[14]) if (measuring && t_q14 < 0.0) t_q14 = $realtime;
    always @(Q[15]) if (measuring && t_q15 < 0.0) t_q15 = $realtime;

    int errors = 0;

    task automatic check_q(input logic [15:0] expected);
        for (int b = 0; b < 16; b++)
            if (Q[b] !== expected[b])
                errors++;
    endtask

    // Read opened by edge p0_edge with a wordline of width phases: the read
    // access from the P0 edge and the time from the P(w) edge that ends the
    // wordline window, each to the later of Q[15] and Q[14], and the split at SAE.
    // Each read is timed up to its P7 edge, so that a slow Q is still timed.
    task automatic measure(input int p0_edge, input int width, output real t_read, output real t_pw_q,
                           output real split);
        real t_p0;
        real t_pw;
        real t_q;
        wait_edge(p0_edge);
        t_p0 = $realtime;
        t_q14 = -1.0;
        t_q15 = -1.0;
        measuring = 1'b1;
        wait_edge(p0_edge + width);
        t_pw = $realtime;
        wait_edge(p0_edge + 7);
        measuring = 1'b0;
        if (t_q14 < 0.0 || t_q15 < 0.0)
            $fatal(1, "gombit_read_tb: Q[15:14] did not move after the P0 edge at %0.3f ns", t_p0);
        t_q = t_q14 > t_q15 ? t_q14 : t_q15;
        t_read = t_q - t_p0;
        t_pw_q = t_q - t_pw;
        split = dut.core.split_at_sense_mv;
        t_read0 = t_q15 - t_p0;
        t_read1 = t_q14 - t_p0;
    endtask

    real t_read;
    real first_read0;
    real first_read1;
    real t_pw_q;
    real split;
    real t_read_1ph;
    real t_pw_q_1ph;
    real split_1ph;

    // The transistor read of the model bench in the same order: row 15 with the
    // two-phase wordline, then row 14 with the one-phase wordline, so that Q
    // turns over at both reads
    initial begin
        // Start state: row 15 holds 0x5555, every other row 0xaaaa, Q 0xaaaa
        for (int row = 0; row < 15; row++)
            dut.core.set_row(row, 16'haaaa);
        dut.core.set_row(15, 16'h5555);
        dut.core.set_q(16'haaaa);

        // Release reset in a CLK-low half
        wait (phase_ns > 0.0);
        #(3.0 * phase_ns + 0.9);
        RST_N = 1'b1;

        // Present each access in P4 of the frame before its own
        wait_edge(5);
        #0.3;
        CEN = 1'b1;
        A = 4'd15;
        WLW = 2'd2;
        fork
            begin
                measure(9, 2, t_read, t_pw_q, split);
                first_read0 = t_read0;
                first_read1 = t_read1;
            end
            begin
                wait_edge(13);
                #0.3;
                A = 4'd14;
                WLW = 2'd1;
                wait_edge(16);
                #0.1;
                check_q(16'h5555);
            end
        join
        fork
            measure(17, 1, t_read_1ph, t_pw_q_1ph, split_1ph);
            begin
                wait_edge(21);
                #0.3;
                CEN = 1'b0;
            end
        join
        check_q(16'haaaa);
        wait_edge(33);

        $display("t_read_ns = %.4f", t_read);
        $display("t_read0_ns = %.4f", first_read0);
        $display("t_read1_ns = %.4f", first_read1);
        $display("t_pw_q_ns = %.4f", t_pw_q);
        $display("split_mv = %.2f", split);
        $display("t_read_1ph_ns = %.4f", t_read_1ph);
        $display("t_pw_q_1ph_ns = %.4f", t_pw_q_1ph);
        $display("split_1ph_mv = %.2f", split_1ph);
        $display("errors = %0d", errors);
        $finish(0);
    end

endmodule
