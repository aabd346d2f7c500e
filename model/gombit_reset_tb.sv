// Gombit sequencer reset test
`timescale 1ns / 1ps

module gombit_reset_tb;

    localparam real phase_ns = 1.25;

    // No initial values: every flop and input starts unknown
    logic       CLK;
    logic       RST_N;
    logic       CEN;
    logic       WEN;
    logic [1:0] WLW;
    wire        PCH_B;
    wire        WLEN;
    wire        SAE;
    wire        WE;

    gombit_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .WLW(WLW),
        .PCH_B(PCH_B), .WLEN(WLEN), .SAE(SAE), .WE(WE)
    );

    // 800 MHz clock from its first defined level
    initial begin
        #0.2;
        CLK = 1'b0;
        forever #(phase_ns / 2.0) CLK = ~CLK;
    end

    int unknown_outputs = 0;
    int samples = 0;

    task automatic count_unknown(input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("reset: %s is %b at %0.3f ns", name, value, $realtime);
        end
    endtask

    // Sample every output in both halves of each phase after release
    bit released = 1'b0;

    always @(posedge CLK) begin
        if (released) begin
            #0.25;
            samples++;
            count_unknown("PCH_B", PCH_B);
            count_unknown("WLEN", WLEN);
            count_unknown("SAE", SAE);
            count_unknown("WE", WE);
            #0.65;
            count_unknown("PCH_B", PCH_B);
            count_unknown("WLEN", WLEN);
            count_unknown("SAE", SAE);
            count_unknown("WE", WE);
        end
    end

    // In reset the pins table defines PCH_B low; a high PCH_B counts too
    always @(posedge CLK) begin
        if (RST_N === 1'b0) begin
            #0.3;
            if (RST_N === 1'b0) begin
                samples++;
                if (PCH_B !== 1'b0) begin
                    unknown_outputs++;
                    $display("reset: PCH_B is %b in reset at %0.3f ns", PCH_B, $realtime);
                end
            end
        end
    end

    // Edge count from release; edge n opens phase (n - 1) mod 8
    int edges = 0;

    always @(posedge CLK)
        if (released)
            edges++;

    task automatic present(input logic request, input logic write, input logic [1:0] width);
        wait (edges % 8 == 5);
        #0.3;
        CEN = request;
        WEN = write;
        WLW = width;
        wait (edges % 8 == 6);
    endtask

    initial begin
        // Assert reset with the request inputs still unknown
        #0.5;
        RST_N = 1'b0;
        #(4.0 * phase_ns);

        // Release in a low half of CLK, with an idle request
        CEN = 1'b0;
        WEN = 1'b0;
        WLW = 2'd2;
        @(posedge CLK);
        #0.9;
        RST_N = 1'b1;
        released = 1'b1;

        // Idle frame, then a read, a write and a one-phase read
        present(1'b0, 1'b0, 2'd2);
        present(1'b1, 1'b0, 2'd2);
        present(1'b1, 1'b1, 2'd3);
        present(1'b1, 1'b0, 2'd1);
        present(1'b0, 1'b0, 2'd0);
        present(1'b0, 1'b0, 2'd0);
        @(posedge CLK);
        #1.0;

        $display("reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
