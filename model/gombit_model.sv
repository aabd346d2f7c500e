// Gombit macro model
`timescale 1ns / 1ps

module gombit_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [1:0]  WLW,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    logic pch_b;
    logic wlen;
    logic sae;
    logic we;

    gombit_ctrl ctrl (
        .CLK(CLK), .RST_N(RST_N), .CEN(CEN), .WEN(WEN), .WLW(WLW),
        .PCH_B(pch_b), .WLEN(wlen), .SAE(sae), .WE(we)
    );

    gombit_core_model core (
        .CLK(CLK), .PCH_B(pch_b), .WLEN(wlen), .SAE(sae), .WE(we),
        .A(A), .D(D), .Q(Q)
    );

endmodule


// Array, bitlines, sense amplifiers and output latches
module gombit_core_model (
    input  logic        CLK,
    input  logic        PCH_B,
    input  logic        WLEN,
    input  logic        SAE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    // Parameters, every one required as a plusarg of its name
    // Times are in ns from the causing CLK edge at 50%; the model bench measures
    // each at its corner and passes them all. The split table gives the bitline
    // split (mV) split_t*_ns after the far wordline's 50% rise; the sense table
    // gives the sense amplifier's delay against split; the critical pulse is given
    // at three widths.
    real vdd;
    real phase_ns;
    real t_wl_rise_ns;
    real t_wl_fall_ns;
    real t_sae_ns;
    real t_pch_ns;
    real t_we_ns;
    real offset_mv;
    real split_t_ns [5];
    real split_mv [5];
    real sa_split_mv [4];
    real sa_delay_ns [4];
    real t_q_rise_ns;
    real t_q_fall_ns;
    real snm_mv;
    real wm_mv;
    real crit_width_ns [3];
    real crit_ua [3];

    // Read SNM and write margin below the specification's bounds leave the cell unknown
    localparam real snm_bound_mv = 30.0;
    localparam real wm_bound_mv = 200.0;

    // Filter width of the control lines, see below
    localparam real settle_ns = 0.001;

    // Read a required real plusarg and print the value taken
    task automatic take(input string name, output real value);
        string text;
        string rest;
        real parsed;
        int fields;
        if ($value$plusargs({name, "=%s"}, text)) begin
            fields = $sscanf(text, "%f%s", parsed, rest);
            if (fields != 1) begin
                $display("ERROR: gombit_model: +%s=%s is not a number", name, text);
                $fatal(1, "gombit_model: unparsable plusarg %s", name);
            end
            value = parsed;
            $display("gombit_model parameter %s: %0.9g", name, value);
        end else if ($test$plusargs(name)) begin
            $display("ERROR: gombit_model: +%s has no value", name);
            $fatal(1, "gombit_model: plusarg %s without a value", name);
        end else begin
            $display("ERROR: gombit_model: parameter +%s=... missing", name);
            $fatal(1, "gombit_model: missing plusarg %s", name);
        end
    endtask

    task automatic require(input bit condition, input string what);
        if (!condition) begin
            $display("ERROR: gombit_model: %s", what);
            $fatal(1, "gombit_model: parameter out of range");
        end
    endtask

    initial begin
        take("vdd", vdd);
        take("phase_ns", phase_ns);
        take("t_wl_rise_ns", t_wl_rise_ns);
        take("t_wl_fall_ns", t_wl_fall_ns);
        take("t_sae_ns", t_sae_ns);
        take("t_pch_ns", t_pch_ns);
        take("t_we_ns", t_we_ns);
        take("offset_mv", offset_mv);
        for (int i = 0; i < 5; i++) begin
            take($sformatf("split_t%0d_ns", i), split_t_ns[i]);
            take($sformatf("split%0d_mv", i), split_mv[i]);
        end
        for (int i = 0; i < 4; i++) begin
            take($sformatf("sa_split%0d_mv", i), sa_split_mv[i]);
            take($sformatf("sa_delay%0d_ns", i), sa_delay_ns[i]);
        end
        take("t_q_rise_ns", t_q_rise_ns);
        take("t_q_fall_ns", t_q_fall_ns);
        take("snm_mv", snm_mv);
        take("wm_mv", wm_mv);
        for (int i = 0; i < 3; i++) begin
            take($sformatf("crit_width%0d_ns", i), crit_width_ns[i]);
            take($sformatf("crit%0d_ua", i), crit_ua[i]);
        end

        require(vdd > 0.0, "vdd must be positive");
        require(phase_ns > 0.0, "phase_ns must be positive");
        require(offset_mv >= 0.0, "offset_mv must not be negative");
        require(t_wl_rise_ns >= settle_ns && t_wl_fall_ns >= settle_ns && t_sae_ns >= settle_ns
                && t_pch_ns >= settle_ns && t_we_ns >= settle_ns,
                "clock-to-line delays must be at least 1 ps");
        require(t_q_rise_ns >= 0.0 && t_q_fall_ns >= 0.0, "latch and output delays must not be negative");
        require(split_t_ns[0] > 0.0, "split times must be positive");
        for (int i = 0; i < 5; i++)
            require(split_mv[i] >= 0.0, "splits must not be negative");
        for (int i = 1; i < 5; i++)
            require(split_t_ns[i] > split_t_ns[i - 1], "split times must ascend");
        for (int i = 1; i < 4; i++)
            require(sa_split_mv[i] > sa_split_mv[i - 1], "sense splits must ascend");
        for (int i = 0; i < 4; i++)
            require(sa_delay_ns[i] >= 0.0, "sense delays must not be negative");
        require(crit_width_ns[0] > 0.0 && crit_width_ns[1] > crit_width_ns[0] && crit_width_ns[2] > crit_width_ns[1],
                "critical pulse widths must be positive and ascend");
        require(crit_ua[0] > 0.0 && crit_ua[1] > 0.0 && crit_ua[2] > 0.0, "critical currents must be positive");
    end

    // Access, bitline and sense state
    bit          window_open = 1'b0;
    bit          window_broken = 1'b0;
    bit          access_write = 1'b0;
    logic [15:0] window_rows = '0;
    int          wl_row = -1;
    real         split_v = 0.0;
    real         split_t = 0.0;
    real         split_up_ns = 0.0;
    bit          split_growing = 1'b0;
    logic [15:0] line_data = 'x;
    real         split_at_sense_mv = 0.0;
    real         sense_wait_ns = 0.0;
    logic [15:0] sensed = 'x;
    int          sense_count = 0;
    event        sense_done;

    // Array and its start state
    logic [15:0] array [16];

    task automatic set_row(input int row, input logic [15:0] value);
        array[row] = value;
    endtask

    task automatic set_q(input logic [15:0] value);
        sense_count++;
        Q = value;
    endtask

    // Critical charge of a draining pulse of the given width, in fC
    // Below the shortest measured width the charge is held, above the longest
    // the current; between widths the charge is interpolated linearly.
    function automatic real critical_charge_fc(input real width_ns);
        if (width_ns <= crit_width_ns[0])
            return crit_ua[0] * crit_width_ns[0];
        for (int i = 1; i < 3; i++)
            if (width_ns <= crit_width_ns[i])
                return crit_ua[i - 1] * crit_width_ns[i - 1]
                       + (crit_ua[i] * crit_width_ns[i] - crit_ua[i - 1] * crit_width_ns[i - 1])
                         * (width_ns - crit_width_ns[i - 1]) / (crit_width_ns[i] - crit_width_ns[i - 1]);
        return crit_ua[2] * width_ns;
    endfunction

    // Drain the high node of one cell with a current pulse
    task automatic pulse(input int row, input int bit_index, input real amplitude_ua, input real width_ns);
        #(width_ns);
        if (width_ns > 0.0 && amplitude_ua * width_ns >= critical_charge_fc(width_ns))
            array[row][bit_index] = ~array[row][bit_index];
    endtask

    // Filter zero-width decode pulses
    // The kit's cell models carry no delay in Icarus, so a decode hazard that the
    // gates would swallow (PCH_B passing P7 at the P3 edge) is a zero-width pulse
    // here. Each line is filtered over 1 ps and its delays shortened by as much.
    wire pch_b_line;
    wire wlen_line;
    wire sae_line;
    wire we_line;
    assign #(settle_ns) pch_b_line = PCH_B;
    assign #(settle_ns) wlen_line = WLEN;
    assign #(settle_ns) sae_line = SAE;
    assign #(settle_ns) we_line = WE;

    // Carry the control lines to the far column
    logic wl_far = 1'b0;
    logic pch_on = 1'b1;
    logic sae_far = 1'b0;
    logic we_far = 1'b0;
    real  t_wl_far_rise = 0.0;

    always @(pch_b_line) pch_on <= #(t_pch_ns - settle_ns) (pch_b_line !== 1'b1);
    always @(sae_line)   sae_far <= #(t_sae_ns - settle_ns) (sae_line === 1'b1);
    always @(we_line)    we_far <= #(t_we_ns - settle_ns) (we_line === 1'b1);

    // The wordline rises slower than it falls; a fall is never scheduled before its rise.
    always @(wlen_line) begin
        if (wlen_line === 1'b1) begin
            t_wl_far_rise = $realtime + t_wl_rise_ns - settle_ns;
            wl_far <= #(t_wl_rise_ns - settle_ns) 1'b1;
        end else if (t_wl_far_rise > $realtime + t_wl_fall_ns - settle_ns) begin
            wl_far <= #(t_wl_far_rise - $realtime) 1'b0;
        end else begin
            wl_far <= #(t_wl_fall_ns - settle_ns) 1'b0;
        end
    end

    // Track CLK edges and address changes for the input window
    real         t_clk_edge = -1.0;
    real         t_clk_previous = -1.0;
    real         t_input_change = -1.0;
    logic [15:0] rows_since_edge = '0;
    logic [15:0] rows_since_previous = '0;
    logic [3:0]  address_before = 'x;

    function automatic logic [15:0] row_mask(input logic [3:0] address);
        if ($isunknown(address))
            return 16'hffff;
        return 16'h0001 << address;
    endfunction

    // The clock-stop limit is two phases: the last interval between edges, or
    // phase_ns until two edges are seen
    real t_phase = 0.0;
    int  clk_edges = 0;
    int  clk_watch = 0;
    bit  stop_seen = 1'b0;

    always @(posedge CLK) begin
        if (t_clk_edge >= 0.0 && !stop_seen)
            t_phase = $realtime - t_clk_edge;
        t_clk_previous = t_clk_edge;
        t_clk_edge = $realtime;
        rows_since_previous = rows_since_edge;
        rows_since_edge = row_mask(A);
        stop_seen = 1'b0;
        clk_edges++;
        clk_watch <= #(2.0 * (t_phase > 0.0 ? t_phase : phase_ns)) clk_edges;
    end

    // A read has sensed once CLK falls with SAE up at the far sense amplifier;
    // from then on D may move (the pins table holds it through the CLK-high
    // half of P(w) in a read), while A and a write's D stay held
    bit read_sensed = 1'b0;

    always @(negedge CLK)
        if (window_open && !access_write && sae_far === 1'b1)
            read_sensed = 1'b1;

    always @(A or D) begin
        bit address_moved;
        address_moved = (A !== address_before);
        t_input_change = $realtime;
        rows_since_edge |= row_mask(A);
        rows_since_previous |= row_mask(A);
        if ($realtime == t_clk_edge) begin
            rows_since_edge |= row_mask(address_before);
            rows_since_previous |= row_mask(address_before);
        end
        address_before = A;
        if (window_open && (address_moved || access_write || !read_sensed)) begin
            window_rows |= row_mask(A);
            break_window();
        end
    end

    // Mark the rows an access touched, and a read's Q, unknown
    task automatic break_window();
        window_broken = 1'b1;
        for (int row = 0; row < 16; row++)
            if (window_rows[row])
                array[row] = 'x;
        line_data = 'x;
        if (!access_write) begin
            sense_count++;
            Q = 'x;
        end
    endtask

    // Open the input window at the P0 edge, back to the P7 edge that sampled the request
    always @(posedge wlen_line) begin
        window_open = 1'b1;
        window_broken = 1'b0;
        read_sensed = 1'b0;
        access_write = (WE === 1'b1);
        window_rows = rows_since_previous;
        if (t_input_change >= t_clk_previous)
            break_window();
    end

    // Close it when the far wordline and WE are both down
    always @(negedge wl_far or negedge we_far) begin
        if (wl_far !== 1'b1 && we_far !== 1'b1 && window_open) begin
            if (window_broken)
                break_window();
            window_open = 1'b0;
        end
    end

    // Bitline split in V after the wordline has been up for the given time
    // The column's measured (time, split) pairs, from zero at the wordline's
    // 50% rise, held at the last pair.
    function automatic real split_table(input real up_ns);
        if (up_ns <= 0.0)
            return 0.0;
        if (up_ns <= split_t_ns[0])
            return 1e-3 * split_mv[0] * up_ns / split_t_ns[0];
        for (int i = 1; i < 5; i++)
            if (up_ns <= split_t_ns[i])
                return 1e-3 * (split_mv[i - 1] + (split_mv[i] - split_mv[i - 1])
                               * (up_ns - split_t_ns[i - 1]) / (split_t_ns[i] - split_t_ns[i - 1]));
        return 1e-3 * split_mv[4];
    endfunction

    // Bitline split: follows the table while the wordline is up and precharge is
    // off, counting only the time the wordline has been up since precharge
    function automatic real split_now();
        real split;
        real grown;
        split = split_v;
        if (split_growing) begin
            grown = split_table(split_up_ns + $realtime - split_t);
            if (grown > split)
                split = grown;
        end
        return split > vdd ? vdd : split;
    endfunction

    task automatic update_bitlines();
        split_v = split_now();
        if (split_growing)
            split_up_ns += $realtime - split_t;
        split_t = $realtime;
        split_growing = 1'b0;
        if (pch_on === 1'b1) begin
            split_v = 0.0;
            split_up_ns = 0.0;
        end else if (we_far === 1'b1) begin
            split_v = vdd;
            line_data = D;
        end else if (wl_far === 1'b1) begin
            split_growing = 1'b1;
        end
    endtask

    always @(pch_on or we_far or wl_far) update_bitlines();

    // Write the row while the wordline and WE are both up
    task automatic write_cells();
        if (wl_far === 1'b1 && we_far === 1'b1) begin
            if (wl_row < 0) begin
                for (int row = 0; row < 16; row++)
                    array[row] = 'x;
            end else if (window_broken || wm_mv < wm_bound_mv) begin
                array[wl_row] = 'x;
            end else begin
                array[wl_row] = D;
            end
        end
    endtask

    always @(we_far or D) write_cells();

    // Select the row as the wordline reaches the far column
    always @(posedge wl_far) begin
        wl_row = $isunknown(A) ? -1 : int'(A);
        window_rows |= row_mask(A);
        if (wl_row < 0 || window_broken) begin
            line_data = 'x;
        end else if (we_far !== 1'b1) begin
            line_data = array[wl_row];
            if (!access_write && snm_mv < snm_bound_mv) begin
                array[wl_row] = 'x;
                line_data = 'x;
            end
        end
        if (window_broken)
            break_window();
        write_cells();
    end

    always @(negedge wl_far) wl_row = -1;

    // Sense delay against split, interpolated in the four-point table
    function automatic real sense_delay(input real split);
        if (split <= sa_split_mv[0])
            return sa_delay_ns[0];
        for (int i = 1; i < 4; i++)
            if (split <= sa_split_mv[i])
                return sa_delay_ns[i - 1] + (sa_delay_ns[i] - sa_delay_ns[i - 1])
                       * (split - sa_split_mv[i - 1]) / (sa_split_mv[i] - sa_split_mv[i - 1]);
        return sa_delay_ns[3];
    endfunction

    // Sense at the far sense amplifier; below the offset its output is unknown
    always @(posedge sae_far) begin
        split_at_sense_mv = 1000.0 * split_now();
        sense_wait_ns = sense_delay(split_at_sense_mv);
        sensed = split_at_sense_mv > offset_mv ? line_data : 'x;
        sense_count++;
        ->sense_done;
    end

    // SR latch and output buffer move each Q bit after the sense amplifier
    for (genvar b = 0; b < 16; b++) begin : q_bits
        int tag = 0;
        always @(sense_done)
            tag <= #(sense_wait_ns + (sensed[b] === 1'b1 ? t_q_rise_ns :
                                      sensed[b] === 1'b0 ? t_q_fall_ns :
                                      (t_q_rise_ns < t_q_fall_ns ? t_q_rise_ns : t_q_fall_ns))) sense_count;
        always @(tag)
            if (tag == sense_count)
                Q[b] = sensed[b];
    end

    // Lose the accessed row and Q when the clock stops inside an access
    always @(clk_watch) begin
        if (clk_watch == clk_edges && !stop_seen
            && (wl_far === 1'b1 || WLEN === 1'b1 || PCH_B === 1'b1)) begin
            stop_seen = 1'b1;
            if (wl_row >= 0)
                window_rows |= 16'h0001 << wl_row;
            window_rows |= row_mask(A);
            break_window();
            sense_count++;
            Q = 'x;
        end
    end

endmodule
