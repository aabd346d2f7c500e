// Gombit model cell margins
`timescale 1ns / 1ps

module gombit_margin_tb;

    localparam real phase_ns = 1.25;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        CEN = 1'b0;
    logic        WEN = 1'b0;
    logic [1:0]  WLW = 2'd2;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'h0000;
    wire  [15:0] Q;

    gombit_model dut (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .WLW(WLW),
        .A(A), .D(D), .Q(Q)
    );

    always #(phase_ns / 2.0) CLK = ~CLK;

    int edges = 0;

    always @(posedge CLK)
        if (RST_N)
            edges++;

    // Pulse applied to row 4, bit 0 (default: none)
    real pulse_ua = 0.0;
    real pulse_ns = 3.0;

    task automatic take(input string name, inout real value);
        string text;
        string rest;
        if ($value$plusargs({name, "=%s"}, text) && $sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "gombit_margin_tb: +%s=%s is not a number", name, text);
    endtask

    initial begin
        take("pulse_ua", pulse_ua);
        take("pulse_ns", pulse_ns);
    end

    task automatic present(input bit request, input bit write, input int row, input logic [15:0] data);
        int target;
        target = edges + 1;
        while (edges % 8 != 5 || edges < target)
            @(edges);
        #0.3;
        CEN = request;
        WEN = write;
        A = row[3:0];
        D = data;
    endtask

    int errors = 0;
    int flips = 0;

    initial begin
        #(3.0 * phase_ns + 0.9);
        RST_N = 1'b1;

        // Write row 3, then read it back
        present(1'b1, 1'b1, 3, 16'h3c3c);
        present(1'b1, 1'b0, 3, 16'h0000);
        present(1'b0, 1'b0, 0, 16'h0000);
        present(1'b0, 1'b0, 0, 16'h0000);
        for (int b = 0; b < 16; b++)
            if (Q[b] !== (16'h3c3c >> b) % 2)
                errors++;

        // Drain bit 0 of row 4, which holds 1, and look at the cell
        dut.core.set_row(4, 16'h0001);
        if (pulse_ua > 0.0)
            dut.core.pulse(4, 0, pulse_ua, pulse_ns);
        if (dut.core.array[4] !== 16'h0001)
            flips++;

        $display("errors = %0d", errors);
        $display("flips = %0d", flips);
        $finish(0);
    end

endmodule
