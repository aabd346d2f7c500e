// Gombit model record over every data pattern
`timescale 1ns / 1ps

module gombit_record_tb;

    localparam real phase_ns = 1.25;

    // Rows take the pattern step + row * row_stride, so that over all steps every
    // row holds every 16-bit pattern once, beside different neighbours.
    localparam int row_stride = 4099;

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

    // Settings
    int width = 2;
    int steps = 65536;

    initial begin
        if ($value$plusargs("wlw=%d", width) && (width < 0 || width > 3))
            $fatal(1, "gombit_record_tb: +wlw must be 0 to 3");
        if ($value$plusargs("steps=%d", steps) && (steps < 1 || steps > 65536))
            $fatal(1, "gombit_record_tb: +steps must be 1 to 65536");
    end

    // Check the previous access while presenting the next one at P4
    // The previous access ran in P0 to P3 of this frame, so its Q has settled.
    int          accesses = 0;
    int          reads = 0;
    int          failures = 0;
    bit          last_read = 1'b0;
    logic [15:0] last_expected;
    int          last_row;

    task automatic next_p4();
        int target;
        target = edges + 1;
        while (edges % 8 != 5 || edges < target)
            @(edges);
        #0.3;
    endtask

    task automatic check_last();
        if (last_read) begin
            reads++;
            if (Q !== last_expected) begin
                failures++;
                if (failures <= 20)
                    $display("record: WLW %0d, row %0d read %h, expected %h", width, last_row, Q, last_expected);
            end
        end
    endtask

    task automatic present(input bit write, input int row, input logic [15:0] data, input logic [15:0] expected);
        next_p4();
        check_last();
        CEN = 1'b1;
        WEN = write;
        A = row[3:0];
        D = data;
        WLW = width[1:0];
        last_read = !write;
        last_expected = expected;
        last_row = row;
        accesses++;
    endtask

    function automatic logic [15:0] pattern(input int step, input int row);
        return 16'((step + row * row_stride) % 65536);
    endfunction

    initial begin
        #(3.0 * phase_ns + 0.9);
        RST_N = 1'b1;

        for (int step = 0; step < steps; step++) begin
            for (int row = 0; row < 16; row++)
                present(1'b1, row, pattern(step, row), 'x);
            for (int row = 0; row < 16; row++)
                present(1'b0, row, ~pattern(step, row), pattern(step, row));
            if (step % 8192 == 8191)
                $display("record: WLW %0d, %0d of %0d steps", width, step + 1, steps);
        end

        // Let the last read finish
        next_p4();
        CEN = 1'b0;
        next_p4();
        check_last();

        $display("accesses = %0d", accesses);
        $display("reads = %0d", reads);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
