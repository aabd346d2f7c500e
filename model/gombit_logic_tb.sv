// Gombit sequencer bench around the macro model
`timescale 1ns / 1ps

module gombit_logic_tb;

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

    wire pch_b = dut.pch_b;
    wire wlen = dut.wlen;
    wire sae = dut.sae;
    wire we = dut.we;

    // Report failures, the first few in full
    int failures = 0;
    int accesses = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("logic: FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // 800 MHz clock that the bench can stop after a falling edge
    bit  clock_on = 1'b1;
    real t_clk_move = -1.0;
    real t_reset_move = -1.0;

    initial forever begin
        #(phase_ns / 2.0);
        t_clk_move = $realtime;
        CLK = 1'b1;
        #(phase_ns / 2.0);
        t_clk_move = $realtime;
        CLK = 1'b0;
        if (!clock_on)
            wait (clock_on);
    end

    // Count edges from reset release; edge n opens phase (n - 1) mod 8
    int edges = 0;

    always @(posedge CLK or negedge RST_N)
        if (!RST_N)
            edges = 0;
        else
            edges++;

    function automatic int phase();
        return (edges - 1) % 8;
    endfunction

    // Fixed-seed generator for addresses, data and widths
    logic [31:0] seed = 32'h1234_5678;

    function automatic logic [31:0] random_word();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    // Reference memory; a row with an alternative accepts either value once
    logic [15:0] ref_row [16];
    logic [15:0] alt_row [16];
    bit          alt_valid [16];
    logic [15:0] ref_q = 'x;

    // Plan of the access being presented, sampled with CEN at the P7 edge
    bit          plan_expect_x = 1'b0;
    logic [15:0] plan_x_rows = '0;

    // Access registered at the last P7 edge
    bit          now_valid = 1'b0;
    bit          now_write = 1'b0;
    int          now_width = 2;
    int          now_row = 0;
    logic [15:0] now_data = '0;
    bit          now_expect_x = 1'b0;
    logic [15:0] now_x_rows = '0;

    // Count line rises in each frame; a hazard shows as a second rise
    int wlen_rises = 0;
    int we_rises = 0;
    int sae_rises = 0;

    always @(posedge wlen) wlen_rises++;
    always @(posedge we) we_rises++;
    always @(posedge sae) sae_rises++;

    // Check that the sequencer's lines move only at CLK or reset edges
    // The kit's cell models must add no delay of their own in Icarus, since the
    // model counts its line delays from these edges.
    always @(pch_b or wlen or sae or we)
        if ($realtime > 0.0 && $realtime != t_clk_move && $realtime != t_reset_move)
            fail($sformatf("a control line moved %0.4f ns after a CLK edge", $realtime - t_clk_move));

    // Close the frame's access at its P7 edge
    task automatic finish_frame();
        int expected_we;
        int expected_sae;
        expected_we = (now_valid && now_write) ? 1 : 0;
        expected_sae = (now_valid && !now_write) ? 1 : 0;
        if (wlen_rises != (now_valid ? 1 : 0))
            fail($sformatf("WLEN rose %0d times in a frame, expected %0d", wlen_rises, now_valid));
        if (we_rises != expected_we)
            fail($sformatf("WE rose %0d times in a frame, expected %0d", we_rises, expected_we));
        if (sae_rises != expected_sae)
            fail($sformatf("SAE rose %0d times in a frame, expected %0d", sae_rises, expected_sae));
        if (!now_valid)
            return;
        accesses++;

        if (now_write) begin
            if (Q !== ref_q)
                fail($sformatf("write of row %0d moved Q to %h from %h", now_row, Q, ref_q));
            if (now_expect_x) begin
                for (int row = 0; row < 16; row++)
                    if (now_x_rows[row])
                        ref_row[row] = 'x;
            end else begin
                ref_row[now_row] = now_data;
            end
            alt_valid[now_row] = 1'b0;
            return;
        end

        if (now_expect_x) begin
            if (!$isunknown(Q))
                fail($sformatf("read of row %0d across a broken window returned %h, expected X", now_row, Q));
            for (int row = 0; row < 16; row++)
                if (now_x_rows[row])
                    ref_row[row] = 'x;
        end else if ($isunknown(ref_row[now_row])) begin
            if (!$isunknown(Q))
                fail($sformatf("read of unknown row %0d returned %h, expected X", now_row, Q));
        end else if (Q === ref_row[now_row] || (alt_valid[now_row] && Q === alt_row[now_row])) begin
            ref_row[now_row] = Q;
        end else begin
            fail($sformatf("read of row %0d, width %0d: Q %h, expected %h", now_row, now_width, Q, ref_row[now_row]));
        end
        alt_valid[now_row] = 1'b0;
        ref_q = Q;
    endtask

    // Register the request that this P7 edge samples
    task automatic take_request();
        now_valid = (CEN === 1'b1);
        now_write = (WEN === 1'b1);
        now_width = (WLW == 2'd0) ? 2 : int'(WLW);
        now_row = int'(A);
        now_data = D;
        now_expect_x = plan_expect_x;
        now_x_rows = plan_x_rows;
        wlen_rises = 0;
        we_rises = 0;
        sae_rises = 0;
    endtask

    // Expected lines in each phase, from the access timing table
    task automatic check_lines(input bit clock_high);
        int p;
        bit expect_wlen;
        bit expect_we;
        bit expect_sae;
        bit expect_pch_b;
        p = phase();
        expect_wlen = now_valid && p != 7 && p < now_width;
        expect_we = expect_wlen && now_write;
        expect_sae = clock_high && now_valid && !now_write && p == now_width;
        expect_pch_b = now_valid && (p == 7 || p <= now_width);
        if (wlen !== expect_wlen)
            fail($sformatf("P%0d: WLEN %b, expected %b (width %0d, write %b)", p, wlen, expect_wlen, now_width, now_write));
        if (we !== expect_we)
            fail($sformatf("P%0d: WE %b, expected %b (width %0d, write %b)", p, we, expect_we, now_width, now_write));
        if (sae !== expect_sae)
            fail($sformatf("P%0d %s half: SAE %b, expected %b (width %0d, write %b)", p,
                           clock_high ? "high" : "low", sae, expect_sae, now_width, now_write));
        if (pch_b !== expect_pch_b)
            fail($sformatf("P%0d: PCH_B %b, expected %b (width %0d, write %b)", p, pch_b, expect_pch_b, now_width, now_write));
    endtask

    always @(edges) begin
        if (edges > 0 && RST_N === 1'b1) begin
            if (phase() == 7) begin
                finish_frame();
                take_request();
            end
            #0.25;
            if (RST_N === 1'b1)
                check_lines(1'b1);
            #0.65;
            if (RST_N === 1'b1)
                check_lines(1'b0);
        end
    end

    // Hold every line low in reset, SAE from the first low half of CLK
    always @(posedge CLK) begin
        if (RST_N === 1'b0) begin
            #0.25;
            if (RST_N === 1'b0 && (pch_b !== 1'b0 || wlen !== 1'b0 || we !== 1'b0))
                fail($sformatf("in reset: PCH_B %b WLEN %b WE %b, expected 0", pch_b, wlen, we));
            #0.65;
            if (RST_N === 1'b0 && (pch_b !== 1'b0 || wlen !== 1'b0 || we !== 1'b0 || sae !== 1'b0))
                fail($sformatf("in reset: PCH_B %b WLEN %b WE %b SAE %b, expected 0", pch_b, wlen, we, sae));
        end
    end

    // Present an access at P4 of the current frame, for the P7 edge to sample
    task automatic next_phase(input int p);
        do @(edges); while (!(edges > 0 && phase() == p));
    endtask

    task automatic access(input bit write, input int row, input logic [15:0] data, input int width);
        next_phase(4);
        #0.3;
        CEN = 1'b1;
        WEN = write;
        A = row[3:0];
        D = data;
        WLW = width[1:0];
        plan_expect_x = 1'b0;
        plan_x_rows = '0;
    endtask

    task automatic write_row(input int row, input logic [15:0] data, input int width);
        access(1'b1, row, data, width);
    endtask

    // Reads carry random data on D, which the cells never see in a read
    task automatic read_row(input int row, input int width);
        access(1'b0, row, random_word(), width);
    endtask

    task automatic idle();
        logic [31:0] word;
        next_phase(4);
        #0.3;
        word = random_word();
        CEN = 1'b0;
        WEN = word[20];
        A = word[19:16];
        D = word[15:0];
        WLW = word[22:21];
        plan_expect_x = 1'b0;
        plan_x_rows = '0;
    endtask

    // Move A and D once, p phases after the P0 edge of the access just presented
    bit          move_armed = 1'b0;
    int          move_edge = 0;
    real         move_delay = 0.0;
    logic [3:0]  move_a;
    logic [15:0] move_d;

    task automatic plan_move(input int p, input real delay, input logic [3:0] address, input logic [15:0] data);
        move_edge = edges + 4 + p;
        move_delay = delay;
        move_a = address;
        move_d = data;
        move_armed = 1'b1;
    endtask

    initial forever begin
        wait (move_armed);
        wait (edges == move_edge);
        #(move_delay);
        A = move_a;
        D = move_d;
        move_armed = 1'b0;
    end

    // Assert reset now and release it in the low half of CLK after some edges
    task automatic reset_for(input int held_edges);
        t_reset_move = $realtime;
        RST_N = 1'b0;
        now_valid = 1'b0;
        wlen_rises = 0;
        we_rises = 0;
        sae_rises = 0;
        repeat (held_edges) @(posedge CLK);
        #0.9;
        t_reset_move = $realtime;
        RST_N = 1'b1;
    endtask

    // Wait for the edge that opens phase p of the access just presented
    task automatic wait_access_phase(input int p, input real delay);
        int target;
        target = edges + 4 + p;
        wait (edges == target);
        #(delay);
    endtask

    // Data of each pattern kind for a row
    localparam int pattern_kinds = 37;

    function automatic logic [15:0] pattern(input int kind, input int row);
        if (kind == 0) return 16'h0000;
        if (kind == 1) return 16'hffff;
        if (kind == 2) return row[0] ? 16'haaaa : 16'h5555;
        if (kind == 3) return row[0] ? 16'h5555 : 16'haaaa;
        if (kind == 4) return {4{row[3:0]}};
        if (kind < 21) return 16'h0001 << ((row + kind - 5) % 16);
        return ~(16'h0001 << ((row + kind - 21) % 16));
    endfunction

    task automatic read_all(input int width);
        for (int row = 15; row >= 0; row--)
            read_row(row, width);
    endtask

    task automatic write_all(input int kind, input int width);
        for (int row = 0; row < 16; row++)
            write_row(row, pattern(kind, row), width);
    endtask

    initial begin
        logic [31:0] word;
        int stop_failures;

        for (int row = 0; row < 16; row++) begin
            ref_row[row] = 'x;
            alt_valid[row] = 1'b0;
        end

        // Release reset
        #(4.0 * phase_ns + 0.9);
        t_reset_move = $realtime;
        RST_N = 1'b1;

        // Every pattern through every row at every width, back to back
        for (int width = 0; width < 4; width++) begin
            $display("logic: patterns at WLW %0d", width);
            for (int kind = 0; kind < pattern_kinds; kind++) begin
                write_all(kind, width);
                read_all(width);
            end
        end

        // Read after write of the same row, and alternating rows, every width
        $display("logic: read after write");
        for (int width = 0; width < 4; width++)
            for (int row = 0; row < 16; row++) begin
                write_row(row, ~pattern(4, row), width);
                read_row(row, width);
                read_row(15 - row, (width + 1) % 4);
            end

        // Broken input windows must leave X
        $display("logic: input window");
        write_all(2, 2);
        read_row(3, 2);
        plan_expect_x = 1'b1;
        plan_x_rows = 16'h0208;
        plan_move(0, 0.4, 4'd9, D);
        write_row(5, 16'h1234, 3);
        plan_expect_x = 1'b1;
        plan_x_rows = 16'h0020;
        plan_move(1, 0.5, A, 16'h4321);
        read_row(6, 1);
        plan_expect_x = 1'b1;
        plan_x_rows = 16'h0840;
        plan_move(-1, 0.4, 4'd11, D);
        read_row(5, 2);
        read_row(9, 2);
        read_row(11, 2);

        // D may move at the falling CLK edge in P(w) of a read, once SAE has
        // sensed, but not in a write, whose wordline and WE are still up then
        read_row(10, 1);
        plan_move(1, 0.63, 4'd10, 16'hc0de);
        read_row(4, 2);
        plan_move(2, 0.63, 4'd4, 16'h0bad);
        write_row(10, 16'ha5a5, 1);
        plan_expect_x = 1'b1;
        plan_x_rows = 16'h0400;
        plan_move(1, 0.63, 4'd10, 16'h5a5a);
        read_row(10, 2);

        // Legal moves right after the window
        read_row(7, 1);
        plan_move(2, 0.1, 4'd8, 16'hdead);
        read_row(8, 3);
        plan_move(4, 0.1, 4'd2, 16'hbeef);
        write_all(3, 2);
        read_all(2);

        // A clock stopped after an idle P7 edge keeps every row
        $display("logic: clock stop");
        idle();
        wait_access_phase(-1, 0.3);
        clock_on = 1'b0;
        #200.0;
        clock_on = 1'b1;
        read_all(1);

        // A clock stopped inside a read loses the row and Q
        read_row(12, 2);
        plan_expect_x = 1'b1;
        plan_x_rows = 16'h1000;
        wait_access_phase(0, 0.3);
        clock_on = 1'b0;
        #20.0;
        clock_on = 1'b1;
        read_row(12, 2);
        write_row(12, 16'h0f0f, 2);
        read_row(12, 2);
        write_all(4, 1);

        // Reset in mid-frame: no access completes across it
        $display("logic: reset in mid-frame");
        write_row(6, 16'h6666, 2);
        wait_access_phase(-1, 0.3);
        reset_for(10);
        read_row(6, 2);

        read_row(13, 1);
        read_row(2, 2);
        wait_access_phase(1, 0.3);
        reset_for(10);
        if (Q !== ref_q)
            fail($sformatf("reset inside a read moved Q to %h from %h", Q, ref_q));

        write_row(9, 16'h9999, 3);
        wait_access_phase(1, 0.3);
        reset_for(10);
        alt_row[9] = 16'h9999;
        alt_valid[9] = 1'b1;
        read_all(3);

        read_row(14, 1);
        wait_access_phase(3, 0.3);
        if (Q !== ref_row[14])
            fail($sformatf("read of row 14 before reset: Q %h, expected %h", Q, ref_row[14]));
        ref_q = Q;
        reset_for(10);
        read_all(2);

        // Random accesses, widths changing from one access to the next
        $display("logic: random accesses");
        for (int count = 0; count < 400; count++) begin
            word = random_word();
            if (word[31])
                write_row(word[19:16], word[15:0], word[22:21]);
            else
                read_row(word[19:16], word[22:21]);
        end

        // Read every row back, then close the last frames
        read_all(2);
        idle();
        idle();
        idle();

        $display("logic: %0d accesses checked", accesses);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
